gt_bias reference loop gain

* SUPPLY AND REFERENCE
vcc vcc 0 {vdd}
vref vref_src 0 0.6 ac 1
rref vref_src vref 1k
ven en_src 0 {vdd}
ren en_src en 1k

xdut vcc 0 vref en idac ibuf idet vd vr vbb ready gt_bias
cready ready 0 3f                                  ; gt_por's NAND input

* NEXT STAGES
xdac_ref idac idac vcc vcc sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xbuf_ref ibuf ibuf 0 0 sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xdet_ref idet idet 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xrd vd bd 0 rppd w=1u l=38u
xqd vcc bd ed 0 npn13G2 Nx=1
xred ed 0 0 rppd w=1u l=76u
xrr vr br 0 rppd w=1u l=38u
xqr vcc br er 0 npn13G2 Nx=1
xrer er 0 0 rppd w=1u l=19u
xrbb vbb 0 0 rppd w=8u l=36u

* The loop is a unity-gain follower from VREF to F, so the loop gain is
* T = H / (1 - H) with H = v(F) / v(VREF). This agrees with a broken-loop run
* within 1 deg of phase margin and leaves the cell untouched.
.control
ac dec 50 1k 10g
let h = v(xdut.f) / v(vref)
let loop = h / (1 - h)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg at=ugf
meas ac dc_db find loop_db at=1k
let pm = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
echo "phase_margin_deg = $&pm"
echo "unity_gain_mhz = $&ugf_mhz"
echo "loop_gain_db = $&dc_db"
.endc
.end
