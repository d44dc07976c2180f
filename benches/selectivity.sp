goringtripler selectivity from the combiner node to the 50 ohm load
.include sg13g2_stdcell.spice
.include ../spice/gt_coils.spice
.include ../spice/gt_enable.spice
.param vdd=1.2 vddd=1.2
.param code=16
.include static_circuit.inc
ven en_pin board {vddd}
ren en_pin en 50

* the bases close the ring as in the product; the test current enters the combiner node
vclose1 b1 a1 0
vclose2 b2 a2 0
vclose3 b3 a3 0
itest 0 x dc 0 ac 1

.control
ac lin 85 42g 126g
let transfer = mag(v(load))
meas ac z42 find transfer at=42g
meas ac z126 find transfer at=126g
let selectivity = db(z126/z42)
print selectivity
.endc
.end
