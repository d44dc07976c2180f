* gt_cal_io: kit standard cells around the SAR logic in d_cosim
.subckt gt_cal_io VDDD VSS CLKIN EN POR_N CMP CLKC DN4 DN3 DN2 DN1 DN0 CODE4 CODE3 CODE2 CODE1 CODE0 DONE ENB1 ENB2 ENB3
+ BANDCAL DIV BAND1 BAND0 HOLD

* CLOCK TREE
xclock_in clock_buffered CLKIN VDDD VSS sg13g2_buf_2        ; light load on the 50 ohm bench line
xclock_comparator CLKC clock_buffered VDDD VSS sg13g2_buf_4 ; StrongARM clock gates, tens of fF
xclock_logic clock_pin clock_buffered VDDD VSS sg13g2_buf_1 ; one flop clock pin and its wire
cclock_wire CLKC VSS 10f                                    ; wire to the comparator
cclock_pin clock_pin VSS 4f                                 ; clock pins of the SAR flops

* ENABLE AND STAGGER
xenable_in enable_pin EN VDDD VSS sg13g2_buf_1              ; reset gate of the SAR flops
cenable_pin enable_pin VSS 4f
xpower_in power_pin POR_N VDDD VSS sg13g2_buf_1             ; the other input of that gate
cpower_pin power_pin VSS 4f
* The ring starts with the search, never before the power-on reset lets go, so the staggered kick always
* lands on tails that carry their current. The stagger needs a sharp edge: behind a sg13g2_and2_1 the
* start at ss_cold took 0.86 ns against 0.74 ns.
xenable_nand enable_n EN POR_N VDDD VSS sg13g2_nand2_2
xenable_gate enable_gated enable_n VDDD VSS sg13g2_inv_4    ; as sharp an edge into the stagger as EN had
cenable_gated enable_gated VSS 2f
xstagger VDDD VSS enable_gated ENB1 ENB2 ENB3 gt_enable

* COMPARATOR INPUT
xcompare_in compare_pin CMP VDDD VSS sg13g2_buf_1           ; one kit input on the comparator latch
ccompare_pin compare_pin VSS 4f

* BAND SEARCH INPUTS
xbandcal_in bandcal_pin BANDCAL VDDD VSS sg13g2_buf_1       ; configuration pin, static while enabled
cbandcal_pin bandcal_pin VSS 4f
xdivide_in divide_pin DIV VDDD VSS sg13g2_buf_1             ; clock pin of the count's first flop
cdivide_pin divide_pin VSS 4f

* LOGIC
* The bridges stand for the SAR flops themselves: 200 ps clock to output and 50 ps edges
* match a sg13g2_dfrbpq_1 into a few fF at the typical corner.
.model gt_cal_sample adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=5p fall_delay=5p)
.model gt_cal_drive dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p)
.model gt_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gt_cal_cosim.vvp"] delay=200p
asample [clock_pin enable_pin power_pin compare_pin bandcal_pin divide_pin] [clock_d enable_d power_d compare_d bandcal_d divide_d] gt_cal_sample
acalibration [clock_d enable_d power_d compare_d bandcal_d divide_d]
+ [done_d hold_d band1_d band0_d code4_d code3_d code2_d code1_d code0_d] gt_cal_logic
adrive [done_d hold_d band1_d band0_d code4_d code3_d code2_d code1_d code0_d]
+ [done_q hold_q band1_q band0_q code4_q code3_q code2_q code1_q code0_q] gt_cal_drive

* DAC SWITCH DRIVES
xswitch4 DN4 code4_q VDDD VSS sg13g2_inv_4                  ; up to 0.1 pF of PMOS switch gate
xswitch3 DN3 code3_q VDDD VSS sg13g2_inv_4
xswitch2 DN2 code2_q VDDD VSS sg13g2_inv_4
xswitch1 DN1 code1_q VDDD VSS sg13g2_inv_4
xswitch0 DN0 code0_q VDDD VSS sg13g2_inv_4
cswitch4_wire DN4 VSS 5f                                    ; wires to the DAC
cswitch3_wire DN3 VSS 5f
cswitch2_wire DN2 VSS 5f
cswitch1_wire DN1 VSS 5f
cswitch0_wire DN0 VSS 5f

* OBSERVATION OUTPUTS
xobserve4 CODE4 code4_q VDDD VSS sg13g2_buf_2               ; observation pins on the bench
xobserve3 CODE3 code3_q VDDD VSS sg13g2_buf_2
xobserve2 CODE2 code2_q VDDD VSS sg13g2_buf_2
xobserve1 CODE1 code1_q VDDD VSS sg13g2_buf_2
xobserve0 CODE0 code0_q VDDD VSS sg13g2_buf_2
xobserve_done DONE done_q VDDD VSS sg13g2_buf_2
xobserve_band1 BAND1 band1_q VDDD VSS sg13g2_buf_2
xobserve_band0 BAND0 band0_q VDDD VSS sg13g2_buf_2

* WELL HOLD DRIVE
xhold HOLD hold_q VDDD VSS sg13g2_buf_1                     ; the transmission gates at the tuned tank

.ends gt_cal_io
