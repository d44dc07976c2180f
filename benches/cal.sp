goringtripler calibration run, whole circuit with the search logic
.include cal_circuit.inc

* The run ends 10.5 ns after the seventh edge, so eight edges follow enable and the FFT window sees a settled code.
* tmax cannot change inside a run, so the run is phased by tolerance alone: coarse steps between decisions, and
* fine ones for 2.5 ns before each comparator strobe and over the last 2.5 ns, which hold the 2 ns FFT window.
* ngspice sets trtol to 1 whenever an XSPICE device is present; xtrtol puts it back in the coarse phases.
.option method=trap reltol=1e-2
.tran 2p 71.5n 0 4p

.control
set xtrtol=7
option reltol=1e-2
stop when time > 13.5n
run
let strobe = 16n
while strobe < 60n

  * FINE BEFORE THE STROBE
  delete all
  set xtrtol=1
  option reltol=3e-3
  let fine_end = strobe + 0.3n
  stop when time > $&fine_end
  resume

  * COARSE TO THE NEXT ONE
  delete all
  set xtrtol=7
  option reltol=1e-2
  let strobe = strobe + 10n
  let coarse_end = strobe - 2.5n
  if strobe > 60n
    let coarse_end = 69n
  end
  stop when time > $&coarse_end
  resume
end

* FINE OVER THE FFT WINDOW
delete all
set xtrtol=1
option reltol=5e-5
resume
rusage traniter
write cal.raw v(xdut.c1) v(xdut.c2) v(xdut.c3) v(load) v(xdut.vr) v(xdut.vd) v(xdut.det) v(xdut.rep) v(xdut.t) v(clk) v(en) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(vcc) v(vddd) i(vcc_src) i(vddd_src) @q.xdut.xbuf.xqa.qnpn13g2[ic] @q.xdut.xbuf.xqb.qnpn13g2[ic] @q.xdut.xbuf.xqc.qnpn13g2[ic] @q.xdut.xbuf.xqd.qnpn13g2[ic] @q.xdut.xbuf.xqe.qnpn13g2[ic]
.endc
.end
