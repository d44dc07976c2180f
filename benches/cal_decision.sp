goringtripler calibration run with trapezoidal run-ins before each strobe, whole circuit with the search logic
.include cal_circuit.inc

* The phases of the calibration deck, with each decision phase split in two. Gear at reltol 3e-3 shrinks the
* ring by about 3 % over a 2.5 ns run-in, and DET - REP with it (doc/notes/detector-decision-gear.md), so the
* run-in before each strobe is trapezoidal and Gear takes over 60 ps before the strobe, to cross the edge:
*   coarse    Gear, reltol 1e-2, trtol 7, as in the calibration deck
*   run-in    trapezoidal, reltol 2e-5, trtol 1: from 2 ns to 60 ps before each strobe (16, 26, 36, 46, 56 ns)
*   decision  Gear, reltol 3e-3, trtol 1: from 60 ps before each strobe to 1.5 ns after it
*   window    trapezoidal, reltol 2e-5, trtol 1: 69.5 to 70.95 ns, as in the calibration deck
.option method=gear reltol=1e-2
.tran 2p 71.5n 0 2p

.control
* PHASES
* the end of each phase in ns, and its kind: 1 coarse, 2 decision, 3 window, 4 run-in
compose ends values 14 15.94 17.5 24 25.94 27.5 34 35.94 37.5 44 45.94 47.5 54 55.94 57.5 69.5 70.95 71.5
compose kinds values 1 4 2 1 4 2 1 4 2 1 4 2 1 4 2 1 3 1
let phase = 0
while phase < length(ends)
  let kind = kinds[phase]
  let until = ends[phase] * 1e-9
  if kind = 1
    set xtrtol=7
    option method=gear reltol=1e-2
  end
  if kind = 2
    set xtrtol=1
    option method=gear reltol=3e-3
  end
  if kind = 3
    set xtrtol=1
    option method=trap reltol=2e-5
  end
  if kind = 4
    set xtrtol=1
    option method=trap reltol=2e-5
  end

* ngspice puts a breakpoint at each stop time, and a "time >" stop comes one short step after it. The
* trapezoidal phases stop on their breakpoint instead, so that short step falls to Gear: a trapezoidal step
* there once stopped with "timestep too small".
  let least = until + 1e-16
  if kind > 2
    stop when time ge $&until
    let least = until - 1e-16
  else
    stop when time > $&until
  end
  if phase = length(ends) - 1
    let least = until - 1e-16
  end
  if phase = 0
    run
  else
    resume
  end
  delete all

* A run that stops short has failed. Resuming it would start a new run from zero, so quit with an error.
  let reached = time[length(time) - 1]
  if reached < least
    echo "cal: phase $&phase stopped at $&reached s, short of $&until s"
    quit 1
  end
  let phase = phase + 1
end
rusage traniter
write cal.raw v(xdut.c1) v(xdut.c2) v(xdut.c3) v(load) v(xdut.vr) v(xdut.vd) v(xdut.det) v(xdut.rep) v(xdut.t) v(clk) v(en) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(vcc) v(vddd) i(vcc_src) i(vddd_src) @q.xdut.xbuf.xqa.qnpn13g2[ic] @q.xdut.xbuf.xqb.qnpn13g2[ic] @q.xdut.xbuf.xqc.qnpn13g2[ic] @q.xdut.xbuf.xqd.qnpn13g2[ic] @q.xdut.xbuf.xqe.qnpn13g2[ic]
.endc
.end
