gt_bias READY against a static VCC

.include bias_loads.inc
.csparam supply={vdd}

* VCC, the loads' supply and EN swept together from 0.95 to 1.27 V, each point an operating point. READY must
* rise below the lowest working supply of 1.14 V, and high enough that V_T is at its value there.
vsup vcc 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 1k
ren vcc en 1k
xdut vcc 0 vref en idac ibuf idet vd vr vbb ready gt_bias
cready ready 0 3f                                  ; gt_por's NAND input
xloads vcc idac ibuf idet vd vr vbb bias_loads

.control
dc vsup 0.95 1.27 1m
let margin = v(ready) - v(vcc) / 2
meas dc ready_vcc when margin=0 rise=1
let vt = v(vr) - v(vd)
meas dc vt_at_trip find vt at=$&ready_vcc
meas dc vt_nominal find vt at=$&supply
let ready_supply_v = ready_vcc
let vt_trip_pct = vt_at_trip / vt_nominal * 100
echo "ready_supply_v = $&ready_supply_v"
echo "vt_trip_pct = $&vt_trip_pct"
.endc
.end
