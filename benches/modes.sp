goringtripler rotating ring modes, the three base feeds broken and driven 120 degrees apart
.include sg13g2_stdcell.spice
.include ../spice/gt_coils.spice
.include ../spice/gt_enable.spice
.param vdd=1.2 vddd=1.2
.param code=16
.param vinject=1 iinject=0 step=-120

.include static_circuit.inc
ven en_pin board {vddd}
ren en_pin en 50

* LOOP BREAKS
* stage n drives break n+1, and each break's injection is turned by step degrees from the one before it
vinj1 b1 a1 dc 0 ac {vinject} 0
vinj2 b2 a2 dc 0 ac {vinject} {step}
vinj3 b3 a3 dc 0 ac {vinject} {2*step}
iinj1 0 b1 dc 0 ac {iinject} 0
iinj2 0 b2 dc 0 ac {iinject} {step}
iinj3 0 b3 dc 0 ac {iinject} {2*step}

.control
* stage 2 lagging stage 1
ac dec 80 1g 300g
alterparam vinject=0
alterparam iinject=1
reset
ac dec 80 1g 300g
wrdata modes_lag.txt ac1.v(a1) ac1.v(b1) i(vinj1) ac1.v(a2) ac1.v(b2) i(vinj2) ac1.v(a3) ac1.v(b3) i(vinj3)

* stage 2 leading stage 1
alterparam vinject=1
alterparam iinject=0
alterparam step=120
reset
ac dec 80 1g 300g
alterparam vinject=0
alterparam iinject=1
reset
ac dec 80 1g 300g
wrdata modes_lead.txt ac3.v(a1) ac3.v(b1) i(vinj1) ac3.v(a2) ac3.v(b2) i(vinj2) ac3.v(a3) ac3.v(b3) i(vinj3)
.endc
.end
