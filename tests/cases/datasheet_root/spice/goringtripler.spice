* top netlist of the datasheet test
.subckt goringtripler VCC VDDD VSS VREF CLK EN RFOUT DONE CODE4 CODE3 CODE2 CODE1 CODE0
.ends goringtripler
