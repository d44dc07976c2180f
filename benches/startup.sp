goringtripler start-up from enable at the reset code, no noise source
.include ../spice/goringtripler.spice
.param vdd=1.2 vddd=1.2

.include supplies.inc

* CLOCK AND ENABLE
* the clock stays low in the window, so the code holds at 10000
* d_cosim does not run at the operating point, so the reset code reaches the DAC in the transient; enable waits 3 ns for it
vclk clk_pin board pulse(0 {vddd} 20n 50p 50p 4.95n 10n)
rclk clk_pin clk 50
ven en_pin board pwl(0 0 2.975n 0 3.025n {vddd})
ren en_pin en 50

* DEVICE AND LOADS
xdut vcc vddd 0 vref clk en rfout done code4 code3 code2 code1 code0 goringtripler
cac rfout load 10p
rload load 0 50
cdone done 0 5f
ccode4 code4 0 5f
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f

.save v(xdut.c1) v(xdut.c2) v(xdut.c3) v(en)
* trapezoidal at reltol 1e-3 tracks the 0.5 ps reference run within 0.1 % in f3 and 0.2 dB in P3, at less than half its steps
.option method=trap reltol=1e-3
.tran 0.5p 7n 0 0.5p

.control
run
write startup.raw v(xdut.c1) v(xdut.c2) v(xdut.c3) v(en)
.endc
.end
