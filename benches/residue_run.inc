* enable waits for the DAC to settle at its code
ven en_pin board pwl(0 0 2.975n 0 3.025n {vddd})
ren en_pin en 50
vclose1 b1 a1 0
vclose2 b2 a2 0
vclose3 b3 a3 0

.save v(c1) v(c2) v(c3) v(b1) v(b2) v(b3) v(load) v(t) v(vcc) v(vddd) i(vcc_src) i(vddd_src)
* Gear at reltol 3e-3 while the ring starts and settles, then trapezoidal at reltol 2e-5 over the last 1.5 ns,
* which hold the 1 ns FFT window. Against a trapezoidal run at 0.1 ps fixed steps and reltol 1e-4 at tt, that
* puts f3 within 0.01 % and P3 within 0.09 dB; reltol 5e-5 left f3 0.056 % low. Gear at the start, because
* trapezoidal runs stopped with "timestep too small" in the npn13G2 model at some corners; no edge falls in
* the last phase.
* The ring bench's run phases, with Gear's step held at 1 ps instead of 4 ps. With the emitter paths in, Gear's
* damping at the longer steps kept the ring from starting at ss_hot until the trapezoidal phase, and the window
* then caught it still growing. 0.5 ps gave the same f3 and P3 as 1 ps at ss_hot.
.option method=gear reltol=3e-3
.tran 2p 9n 0 1p

.control
stop when time > 7.5n
run
delete all
* a phase that stops short has failed, and the run quits rather than resume; a stop on the breakpoint
* itself means the step after it failed
let reached = time[length(time) - 1]
if reached < 7.5e-9 + 1e-16
  quit 1
end
option method=trap reltol=2e-5 trtol=1
resume
let reached = time[length(time) - 1]
if reached < 8.999e-9
  quit 1
end
rusage traniter
write ring.raw v(c1) v(c2) v(c3) v(b1) v(b2) v(b3) v(load) v(t) v(vcc) v(vddd) i(vcc_src) i(vddd_src)
.endc
