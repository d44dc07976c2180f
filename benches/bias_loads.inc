* NEXT STAGES OF GT_BIAS
* a stand-in for each output's load, on its own supply vload
.subckt bias_loads vload idac ibuf idet vd vr vbb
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
.ends bias_loads
