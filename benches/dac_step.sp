* gt_dac code steps into the three core tails
.include sg13g2_stdcell.spice
.param tstep=20n
.param tedge=50p

* SUPPLIES
vvcc vcc 0 {vdd}
vvddd vddd 0 {vddd}

* REFERENCE CURRENT
* Norton stand-in for the gt_bias IDAC output
iref idac 0 50u
rref idac 0 10meg
cref idac 0 50f

* CODE DRIVERS
* codes 16, 8, 16, 24, 1, 0, 31, one tstep each
vb4 a4 0 pwl(0 {vddd} {1*tstep} {vddd} {1*tstep+tedge} 0 {2*tstep} 0 {2*tstep+tedge} {vddd} {4*tstep} {vddd} {4*tstep+tedge} 0 {6*tstep} 0 {6*tstep+tedge} {vddd})
vb3 a3 0 pwl(0 0 {1*tstep} 0 {1*tstep+tedge} {vddd} {2*tstep} {vddd} {2*tstep+tedge} 0 {3*tstep} 0 {3*tstep+tedge} {vddd} {4*tstep} {vddd} {4*tstep+tedge} 0 {6*tstep} 0 {6*tstep+tedge} {vddd})
vb2 a2 0 pwl(0 0 {6*tstep} 0 {6*tstep+tedge} {vddd})
vb1 a1 0 pwl(0 0 {6*tstep} 0 {6*tstep+tedge} {vddd})
vb0 a0 0 pwl(0 0 {4*tstep} 0 {4*tstep+tedge} {vddd} {5*tstep} {vddd} {5*tstep+tedge} 0 {6*tstep} 0 {6*tstep+tedge} {vddd})
rb4 a4 d4 50
rb3 a3 d3 50
rb2 a2 d2 50
rb1 a1 d1 50
rb0 a0 d0 50
xinv4 dn4 d4 vddd 0 sg13g2_inv_1
xinv3 dn3 d3 vddd 0 sg13g2_inv_1
xinv2 dn2 d2 vddd 0 sg13g2_inv_1
xinv1 dn1 d1 vddd 0 sg13g2_inv_1
xinv0 dn0 d0 vddd 0 sg13g2_inv_1
cw4 dn4 0 10f
cw3 dn3 0 10f
cw2 dn2 0 10f
cw1 dn1 0 10f
cw0 dn0 0 10f

* DAC
xdut vcc 0 idac dn4 dn3 dn2 dn1 dn0 vtg gt_dac
cwire vtg 0 200f

* CORE TAILS
* stand-ins for the three gt_core tails, drains held near 0.2 V
vdrain drain 0 0.2
rt1 drain t1 1
rt2 drain t2 1
rt3 drain t3 1
xtail1 t1 vtg 0 0 sg13_lv_nmos w=1400u l=0.5u ng=140 as=203p ad=203p ps=1.48m pd=1.48m
xtail2 t2 vtg 0 0 sg13_lv_nmos w=1400u l=0.5u ng=140 as=203p ad=203p ps=1.48m pd=1.48m
xtail3 t3 vtg 0 0 sg13_lv_nmos w=1400u l=0.5u ng=140 as=203p ad=203p ps=1.48m pd=1.48m

.control
set num_threads=1
save vtg vcc i(vdrain) i(vvcc) xdut.s4 @n.xdut.xmaster.nsg13_lv_nmos[ids]
tran 5p 140n
let itail = -i(vdrain)
let imaster = @n.xdut.xmaster.nsg13_lv_nmos[ids]

* SETTLED LEVELS
meas tran i16 find itail at=19.5n
meas tran i8 find itail at=39.5n
meas tran i16b find itail at=59.5n
meas tran i24 find itail at=79.5n
meas tran i1 find itail at=99.5n
meas tran i0 find itail at=119.5n

* LEVELS AT THE STROBE
meas tran s8 find itail at=22.5n
meas tran s24 find itail at=62.5n
meas tran s0 find itail at=102.5n

* SETTLING OF 16 TO 8
meas tran e1 find itail at=21n
meas tran e2 find itail at=22n

meas tran m0 find imaster at=119.5n
meas tran m16 find imaster at=19.5n
meas tran m31 find imaster at=139.5n
meas tran icc16 find i(vvcc) at=19.5n
meas tran vs4 find v(xdut.s4) at=139.5n
meas tran vcc31 find v(vcc) at=139.5n

let residual_lsb_16_8 = abs(s8 - i8) / (abs(i16 - i8) / 8)
let residual_lsb_16_24 = abs(s24 - i24) / (abs(i24 - i16b) / 8)
let residual_lsb_1_0 = abs(s0 - i0) / abs(i1 - i0)
let tau_ns = 1 / ln(abs(e1 - i8) / abs(e2 - i8))
let imaster_ma_0 = m0 * 1e3
let imaster_ma_16 = m16 * 1e3
let imaster_ma_31 = m31 * 1e3
let idd_ma_16 = -icc16 * 1e3
let vsd_src_mv_31 = (vcc31 - vs4) * 1e3
print residual_lsb_16_8 residual_lsb_16_24 residual_lsb_1_0 tau_ns
print imaster_ma_0 imaster_ma_16 imaster_ma_31 idd_ma_16 vsd_src_mv_31
.endc
.end
