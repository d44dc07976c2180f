goringtripler power-on: VDDD ramps from zero with EN high from time zero
.include sg13g2_stdcell.spice
.include ../spice/gt_enable.spice
.include ../spice/gt_cal_io.spice
.param period=10n
.param edge=50p
.param ramp=100n

* SUPPLY RAMP
* The source rises linearly over 100 ns through 1 ohm. The bond wire is left out because its ring with
* the undamped VDDD decoupling would cost the run most of its steps, and no block here needs it.
vddd_src vddd_source 0 pwl(0 0 {ramp} {vddd})
rddd_src vddd_source vddd 1

* CLOCK AND ENABLE
* Both run from time zero. EN is high before VDDD is, so only the power-on reset clears the logic.
vclock clock_source 0 pulse(0 {vddd} {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
rclock clock_source clkin 50
venable enable_source 0 {vddd}
renable enable_source en 50

* DEVICES UNDER TEST
xpor vddd 0 por_n gt_por
xdut vddd 0 clkin en por_n cmp clkc dn4 dn3 dn2 dn1 dn0 code4 code3 code2 code1 code0 done enb1 enb2 enb3 gt_cal_io

* COMPARATOR
* A fixed input 3 % of VDDD below the reference reads as a swing below target at every strobe,
* so the search must end at code 11111.
xcompare vddd 0 inp inn clkc cmp gt_comparator
xdivider_top vddd inn 0 rppd w=1u l=26u
xdivider_mid inn inp 0 rppd w=1u l=1.2u
xdivider_bottom inp 0 0 rppd w=1u l=11.5u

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
.save v(xdut.enable_pin) v(xdut.power_pin) v(xpor.detect)

.csparam level={vddd}
.csparam clock_period={period}
.csparam half={vddd/2}

.control
* the run stops once DONE is up, and the code is final a strobe before that
stop when v(done) gt $&half
tran 0.5n 1.5u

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
meas tran final4 find v(code4) at=$&done_time
meas tran final3 find v(code3) at=$&done_time
meas tran final2 find v(code2) at=$&done_time
meas tran final1 find v(code1) at=$&done_time
meas tran final0 find v(code0) at=$&done_time
let final_code = 16*(final4 gt half) + 8*(final3 gt half) + 4*(final2 gt half) + 2*(final1 gt half) + (final0 gt half)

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
echo "trip_v = $&trip_supply"
echo "delay_ns = $&delay_ns"
rusage all
.endc

.end
