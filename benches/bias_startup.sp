gt_bias start-up from a dead supply

.include bias_loads.inc

* SUPPLY RAMP
* VCC and VREF rise together over 1 us from zero and the run starts with uic,
* so the loop can only come alive through its own start-up path.
vsup vsup 0 pwl(0 0 1u {vdd})
rsup vsup vcc 1
vref vref_src 0 pwl(0 0 1u 0.6)
rref vref_src vref 1k
ven en_src 0 pwl(0 0 2u 0 2.05u {vdd})
ren en_src en 1k
vload vload_src 0 pwl(0 0 1u {vdd})
rload vload_src vload 1
xdut vcc 0 vref en idac ibuf idet vd vr vbb ready gt_bias
cready ready 0 3f                                  ; gt_por's NAND input
xloads vload idac ibuf idet vd vr vbb bias_loads

* R1 REPLICA
* Same geometry and corner as R1, so v(F) / R1 can be read without knowing rsh.
vr1 r1_top 0 0.6
xr1a r1_top r1_mid 0 rppd w=2u l=46u
xr1b r1_mid 0 0 rppd w=2u l=46u

.control
tran 2n 3u uic
let i0 = -v(xdut.f) / 0.6 * i(vr1)
let vt = v(vr) - v(vd)
let vbb_drop = v(vcc) - v(vbb)
let vr_drop = v(vcc) - v(vr)
let ibias = -i(vsup)
meas tran i0_end avg i0 from=2.9u to=3u
meas tran vt_end avg vt from=2.9u to=3u
meas tran vbb_end avg vbb_drop from=2.9u to=3u
meas tran vr_end avg vr_drop from=2.9u to=3u
meas tran idac_end avg i(v.xloads.vm_dac) from=2.9u to=3u
meas tran ibuf_end avg i(v.xloads.vm_buf) from=2.9u to=3u
meas tran idet_end avg i(v.xloads.vm_det) from=2.9u to=3u
meas tran ibias_end avg ibias from=1.9u to=2u
let i0_ua = i0_end * 1e6
let vt_mv = vt_end * 1e3
let vbb_drop_mv = vbb_end * 1e3
let vr_drop_mv = vr_end * 1e3
let idac_ua = idac_end * 1e6
let ibuf_ua = ibuf_end * 1e6
let idet_ua = idet_end * 1e6
let supply_ua = ibias_end * 1e6

* READY at the end of the ramp, over VCC
let ready_level = v(ready) / v(vcc)
meas tran ready_min min ready_level from=2.9u to=3u
let ready_low = ready_min
echo "i0_ua = $&i0_ua"
echo "vt_mv = $&vt_mv"
echo "idac_ua = $&idac_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "idet_ua = $&idet_ua"
echo "vr_drop_mv = $&vr_drop_mv"
echo "vbb_drop_mv = $&vbb_drop_mv"
echo "supply_ua = $&supply_ua"
echo "ready_low = $&ready_low"
.endc
.end
