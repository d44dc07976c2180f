goringtripler in-phase mode loop gain, all three base feeds broken and injected together
.include sg13g2_stdcell.spice
.include ../spice/gt_coils.spice
.include ../spice/gt_enable.spice
.param vdd=1.2 vddd=1.2
.param code=16
.param vinject=1 iinject=0

.include static_circuit.inc
ven en_pin board {vddd}
ren en_pin en 50

* LOOP BREAKS
* a series voltage and a shunt current injection at each base, equal in all three, so only the in-phase mode is driven
vinj1 b1 a1 dc 0 ac {vinject}
vinj2 b2 a2 dc 0 ac {vinject}
vinj3 b3 a3 dc 0 ac {vinject}
iinj1 0 b1 dc 0 ac {iinject}
iinj2 0 b2 dc 0 ac {iinject}
iinj3 0 b3 dc 0 ac {iinject}

.control
ac dec 40 1g 300g
alterparam vinject=0
alterparam iinject=1
reset
ac dec 40 1g 300g
wrdata inphase.txt ac1.v(a1) ac1.v(b1) i(vinj1)
.endc
.end
