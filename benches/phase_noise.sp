goringtripler ring at its operating point and the reset code, return ratios of the rotating modes and collector noise
.include sg13g2_stdcell.spice
.include ../spice/gt_coils.spice
.include ../spice/gt_enable.spice
.param vdd=1.2 vddd=1.2
.param code=16
* phase step from one stage to the next, in degrees
.param step=120
.param vinject=1 iinject=0 iprobe=0

.include static_circuit.inc
ven en_pin board {vddd}
ren en_pin en 50

* LOOP BREAKS AT THE THREE BASES
* series voltage and shunt current injection at each base, phased by the mode
* All of them are zero in the noise run, which therefore sees the closed ring.
vinj1 b1 a1 dc 0 ac {vinject} 0
vinj2 b2 a2 dc 0 ac {vinject} {step}
vinj3 b3 a3 dc 0 ac {vinject} {2*step}
iinj1 0 b1 dc 0 ac {iinject} 0
iinj2 0 b2 dc 0 ac {iinject} {step}
iinj3 0 b3 dc 0 ac {iinject} {2*step}

* COLLECTOR PROBES
iprobe1 0 c1 dc 0 ac {iprobe} 0
iprobe2 0 c2 dc 0 ac {iprobe} {step}
iprobe3 0 c3 dc 0 ac {iprobe} {2*step}

* KLU stays off: it breaks .noise in this ngspice.
.control
* RETURN RATIO OF THE TWO ROTATING MODES
* step 120 is the ring's own mode (each stage lags by 240 degrees), -120 the counter-rotating one
alterparam step=120
reset
ac lin 401 30g 55g
alterparam vinject=0
alterparam iinject=1
reset
ac lin 401 30g 55g
wrdata phase_noise_ring.txt ac1.v(a1) ac1.v(b1) ac2.i(vinj1)
alterparam step=-120
alterparam vinject=1
alterparam iinject=0
reset
ac lin 401 30g 55g
alterparam vinject=0
alterparam iinject=1
reset
ac lin 401 30g 55g
wrdata phase_noise_counter.txt ac3.v(a1) ac3.v(b1) ac4.i(vinj1)

* COLLECTOR IMPEDANCE OF THE RING MODE, RING CLOSED
alterparam step=120
alterparam iinject=0
alterparam iprobe=1
reset
ac lin 401 30g 55g
wrdata phase_noise_collector.txt v(c1)

* NOISE BETWEEN TWO COLLECTORS, RING CLOSED
* the difference holds no in-phase part, so only the two rotating modes remain in it
alterparam iprobe=0
reset
noise v(c1,c2) iprobe1 lin 401 30g 55g
* the noise run leaves its integrated plot current, and the spectrum is the one before it
setplot previous
wrdata phase_noise_density.txt onoise_spectrum
.endc
.end
