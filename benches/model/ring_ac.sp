goringtripler model block run: ring-mode loop gain and collector network at the operating point
.include @HEADER@
.include @NETLIST@
.include @STDCELL@
.include @ROOT@/spice/gt_coils.spice
.include @ROOT@/spice/gt_enable.spice
.param code=16
.param vinject=1 iinject=0 icollector=0
.include @ROOT@/benches/static_circuit.inc
ven en_pin board {vddd}
ren en_pin en 50

* LOOP BREAKS
* Middlebrook's double injection at each base, 120 degrees apart, so only the ring mode that oscillates is driven
vinj1 b1 a1 dc 0 ac {vinject} 0
vinj2 b2 a2 dc 0 ac {vinject} 120
vinj3 b3 a3 dc 0 ac {vinject} 240
iinj1 0 b1 dc 0 ac {iinject} 0
iinj2 0 b2 dc 0 ac {iinject} 120
iinj3 0 b3 dc 0 ac {iinject} 240

* COLLECTOR INJECTION
* the same mode into the collectors, for the closed-loop collector impedance
icol1 0 c1 dc 0 ac {icollector} 0
icol2 0 c2 dc 0 ac {icollector} 120
icol3 0 c3 dc 0 ac {icollector} 240

.control
set num_threads=1
@RUNS@
.endc
.end
