goringtripler power-on: VDDD ramps from zero with EN high from time zero
.include sg13g2_stdcell.spice
.include ../spice/gt_enable.spice
.include ../spice/gt_cal_io.spice
.param period=10n
.param edge=50p
.param ramp=100n

* SUPPLY RAMP
* The source rises linearly over 100 ns through 1 ohm. The bond wire is left out, because with an undamped
* decoupling capacitor it rings near 2 GHz and costs the run most of its steps, and no block here needs it.
vddd_src vddd_source 0 pwl(0 0 {ramp} {vddd})
rddd_src vddd_source vddd 1

* CLOCK AND ENABLE
* Both run from time zero. EN is high before VDDD is, so once VDDD passes the bridge threshold only the
* power-on reset holds the logic.
vclock clock_source 0 pulse(0 {vddd} {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
rclock clock_source clkin 50
venable enable_source 0 {vddd}
renable enable_source en 50

* BAND SEARCH OFF
* BANDCAL low keeps the plain swing search, and no prescaler is in this bench
vbandcal bandcal_source 0 0
rbandcal bandcal_source bandcal 50
vdivide divide_source 0 0
rdivide divide_source div 50
cband1 band1 0 5f
cband0 band0 0 5f
chold hold 0 5f

* DEVICES UNDER TEST
* READY is tied high, because gt_bias and VCC are not in this bench
xpor vddd 0 vddd por_n gt_por
xdut vddd 0 clkin en por_n cmp clkc dn4 dn3 dn2 dn1 dn0 code4 code3 code2 code1 code0 done enb1 enb2 enb3
+ bandcal div band1 band0 hold gt_cal_io

* COMPARATOR
* INN sits at 0.20 of VDDD, inside the comparator's input range at every corner and near the replica's own
* level at ss_cold. INP is a quarter of a buffered copy of POR_N, so it reads below target while the reset is
* held and 5 % of VDDD above it once released. The search must then change the latch's decision and clear
* every trial bit, ending at code 00000.
xcompare vddd 0 inp inn clkc cmp gt_comparator
* equal rppd units of about 10 kohm, so the ratios hold whatever the sheet and head resistance,
* and the buffer drops under 2 % into its 40 kohm
xreference1 vddd reference1 0 rppd w=1u l=40u
xreference2 reference1 reference2 0 rppd w=1u l=40u
xreference3 reference2 reference3 0 rppd w=1u l=40u
xreference4 reference3 reference4 0 rppd w=1u l=40u
xreference5 reference4 reference5 0 rppd w=1u l=40u
xreference6 reference5 reference6 0 rppd w=1u l=40u
xreference7 reference6 reference7 0 rppd w=1u l=40u
xreference8 reference7 inn 0 rppd w=1u l=40u
xreference9 inn reference9 0 rppd w=1u l=40u
xreference10 reference9 0 0 rppd w=1u l=40u
xsense_buffer sense_drive por_n vddd 0 sg13g2_buf_4
xsense1 sense_drive sense1 0 rppd w=1u l=40u
xsense2 sense1 sense2 0 rppd w=1u l=40u
xsense3 sense2 inp 0 rppd w=1u l=40u
xsense4 inp 0 0 rppd w=1u l=40u

* LOADS
* DAC switch gates, base-feed enable switches and observation pins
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

.save v(vddd) v(clkin) v(por_n) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)
.save v(xdut.enable_pin) v(xdut.power_pin) v(xpor.detect) v(clkc) v(cmp) v(inp) v(inn) v(xcompare.dn) v(xcompare.dp)

.csparam level={vddd}
.csparam clock_period={period}
.csparam half={vddd/2}

.control
* the run stops 5 ns after DONE rises, because the last decision moves the code with DONE
stop when v(done) gt $&half
tran 0.5n 1.5u
let done_seen = time[length(time) - 1] + 5n
delete all
stop when time gt $&done_seen
resume

* RELEASE OF THE LOGIC RESET
* The logic leaves reset when the later of its EN and POR_N inputs crosses the bridge threshold.
meas tran enable_time when v(xdut.enable_pin)=$&half rise=1
meas tran power_time when v(xdut.power_pin)=$&half rise=1
let release_time = max(enable_time, power_time)
let release_ns = release_time * 1e9
meas tran release_supply find v(vddd) at=$&release_time
let release_fraction = release_supply / level

* CODE AND DONE AT RELEASE
meas tran release4 find v(code4) at=$&release_time
meas tran release3 find v(code3) at=$&release_time
meas tran release2 find v(code2) at=$&release_time
meas tran release1 find v(code1) at=$&release_time
meas tran release0 find v(code0) at=$&release_time
meas tran release_done find v(done) at=$&release_time
let release_code = 16*(release4 gt half) + 8*(release3 gt half) + 4*(release2 gt half) + 2*(release1 gt half) + (release0 gt half)
let done_at_release = release_done gt half

* SEARCH AFTER RELEASE
meas tran done_time when v(done)=$&half rise=1
let search_cycles = (done_time - release_time) / clock_period
let final_time = done_time + 4n
meas tran final4 find v(code4) at=$&final_time
meas tran final3 find v(code3) at=$&final_time
meas tran final2 find v(code2) at=$&final_time
meas tran final1 find v(code1) at=$&final_time
meas tran final0 find v(code0) at=$&final_time
let final_code = 16*(final4 gt half) + 8*(final3 gt half) + 4*(final2 gt half) + 2*(final1 gt half) + (final0 gt half)

* COMPARATOR AFTER RELEASE
* width of the first evaluation phase after the release, and how far the StrongARM outputs get in it
meas tran strobe_fall when v(clkc)=$&half fall=1 td=$&release_time
meas tran strobe_rise when v(clkc)=$&half rise=1 td=$&strobe_fall
let strobe_ns = (strobe_rise - strobe_fall) * 1e9
meas tran arm_dn max v(xcompare.dn) from=$&release_time to=$&done_time
meas tran arm_dp max v(xcompare.dp) from=$&release_time to=$&done_time
meas tran cmp_peak max v(cmp) from=$&release_time to=$&done_time
let input_margin = v(inp) - v(inn)
meas tran input_mv avg input_margin from=$&release_time to=$&done_time
let input_mv = input_mv * 1e3

* DETECTOR TRIP
* the supply level at which the level detector's output falls through half of VDDD
let detect_margin = v(xpor.detect) - v(vddd) / 2
meas tran trip_time when detect_margin=0 fall=1 td=20n
meas tran trip_supply find v(vddd) at=$&trip_time
let delay_ns = (power_time - trip_time) * 1e9

echo "release_ns = $&release_ns"
echo "release_fraction = $&release_fraction"
echo "release_code = $&release_code"
echo "done_at_release = $&done_at_release"
echo "search_cycles = $&search_cycles"
echo "final_code = $&final_code"
echo "strobe_ns = $&strobe_ns"
echo "input_mv = $&input_mv"
echo "trip_v = $&trip_supply"
echo "delay_ns = $&delay_ns"
rusage all
.endc

.end
