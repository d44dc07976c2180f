goringtripler decision phase at a static code, at the calibration deck's settings or at trapezoidal fine settings
.include sg13g2_stdcell.spice
.include ../spice/gt_coils.spice
.include ../spice/gt_enable.spice
.param vdd=1.2 vddd=1.2
.param code=16
.param fine=0
.include static_circuit.inc

ven en_pin board pwl(0 0 2.975n 0 3.025n {vddd})
ren en_pin en 50
vclose1 b1 a1 0
vclose2 b2 a2 0
vclose3 b3 a3 0

* the phase switch reaches .control through a node
vfine fine 0 {fine}

.save v(c1) v(c2) v(c3) v(det) v(rep) v(vd) v(vr) v(fine)

* PHASES
* settle     Gear, reltol 3e-3, trtol 1, to 13 ns
* coarse     Gear, reltol 1e-2, trtol 7, 13 to 19 ns, as between the calibration deck's decisions
* decision   19 to 21.5 ns (the strobe), run on to 24.5 ns: Gear, reltol 3e-3, trtol 1 as the deck runs it
*            (fine = 0), trapezoidal, reltol 2e-5, trtol 1 as the deck's FFT window (fine = 1), or trapezoidal
*            at reltol 1e-4 (fine = 2) or 1e-3 (fine = 3)
* The static deck holds no XSPICE device, so trtol is set directly rather than through xtrtol.
.option method=gear reltol=3e-3 trtol=1
.tran 2p 24.5n 0 2p

.control
stop when time > 13n
run
let reached = time[length(time) - 1]
if reached < 13e-9 + 1e-16
  echo "decision_phase: settle stopped at $&reached s"
  quit 1
end
let finephase = v(fine)[length(time) - 1]
delete all

option method=gear reltol=1e-2 trtol=7
stop when time > 19n
resume
let reached = time[length(time) - 1]
if reached < 19e-9 + 1e-16
  echo "decision_phase: coarse phase stopped at $&reached s"
  quit 1
end
delete all

option method=gear reltol=3e-3 trtol=1
if finephase > 0.5
  option method=trap reltol=2e-5 trtol=1
end
if finephase > 1.5
  option method=trap reltol=1e-4 trtol=1
end
if finephase > 2.5
  option method=trap reltol=1e-3 trtol=1
end
resume
let reached = time[length(time) - 1]
if reached < 24.499e-9
  echo "decision_phase: decision phase stopped at $&reached s"
  quit 1
end
rusage traniter
write decision.raw v(c1) v(c2) v(c3) v(det) v(rep) v(vd) v(vr)
.endc
.end
