goringtripler model block run: tail current and swing target against code at the operating point
.include @HEADER@
.include @NETLIST@
.include @STDCELL@
.include @ROOT@/spice/gt_coils.spice
.include @ROOT@/spice/gt_enable.spice
.param code=0
.include @ROOT@/benches/static_circuit.inc

* enabled at a static code, ring closed
ven en_pin board {vddd}
ren en_pin en 50
vclose1 b1 a1 0
vclose2 b2 a2 0
vclose3 b3 a3 0

* The operating point starts from gmin stepping. With gt_bias's READY monitor and start-up boosts in
* the circuit, ngspice's direct Newton start, and every fallback after it, failed at code 30 at tt, while
* gmin stepping from the start converged there and gave the same figures as before at the other 31 codes.
.option noopiter

.control
set num_threads=1
@RUNS@
.endc
.end
