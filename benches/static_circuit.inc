* whole analog circuit at a static code, the logic's drives stood in by kit inverters
* included by the .ac decks and the sweep; each deck drives en and closes or breaks a1 to a3 (the base side of each L_b)

.include supplies.inc

* CODE
* each bit from the bench through a kit inverter, as the logic drives the DAC
vbit4 bit4 0 {vddd*floor(code/16)}
vbit3 bit3 0 {vddd*(floor(code/8)-2*floor(code/16))}
vbit2 bit2 0 {vddd*(floor(code/4)-2*floor(code/8))}
vbit1 bit1 0 {vddd*(floor(code/2)-2*floor(code/4))}
vbit0 bit0 0 {vddd*(code-2*floor(code/2))}
xinv4 dn4 bit4 vddd 0 sg13g2_inv_4
xinv3 dn3 bit3 vddd 0 sg13g2_inv_4
xinv2 dn2 bit2 vddd 0 sg13g2_inv_4
xinv1 dn1 bit1 vddd 0 sg13g2_inv_4
xinv0 dn0 bit0 vddd 0 sg13g2_inv_4
xstagger vddd 0 en enb1 enb2 enb3 gt_enable

* BLOCKS
xbias vcc 0 vref en idac ibuf idet vd vr vbb ready gt_bias
cready ready 0 3f                                  ; gt_por's NAND input
xdac vcc 0 idac dn4 dn3 dn2 dn1 dn0 vtg gt_dac
xcore vcc 0 vl vbb enb1 enb2 enb3 vtg c1 c2 c3 p1 p2 p3 b1 b2 b3 x t gt_core
xdet vcc 0 c1 c2 c3 vd vr idet det rep gt_detector
xbuf vcc 0 x ibuf bq vbx co rfout gt_buffer
* comparator held in reset, its clock high, as a load on the detector
xcmp vddd 0 det rep vddd cmp gt_comparator
ccmp cmp 0 5f

* DECOUPLING
xdecap_core vcc vddd 0 gt_supply
xdecap_buf vcc vddd 0 gt_supply

* COILS AND PAD
xcoils vcc 0 vl c1 c2 c3 p1 p2 p3 a1 a2 a3 x t bq vbx co rfout gt_coils
xpad rfout bondpad
cpad rfout 0 30f
cac rfout load 10p
rload load 0 50
