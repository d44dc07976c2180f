goringtripler model block run: combiner node load and output transfer, the core split from X by a series injection
.include @HEADER@
.include @NETLIST@
.include @STDCELL@
.include @ROOT@/spice/gt_coils.spice
.include @ROOT@/spice/gt_enable.spice
.param code=@CODE@
.include combiner_circuit.inc
ven en_pin board {vddd}
ren en_pin en 50
vclose1 b1 a1 0
vclose2 b2 a2 0
vclose3 b3 a3 0

* SPLIT
* the core's emitters meet the load at X through a series source, zero at DC, so its current splits the two sides
vsplit x xe dc 0 ac 1

.control
set num_threads=1
ac lin 351 20g 160g
wrdata combiner.txt v(x) v(xe) i(vsplit) v(load)
.endc
.end
