goringtripler calibration run at fine settings throughout, whole circuit with the search logic
.include cal_circuit.inc

* the settings and step limit of the phased run's decision phases, held over the whole run; a record for the phasing, not in CI
.option method=gear reltol=3e-3
.tran 2p 71.5n 0 2p

.control
run
rusage traniter
write cal.raw v(xdut.c1) v(xdut.c2) v(xdut.c3) v(load) v(xdut.vr) v(xdut.vd) v(xdut.det) v(xdut.rep) v(xdut.t) v(clk) v(en) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(vcc) v(vddd) i(vcc_src) i(vddd_src) @q.xdut.xbuf.xqa.qnpn13g2[ic] @q.xdut.xbuf.xqb.qnpn13g2[ic] @q.xdut.xbuf.xqc.qnpn13g2[ic] @q.xdut.xbuf.xqd.qnpn13g2[ic] @q.xdut.xbuf.xqe.qnpn13g2[ic]
.endc
.end
