* goringtripler: top netlist, included by the decks
.include sg13g2_stdcell.spice
.include gt_enable.spice
.include gt_cal_io.spice
.include gt_coils.spice

.subckt goringtripler VCC VDDD VSS VREF CLK EN RFOUT DONE CODE4 CODE3 CODE2 CODE1 CODE0

* BIAS AND DAC
xbias VCC VSS VREF EN IDAC IBUF IDET VD VR VBB READY gt_bias
xdac VCC VSS IDAC DN4 DN3 DN2 DN1 DN0 VTG gt_dac

* RING CORE
xcore VCC VSS VL VBB ENB1 ENB2 ENB3 VTG C1 C2 C3 P1 P2 P3 B1 B2 B3 X T gt_core

* DECOUPLING
* one bank beside the core's coil feed and one beside the buffer's L_o
xdecap_core VCC VDDD VSS gt_supply
xdecap_buf VCC VDDD VSS gt_supply

* COILS
xcoils VCC VSS VL C1 C2 C3 P1 P2 P3 B1 B2 B3 X T BQ VBX CO RFOUT gt_coils

* OUTPUT BUFFER
xbuf VCC VSS X IBUF BQ VBX CO RFOUT gt_buffer
* the kit's bondpad model holds no capacitance yet, so an 80 um pad is estimated here
xpad RFOUT bondpad
cw_pad RFOUT VSS 30f

* POWER-ON RESET
xpor VDDD VSS READY POR_N gt_por

* CALIBRATION
xdet VCC VSS C1 C2 C3 VD VR IDET DET REP gt_detector
xcmp VDDD VSS DET REP CLKC CMP gt_comparator
* the tuned band is not in the whole circuit yet, so its search stays off and the count input idles
xio VDDD VSS CLK EN POR_N CMP CLKC DN4 DN3 DN2 DN1 DN0 CODE4 CODE3 CODE2 CODE1 CODE0 DONE ENB1 ENB2 ENB3
+ VSS VSS BAND1 BAND0 HOLD gt_cal_io
cband1 BAND1 VSS 5f
cband0 BAND0 VSS 5f
chold HOLD VSS 5f
.ends goringtripler
