gt_buffer idle current and bias mirror headroom

* SUPPLY RAMP
* VCC and VREF rise over 1 us from zero with uic, and the figures are read at
* 3.9 to 4 us, so the idle point comes from a transient and not from .op.
vsup vsup 0 pwl(0 0 1u {vdd})
rsup vsup vcc 0.05
vref vref_src 0 pwl(0 0 1u 0.6)
rref vref_src vref 1k
ven en_src 0 pwl(0 0 1.2u 0 1.25u {vdd})
ren en_src en 1k

* BIAS
xbias vcc 0 vref en idac ibuf idet vd vr vbb ready gt_bias
cready ready 0 3f                                  ; gt_por's NAND input

* BIAS LOADS
* stand-ins for the DAC reference, the detector sink and the replica bases
xdac_ref idac idac vcc vcc sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xdet_ref idet idet 0 0 sg13_lv_nmos w=20u l=1u ng=20 as=3.2p ad=3.2p ps=26.6u pd=26.6u
xrd vd bd 0 rppd w=1u l=38u
xqd vcc bd ed 0 npn13G2 Nx=1
xred ed 0 0 rppd w=1u l=76u
xrr vr br 0 rppd w=1u l=38u
xqr vcc br er 0 npn13G2 Nx=1
xrer er 0 0 rppd w=1u l=19u
xrbb vbb 0 0 rppd w=8u l=36u

* BUFFER
* L_x, L_o and L_m as in the circuit; the combiner node is held near its DC level
* by a low rppd, because the buffer sees it only through its DC block.
vm_buf vcc vcc_buf 0
xdut vcc_buf 0 x ibuf bq vbx co rfout gt_buffer
xrx x 0 0 rppd w=10u l=1.9u
xlx bq vbx 0 gt_coil l=8p f=126g
vm_co vcc vcc_co 0
xlo vcc_co co 0 gt_coil l=50p f=126g
xlm rfout 0 0 gt_coil l=60p f=126g
xpad rfout bondpad
cpad rfout 0 30f
cac rfout load 10p
rload load 0 50

.control
save vcc vbx ibuf bq co xdut.nb i(vm_buf) i(vm_co)
+ @n.xbias.xmp1.nsg13_lv_pmos[vdss] @n.xbias.xmp2.nsg13_lv_pmos[vdss]
+ @n.xdut.xmn1.nsg13_lv_nmos[vdss] @n.xdut.xmn2.nsg13_lv_nmos[vdss]
+ @n.xdut.xmp1.nsg13_lv_pmos[vdss] @n.xdut.xmp2.nsg13_lv_pmos[vdss]
tran 2n 4u uic

* CURRENTS
meas tran ico avg i(vm_co) from=3.9u to=4u
meas tran imirror avg i(vm_buf) from=3.9u to=4u
let buffer_ma = ico * 1e3
let mirror_ma = imirror * 1e3
echo "buffer_ma = $&buffer_ma"
echo "mirror_ma = $&mirror_ma"

* SATURATION MARGINS
define min2(a, b) (a + b - abs(a - b)) / 2
* V_DS from the terminal nodes, V_DSAT from the device's own vdss
let m_bias1 = abs(v(vcc) - v(ibuf)) - abs(@n.xbias.xmp1.nsg13_lv_pmos[vdss])
let m_bias2 = abs(v(vcc) - v(ibuf)) - abs(@n.xbias.xmp2.nsg13_lv_pmos[vdss])
let m_mn1 = abs(v(ibuf)) - abs(@n.xdut.xmn1.nsg13_lv_nmos[vdss])
let m_mn2 = abs(v(xdut.nb)) - abs(@n.xdut.xmn2.nsg13_lv_nmos[vdss])
let m_mp1 = abs(v(vcc) - v(xdut.nb)) - abs(@n.xdut.xmp1.nsg13_lv_pmos[vdss])
let m_mp2 = abs(v(vcc) - v(vbx)) - abs(@n.xdut.xmp2.nsg13_lv_pmos[vdss])
meas tran bias1 avg m_bias1 from=3.9u to=4u
meas tran bias2 avg m_bias2 from=3.9u to=4u
meas tran mn1 avg m_mn1 from=3.9u to=4u
meas tran mn2 avg m_mn2 from=3.9u to=4u
meas tran mp1 avg m_mp1 from=3.9u to=4u
meas tran mp2 avg m_mp2 from=3.9u to=4u
let margin = min2(min2(min2(bias1, bias2), min2(mn1, mn2)), min2(mp1, mp2))
let mirror_margin_mv = margin * 1e3
let xmp2_margin_mv = mp2 * 1e3
let xmn2_margin_mv = mn2 * 1e3
let ibuf_margin_mv = min2(bias1, bias2) * 1e3
meas tran vbx_end avg vbx from=3.9u to=4u
let vbx_mv = vbx_end * 1e3
echo "mirror_margin_mv = $&mirror_margin_mv"
echo "xmp2_margin_mv = $&xmp2_margin_mv"
echo "xmn2_margin_mv = $&xmn2_margin_mv"
echo "ibuf_margin_mv = $&ibuf_margin_mv"
echo "vbx_mv = $&vbx_mv"
.endc
.end
