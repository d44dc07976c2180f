goringtripler calibration run, whole circuit with the search logic
.include ../spice/goringtripler.spice
.param vdd=1.2 vddd=1.2

* SUPPLIES AND REFERENCE
vcc_src vcc_pin 0 {vdd}
rvcc vcc_pin vcc 0.05
vddd_src vddd_pin 0 {vddd}
rvddd vddd_pin vddd 0.5
vref_src vref_pin 0 0.6
rvref vref_pin vref 1k

* CLOCK AND ENABLE
* enable at 0.5 ns and the first rising edge at 1 ns, so the seventh edge after enable is at 61 ns
vclk clk_pin 0 pulse(0 {vddd} 0.975n 50p 50p 4.95n 10n)
rclk clk_pin clk 50
ven en_pin 0 pwl(0 0 0.475n 0 0.525n {vddd})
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

.save v(xdut.c1) v(xdut.c2) v(xdut.c3) v(load) v(xdut.vr) v(xdut.vd) v(xdut.t) v(clk) v(en) v(done)
.save v(code4) v(code3) v(code2) v(code1) v(code0) v(vcc) v(vddd) i(vcc_src) i(vddd_src)

* The run ends 10.5 ns after the seventh edge, so eight edges follow enable and the FFT window sees a settled code.
* With the logic's bridges in the circuit ngspice holds the step near 0.3 ps at reltol 1e-3. At reltol 3e-3 the ring
* bench read f3 0.16 % and P3 0.4 dB low against a 0.5 ps Gear run at reltol 1e-4, at 60 % of the steps.
.option method=trap reltol=3e-3
.tran 2p 71.5n 0 2p

.control
run
write cal.raw v(xdut.c1) v(xdut.c2) v(xdut.c3) v(load) v(xdut.vr) v(xdut.vd) v(xdut.t) v(clk) v(en) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(vcc) v(vddd) i(vcc_src) i(vddd_src)
.endc
.end
