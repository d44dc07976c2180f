gt_comparator offset and hold

.param vcm=0.3
.param span=30m

* SUPPLIES
* The clock driver and the load cell run from their own supply, so that
* v(vddd) carries the comparator current alone. VDDD equals VCC (vdd) at every corner.
vddd vddd_src 0 {vddd}
rddd vddd_src vddd 1
vbench vbench 0 {vdd}

* CLOCK
* 100 MHz, high for reset and hold, falling edges at 5 ns + k * 10 ns.
vclk clk_src 0 pulse(0 {vddd} 0 50p 50p 4.95n 10n)
rclk clk_src clk_buf 50
xclk clk clk_buf vbench 0 sg13g2_buf_1

* DETECTOR OUTPUTS
* Each input is a hold capacitor of 0.3 pF behind 3.3 kohm, the Thevenin source
* of DET and REP. The 10 kohm feed stands in for the followers that charge the holds.
* The difference ramps from -span/2 to +span/2 over the 60 cycles after 20 ns.
vp inp_src 0 pwl(0 {vcm - span/4} 20n {vcm - span/4} 620n {vcm + span/4})
vn inn_src 0 pwl(0 {vcm + span/4} 20n {vcm + span/4} 620n {vcm - span/4})
xfeed_p inp_src hold_p 0 rppd w=1u l=38.2u
xhold_p hold_p 0 cap_cmim w=14.1u l=14.1u
xsrc_p hold_p inp 0 rppd w=1u l=12.5u
xfeed_n inn_src hold_n 0 rppd w=1u l=38.2u
xhold_n hold_n 0 cap_cmim w=14.1u l=14.1u
xsrc_n hold_n inn 0 rppd w=1u l=12.5u

xdut vddd 0 inp inn clk cmp gt_comparator
xload load cmp vbench 0 sg13g2_buf_1

.control
save v(clk) v(cmp) v(hold_p) v(hold_n) v(vddd) i(vddd)
tran 20p 620n
let vdiff = v(hold_p) - v(hold_n)
let supply = v(vddd)
set wr_singlescale
set wr_vecnames
wrdata comparator.txt v(clk) v(cmp) vdiff supply
meas tran idd avg i(vddd) from=20n to=620n
let comparator_ua = -idd * 1e6
echo "comparator_ua = $&comparator_ua"
.endc
.end
