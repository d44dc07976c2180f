gt_core ring at the reset code, with its neighbouring blocks as schematics
.include sg13g2_stdcell.spice
.include ../spice/gt_coil.spice
.include ../spice/gt_coils.spice
.include ../spice/gt_enable.spice
.include ../spice/gt_bias.spice
.include ../spice/gt_dac.spice
.include ../spice/gt_buffer.spice
.include ../spice/gt_detector.spice
.include ../spice/gt_comparator.spice
.include ../spice/gt_supply.spice
.param vdd=1.2 vddd=1.2
.param code=16
.include static_circuit.inc

* enable waits for the DAC to settle at its code
ven en_pin board pwl(0 0 2.975n 0 3.025n {vddd})
ren en_pin en 50
vclose1 b1 a1 0
vclose2 b2 a2 0
vclose3 b3 a3 0

.save v(c1) v(c2) v(c3) v(load) v(t) v(vcc) v(vddd) i(vcc_src) i(vddd_src)
* trapezoidal at reltol 1e-3, as the whole-circuit ring deck, so that the two compare
.option method=trap reltol=1e-3
.tran 0.5p 9n 0 0.5p

.control
run
write ring.raw v(c1) v(c2) v(c3) v(load) v(t) v(vcc) v(vddd) i(vcc_src) i(vddd_src)
.endc
.end
