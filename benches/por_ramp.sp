gt_por alone: slow and fast supply ramps, and a supply already up
.include sg13g2_stdcell.spice
.param slow_ramp=5u
.param fast_ramp=20n

* Each copy has its READY input tied to its own supply, because gt_bias and VCC are not in this bench.

* SLOW RAMP
* 0.24 V/us at the nominal supply, slow enough that the level detector alone sets the release
vslow_src slow_source 0 pwl(0 0 {slow_ramp} {vddd})
rslow_src slow_source vddd_slow 1
xpor_slow vddd_slow 0 vddd_slow por_slow gt_por
xslow_pin slow_pin por_slow vddd_slow 0 sg13g2_buf_1     ; the POR_N input of gt_cal_io
cslow_pin slow_pin 0 4f

* FAST RAMP
* up in 20 ns, so only the delay holds the reset until the supply has settled
vfast_src fast_source 0 pwl(0 0 {fast_ramp} {vddd})
rfast_src fast_source vddd_fast 1
xpor_fast vddd_fast 0 vddd_fast por_fast gt_por
xfast_pin fast_pin por_fast vddd_fast 0 sg13g2_buf_1
cfast_pin fast_pin 0 4f

* SUPPLY ALREADY UP
* DC supply, as every other bench starts: the reset must be released at the operating point
vsteady_src vddd_steady 0 {vddd}
xpor_steady vddd_steady 0 vddd_steady por_steady gt_por
xsteady_pin steady_pin por_steady vddd_steady 0 sg13g2_buf_1
csteady_pin steady_pin 0 4f

.save v(vddd_slow) v(por_slow) v(xpor_slow.detect) v(vddd_fast) v(por_fast)
.save v(por_steady) i(vsteady_src)

.csparam level={vddd}
.csparam slow_end={slow_ramp}

.control
tran 1n 6u

let half = level / 2

* SLOW RAMP
* the detector trips where its output falls through half of the supply
let slow_detect = v(xpor_slow.detect) - v(vddd_slow) / 2
meas tran slow_trip_time when slow_detect=0 fall=1 td=100n
meas tran trip_supply find v(vddd_slow) at=$&slow_trip_time
let slow_output = v(por_slow) - half
meas tran slow_time when slow_output=0 rise=1
meas tran slow_supply find v(vddd_slow) at=$&slow_time
let slow_fraction = slow_supply / level
let slow_delay_ns = (slow_time - slow_trip_time) * 1e9

* FAST RAMP
let fast_output = v(por_fast) - half
meas tran fast_time when fast_output=0 rise=1
meas tran fast_supply find v(vddd_fast) at=$&fast_time
let fast_fraction = fast_supply / level
let fast_release_ns = fast_time * 1e9

* SUPPLY ALREADY UP
* the run starts from the operating point, so its first point counts
meas tran steady_low min v(por_steady) from=0 to=6u
let steady_fraction = steady_low / level
meas tran steady_current avg i(vsteady_src) from=5u to=6u
let supply_ua = -steady_current * 1e6

echo "trip_v = $&trip_supply"
echo "slow_fraction = $&slow_fraction"
echo "slow_delay_ns = $&slow_delay_ns"
echo "fast_release_ns = $&fast_release_ns"
echo "fast_fraction = $&fast_fraction"
echo "steady_fraction = $&steady_fraction"
echo "supply_ua = $&supply_ua"
.endc

.end
