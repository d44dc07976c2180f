goringtripler model block run: detector DET - REP against collector amplitude
.include @HEADER@
.include @NETLIST@
.param amp=0.4
.param f0=@F0@
.param trise=1n

* SUPPLIES
vvcc_src vcc_pin 0 {vdd}
rvcc vcc_pin vcc 0.1
vvddd vddd 0 {vddd}

* BIAS
* gt_bias makes VR, VD and IDET; IDAC and IBUF see their own loads' reference devices
vref_src vref_pin 0 0.6
rvref vref_pin vref 1k
xbias vcc 0 vref vcc idac ibuf idet vd vr vbb ready gt_bias
cready ready 0 3f                                  ; gt_por's NAND input
xdac_ref idac idac vcc vcc sg13_lv_pmos w=12u l=0.5u ng=8 as=2.2p ad=2.2p ps=18u pd=18u
xbuf_ref ibuf ibuf 0 0 sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
cvbb vbb 0 0.2p

* COLLECTOR SINES
* three sines at VCC, 120 degrees apart, each through 50 ohm with the collector's own pin load
bs1 s1 0 v = vdd + amp*min(time/trise,1)*sin(6.283185307*f0*time)
bs2 s2 0 v = vdd + amp*min(time/trise,1)*sin(6.283185307*f0*time-2.094395102)
bs3 s3 0 v = vdd + amp*min(time/trise,1)*sin(6.283185307*f0*time-4.188790205)
rs1 s1 c1 50
rs2 s2 c2 50
rs3 s3 c3 50
cc1 c1 0 40f
cc2 c2 0 40f
cc3 c3 0 40f

* DETECTOR AND ITS LOAD
xdet vcc 0 c1 c2 c3 vd vr idet det rep gt_detector
* comparator held in reset, its clock high, as in the circuit between strobes
xcmp vddd 0 det rep vddd cmp gt_comparator
ccmp cmp 0 5f

.option method=gear
.tran 2p 6n 0 2p

.control
set num_threads=1
@RUNS@
.endc
.end
