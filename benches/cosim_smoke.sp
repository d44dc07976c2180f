* gt_cal_io smoke test: one SAR search in d_cosim against a fixed comparator pattern
.include sg13g2_stdcell.spice
.include ../spice/gt_enable.spice
.include ../spice/gt_cal_io.spice
.param vddd=1.2
.param period=10n
.param edge=50p

* SUPPLY
vvddd vddd 0 {vddd}

* CLOCK AND ENABLE
* 100 MHz with rising edges at 5 ns + k period, EN released at 12 ns
vclock clock_source 0 pulse(0 {vddd} {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
rclock clock_source clkin 50
venable enable_source 0 pwl(0 0 12n 0 {12n+edge} {vddd})
renable enable_source en 50
* READY of gt_por tied high, as no gt_bias is in this bench
xpor vddd 0 vddd por_n gt_por

* COMPARATOR PATTERN
* Decisions 1 0 0 1 0 for bits 4 to 0 land 0.3 ns after the falling edges at 30 to 70 ns,
* which leaves code 01101 (13). The toggles after 75 ns must not move the code.
vcompare compare_source 0 pwl(0 0 30.3n 0 {30.3n+edge} {vddd} 40.3n {vddd} {40.3n+edge} 0 60.3n 0 {60.3n+edge} {vddd}
+ 70.3n {vddd} {70.3n+edge} 0 80.3n 0 {80.3n+edge} {vddd} 90.3n {vddd} {90.3n+edge} 0)
rcompare compare_source cmp 2k

* BAND SEARCH OFF
* BANDCAL low keeps the plain swing search, and no prescaler is in this bench
vbandcal bandcal_source 0 0
rbandcal bandcal_source bandcal 50
vdivide divide_source 0 0
rdivide divide_source div 50
cband1 band1 0 5f
cband0 band0 0 5f
chold hold 0 5f

* DEVICE UNDER TEST
xdut vddd 0 clkin en por_n cmp clkc dn4 dn3 dn2 dn1 dn0 code4 code3 code2 code1 code0 done enb1 enb2 enb3
+ bandcal div band1 band0 hold gt_cal_io

* LOADS
* comparator clock, DAC switch gates, base-feed enable switches and observation pins
cclkc clkc 0 30f
cdn4 dn4 0 100f
cdn3 dn3 0 100f
cdn2 dn2 0 100f
cdn1 dn1 0 100f
cdn0 dn0 0 100f
xswitch1 vddd enb1 vddd vddd sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.4p as=3.4p pd=24u ps=24u
xswitch2 vddd enb2 vddd vddd sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.4p as=3.4p pd=24u ps=24u
xswitch3 vddd enb3 vddd vddd sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.4p as=3.4p pd=24u ps=24u
ccode4 code4 0 20f
ccode3 code3 0 20f
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f
cdone done 0 20f

.save v(clkin) v(en) v(done) v(enb1) v(enb2) v(enb3) v(code4) v(code3) v(code2) v(code1) v(code0) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)

.tran 5p 95n

* RESET CODE
.meas tran reset4 find v(code4) at=11n
.meas tran reset3 find v(code3) at=11n
.meas tran reset0 find v(code0) at=11n
.meas tran reset_code param='16*(reset4>vddd/2) + 8*(reset3>vddd/2) + (reset0>vddd/2)'

* SEARCH LENGTH
* rising edges of CLKIN from the first after EN to the one that sets DONE
.meas tran done_time when v(done)='vddd/2' rise=1
.meas tran first_edge when v(clkin)='vddd/2' rise=2
.meas tran cal_cycles param='floor((done_time - first_edge) / period) + 1'

* FINAL CODE FROM BOTH OUTPUTS
.meas tran final4 find v(code4) at=94n
.meas tran final3 find v(code3) at=94n
.meas tran final2 find v(code2) at=94n
.meas tran final1 find v(code1) at=94n
.meas tran final0 find v(code0) at=94n
.meas tran cal_code param='16*(final4>vddd/2) + 8*(final3>vddd/2) + 4*(final2>vddd/2) + 2*(final1>vddd/2) + (final0>vddd/2)'
.meas tran switch4 find v(dn4) at=94n
.meas tran switch3 find v(dn3) at=94n
.meas tran switch2 find v(dn2) at=94n
.meas tran switch1 find v(dn1) at=94n
.meas tran switch0 find v(dn0) at=94n
.meas tran switch_code param='16*(switch4<vddd/2) + 8*(switch3<vddd/2) + 4*(switch2<vddd/2) + 2*(switch1<vddd/2) + (switch0<vddd/2)'

* CLOCK TO DAC DRIVE
* edge 3 after EN (35 ns) sets the bit 3 trial, so DN3 falls
.meas tran code_delay trig v(clkin) val='vddd/2' rise=4 targ v(dn3) val='vddd/2' fall=1
.meas tran code_delay_ps param='code_delay * 1e12'

* ENABLE STAGGER
.meas tran enable_fall1 when v(enb1)='vddd/2' fall=1
.meas tran enable_fall2 when v(enb2)='vddd/2' fall=1
.meas tran enable_fall3 when v(enb3)='vddd/2' fall=1
.meas tran stagger12_ps param='(enable_fall2 - enable_fall1) * 1e12'
.meas tran stagger23_ps param='(enable_fall3 - enable_fall2) * 1e12'

.end
