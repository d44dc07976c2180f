goringtripler calibration run, whole circuit with the search logic
.include cal_circuit.inc

* The run ends 10.5 ns after the seventh edge, so eight edges follow enable and the FFT window sees a settled code.
* tmax cannot change inside a run, so the run is phased by its tolerances alone: coarse between decisions, fine for
* 2.5 ns before each comparator strobe and over the last 2.5 ns, which hold the 2 ns FFT window. The whole run is
* Gear, because trapezoidal runs stopped with "timestep too small" in the npn13G2 model at strobes and code steps.
* Gear's damping shrinks the ring in the coarse phases, and it regrows within 0.3 ns of each fine phase.
* ngspice sets trtol to 1 whenever an XSPICE device is present, and xtrtol puts it back in the coarse phases.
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

* FINE BEFORE THE STROBE
set xtrtol=1
option reltol=3e-3
stop when time > 16.3n
resume
delete all
let reached = time[length(time) - 1]
if reached < 16.3e-9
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

* FINE BEFORE THE STROBE
set xtrtol=1
option reltol=3e-3
stop when time > 26.3n
resume
delete all
let reached = time[length(time) - 1]
if reached < 26.3e-9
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

* FINE BEFORE THE STROBE
set xtrtol=1
option reltol=3e-3
stop when time > 36.3n
resume
delete all
let reached = time[length(time) - 1]
if reached < 36.3e-9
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

* FINE BEFORE THE STROBE
set xtrtol=1
option reltol=3e-3
stop when time > 46.3n
resume
delete all
let reached = time[length(time) - 1]
if reached < 46.3e-9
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

* FINE BEFORE THE STROBE
set xtrtol=1
option reltol=3e-3
stop when time > 56.3n
resume
delete all
let reached = time[length(time) - 1]
if reached < 56.3e-9
  quit 1
end

* COARSE
set xtrtol=7
option reltol=1e-2
stop when time > 69n
resume
delete all
let reached = time[length(time) - 1]
if reached < 69e-9
  quit 1
end

* FINE OVER THE FFT WINDOW
set xtrtol=1
option reltol=5e-5
resume
let reached = time[length(time) - 1]
if reached < 71.499e-9
  quit 1
end
rusage traniter
write cal.raw v(xdut.c1) v(xdut.c2) v(xdut.c3) v(load) v(xdut.vr) v(xdut.vd) v(xdut.det) v(xdut.rep) v(xdut.t) v(clk) v(en) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(vcc) v(vddd) i(vcc_src) i(vddd_src) @q.xdut.xbuf.xqa.qnpn13g2[ic] @q.xdut.xbuf.xqb.qnpn13g2[ic] @q.xdut.xbuf.xqc.qnpn13g2[ic] @q.xdut.xbuf.xqd.qnpn13g2[ic] @q.xdut.xbuf.xqe.qnpn13g2[ic]
.endc
.end
