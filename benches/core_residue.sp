gt_core ring at the reset code, on the core netlist and kit corner of the run folder
* kit.inc (corner libraries, standard cells, temperature and supplies) and core.spice are found in the run folder,
* where ngspice is started, because ngspice looks in its working folder before the deck's
.include kit.inc
.include core.spice
.include ../spice/gt_coil.spice
.include ../spice/gt_coils.spice
.include ../spice/gt_enable.spice
.include ../spice/gt_bias.spice
.include ../spice/gt_dac.spice
.include ../spice/gt_buffer.spice
.include ../spice/gt_detector.spice
.include ../spice/gt_comparator.spice
.include ../spice/gt_supply.spice
.param code=16
.include static_circuit.inc

.include residue_run.inc
.end
