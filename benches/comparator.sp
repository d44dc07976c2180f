gt_comparator offset and hold at the replica common mode

.param span=20m
.param centre=-5m

* SUPPLIES
* The clock driver and the load cell run from their own supply, so that
* v(vddd) carries the comparator current alone. VDDD equals VCC (vdd) at every corner.
vcc vcc 0 {vdd}
vddd vddd_src 0 {vddd}
rddd vddd_src vddd 1
vbench vbench 0 {vdd}

* CLOCK
* 100 MHz, high for reset and hold, falling edges at 5 ns + k * 10 ns.
vclk clk_src 0 pulse(0 {vddd} 0 50p 50p 4.95n 10n)
rclk clk_src clk_buf 50
xclk clk clk_buf vbench 0 sg13g2_buf_1

* BIAS
vref vref_src 0 0.6
rref vref_src vref 1k
ven en_src 0 {vdd}
ren en_src en 1k
xbias vcc 0 vref en idac ibuf idet vd vr vbb ready gt_bias
cready ready 0 3f                                  ; gt_por's NAND input
xdac_ref idac idac vcc vcc sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xbuf_ref ibuf ibuf 0 0 sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xrbb vbb 0 0 rppd w=8u l=36u

* DETECTOR
* REP comes from the replica followers on VR, as in the circuit, and both comparator inputs
* see the detector's own followers, holds and averaging resistors. The detector followers see
* no swing, so their base line is driven from the bench instead of VD. The control section
* moves vcenter until DET sits on REP, and vramp then sweeps DET - REP from centre - span/2
* to centre + span/2 over the 30 cycles after 20 ns, 0.67 mV a decision. The window is centred
* below zero because the evaluation kick lifts DET, held by 10 uA sinks, further than REP, and
* it spans the offsets of the corners and of 30 mismatch samples with 4 mV to spare.
vcenter center 0 {vdd - 0.1}
vramp vd_src center pwl(0 0 10n {centre-span/2} 20n {centre-span/2} 320n {centre+span/2})
xrvd vd_src vd_det 0 rppd w=0.5u l=30.5u
xdet vcc 0 vcc vcc vcc vd_det vr idet inp inn gt_detector

xdut vddd 0 inp inn clk cmp gt_comparator
xload load cmp vbench 0 sg13g2_buf_1

.control
* CENTRE DET ON REP
op
let next = v(center) - (v(inp) - v(inn))
set level = "$&next"
alter vcenter dc = $level
op
let next = v(center) - (v(inp) - v(inn))
set level = "$&next"
alter vcenter dc = $level
destroy all

save v(clk) v(cmp) v(inp) v(inn) v(vddd) i(vddd)
* A 100 ps step limit: between the clock edges only the slow ramp moves, and ngspice cuts the steps at
* every edge of the clock. Against the 20 ps limit the offset of one mismatch sample moved by 0.006 mV
* at 2.2 times the speed (tt, ngspice run directly on a copy of the deck); in the sign-off the offsets
* without mismatch moved by up to 0.7 mV, about one step of the ramp, and the sigma over 30 samples by
* less than 0.01 mV.
tran 20p 320n 0 100p
let vdiff = v(inp) - v(inn)
let vcm = (v(inp) + v(inn)) / 2
let supply = v(vddd)
set wr_singlescale
set wr_vecnames
wrdata comparator.txt v(clk) v(cmp) vdiff vcm supply
meas tran idd avg i(vddd) from=20n to=320n
let comparator_ua = -idd * 1e6
echo "comparator_ua = $&comparator_ua"
.endc
.end
