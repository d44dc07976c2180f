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

.include ring_run.inc
.end
