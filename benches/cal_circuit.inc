.include ../spice/goringtripler.spice
.param vdd=1.2 vddd=1.2

.include supplies.inc

* CLOCK AND ENABLE
* enable at 0.5 ns and the first rising edge at 1 ns, so the seventh edge after enable is at 61 ns
vclk clk_pin board pulse(0 {vddd} 0.975n 50p 50p 4.95n 10n)
rclk clk_pin clk 50
ven en_pin board pwl(0 0 0.475n 0 0.525n {vddd})
ren en_pin en 50

* DEVICE
xdut vcc vddd 0 vref clk en rfout done code4 code3 code2 code1 code0 goringtripler

* LOADS
* RFOUT is AC coupled into 50 ohm; the logic outputs see one gate each
cac rfout load 10p
rload load 0 50
cdone done 0 5f
ccode4 code4 0 5f
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f

.save v(xdut.c1) v(xdut.c2) v(xdut.c3) v(load) v(xdut.vr) v(xdut.vd) v(xdut.det) v(xdut.rep) v(xdut.t)
.save v(xdut.por_n) v(clk) v(en) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(vcc) v(vddd) i(vcc_src) i(vddd_src)
.save @q.xdut.xbuf.xqa.qnpn13g2[ic] @q.xdut.xbuf.xqb.qnpn13g2[ic] @q.xdut.xbuf.xqc.qnpn13g2[ic]
.save @q.xdut.xbuf.xqd.qnpn13g2[ic] @q.xdut.xbuf.xqe.qnpn13g2[ic]
