gt_bias start-up from a dead supply

* SUPPLY RAMP
* VCC and VREF rise together over 1 us from zero and the run starts with uic,
* so the loop can only come alive through its own start-up path.
vsup vsup 0 pwl(0 0 1u {vdd})
rsup vsup vcc 1
vref vref_src 0 pwl(0 0 1u 0.6)
rref vref_src vref 1k
ven en_src 0 pwl(0 0 2u 0 2.05u {vdd})
ren en_src en 1k

* LOADS SUPPLY
vload vload_src 0 pwl(0 0 1u {vdd})
rload vload_src vload 1

xdut vcc 0 vref en idac ibuf idet vd vr vbb gt_bias

* NEXT STAGES
vm_dac idac_m idac 0
xdac_ref idac_m idac_m vload vload sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
vm_buf ibuf ibuf_m 0
xbuf_ref ibuf_m ibuf_m 0 0 sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
vm_det idet idet_m 0
xdet_ref idet_m idet_m 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xrd vd bd 0 rppd w=1u l=38u
xqd vload bd ed 0 npn13G2 Nx=1
xred ed 0 0 rppd w=1u l=76u
xrr vr br 0 rppd w=1u l=38u
xqr vload br er 0 npn13G2 Nx=1
xrer er 0 0 rppd w=1u l=19u
xrbb vbb 0 0 rppd w=8u l=36u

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
meas tran idac_end avg i(vm_dac) from=2.9u to=3u
meas tran ibuf_end avg i(vm_buf) from=2.9u to=3u
meas tran idet_end avg i(vm_det) from=2.9u to=3u
meas tran ibias_end avg ibias from=1.9u to=2u
let i0_ua = i0_end * 1e6
let vt_mv = vt_end * 1e3
let vbb_drop_mv = vbb_end * 1e3
let vr_drop_mv = vr_end * 1e3
let idac_ua = idac_end * 1e6
let ibuf_ua = ibuf_end * 1e6
let idet_ua = idet_end * 1e6
let supply_ua = ibias_end * 1e6
echo "i0_ua = $&i0_ua"
echo "vt_mv = $&vt_mv"
echo "idac_ua = $&idac_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "idet_ua = $&idet_ua"
echo "vr_drop_mv = $&vr_drop_mv"
echo "vbb_drop_mv = $&vbb_drop_mv"
echo "supply_ua = $&supply_ua"
.endc
.end
