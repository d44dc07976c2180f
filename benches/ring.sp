goringtripler ring at a fixed code, for the sweeps against code
.include sg13g2_stdcell.spice
.include ../spice/gt_coils.spice
.include ../spice/gt_enable.spice
.param vdd=1.2 vddd=1.2
.param code=16
.include static_circuit.inc

.include ring_run.inc
.end
