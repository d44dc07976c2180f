goringtripler calibration run, whole circuit with the search logic
.include cal_circuit.inc

* The run ends 10.5 ns after the seventh edge, so eight edges follow enable and a search that never ends shows.
* tmax cannot change inside a run, so the run is phased by its tolerances alone: coarse between decisions, fine from
* 2.5 ns before each comparator strobe to 1.5 ns after it, while the latch resolves, and fine over the 2 ns FFT window
* that ends just before the last clock edge. The whole run is Gear, and every clock edge that falls in no decision
* phase is crossed at coarse settings, because the npn13G2 model stopped trapezoidal runs, and Gear runs at small
* steps, with "timestep too small" at strobes and code steps. Gear's damping shrinks the ring in the coarse phases,
* and it regrows within 0.3 ns of each fine phase. ngspice sets trtol to 1 whenever an XSPICE device is present, and
* xtrtol puts it back in the coarse phases.
.option method=gear reltol=1e-2
.tran 2p 71.5n 0 2p

.control
* A phase that stops short of its time has failed, and the run quits with an error rather than resume.
* COARSE
set xtrtol=7
option reltol=1e-2
stop when time > 13.5n
run
delete all
let reached = time[length(time) - 1]
if reached < 13.5e-9
  quit 1
end

* FINE AROUND THE STROBE
set xtrtol=1
option reltol=3e-3
stop when time > 17.5n
resume
delete all
let reached = time[length(time) - 1]
if reached < 17.5e-9
  quit 1
end

* COARSE
set xtrtol=7
option reltol=1e-2
stop when time > 23.5n
resume
delete all
let reached = time[length(time) - 1]
if reached < 23.5e-9
  quit 1
end

* FINE AROUND THE STROBE
set xtrtol=1
option reltol=3e-3
stop when time > 27.5n
resume
delete all
let reached = time[length(time) - 1]
if reached < 27.5e-9
  quit 1
end

* COARSE
set xtrtol=7
option reltol=1e-2
stop when time > 33.5n
resume
delete all
let reached = time[length(time) - 1]
if reached < 33.5e-9
  quit 1
end

* FINE AROUND THE STROBE
set xtrtol=1
option reltol=3e-3
stop when time > 37.5n
resume
delete all
let reached = time[length(time) - 1]
if reached < 37.5e-9
  quit 1
end

* COARSE
set xtrtol=7
option reltol=1e-2
stop when time > 43.5n
resume
delete all
let reached = time[length(time) - 1]
if reached < 43.5e-9
  quit 1
end

* FINE AROUND THE STROBE
set xtrtol=1
option reltol=3e-3
stop when time > 47.5n
resume
delete all
let reached = time[length(time) - 1]
if reached < 47.5e-9
  quit 1
end

* COARSE
set xtrtol=7
option reltol=1e-2
stop when time > 53.5n
resume
delete all
let reached = time[length(time) - 1]
if reached < 53.5e-9
  quit 1
end

* FINE AROUND THE STROBE
set xtrtol=1
option reltol=3e-3
stop when time > 57.5n
resume
delete all
let reached = time[length(time) - 1]
if reached < 57.5e-9
  quit 1
end

* COARSE
set xtrtol=7
option reltol=1e-2
stop when time > 68.45n
resume
delete all
let reached = time[length(time) - 1]
if reached < 68.45e-9
  quit 1
end

* FINE OVER THE FFT WINDOW
set xtrtol=1
option reltol=5e-5
stop when time > 70.95n
resume
delete all
let reached = time[length(time) - 1]
if reached < 70.95e-9
  quit 1
end

* COARSE ACROSS THE LAST CLOCK EDGE
set xtrtol=7
option reltol=1e-2
resume
let reached = time[length(time) - 1]
if reached < 71.499e-9
  quit 1
end
rusage traniter
write cal.raw v(xdut.c1) v(xdut.c2) v(xdut.c3) v(load) v(xdut.vr) v(xdut.vd) v(xdut.det) v(xdut.rep) v(xdut.t) v(clk) v(en) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(vcc) v(vddd) i(vcc_src) i(vddd_src) @q.xdut.xbuf.xqa.qnpn13g2[ic] @q.xdut.xbuf.xqb.qnpn13g2[ic] @q.xdut.xbuf.xqc.qnpn13g2[ic] @q.xdut.xbuf.xqd.qnpn13g2[ic] @q.xdut.xbuf.xqe.qnpn13g2[ic]
.endc
.end
