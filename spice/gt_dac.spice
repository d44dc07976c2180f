* gt_dac: 5-bit steered PMOS tail-current DAC into the diode-connected tail master
.subckt gt_dac VCC VSS IDAC DN4 DN3 DN2 DN1 DN0 VTG

* REFERENCE DIODE
* 8 fingers against 15 in a unit, so a unit carries 15/8 x 50 uA = 93.75 uA
xref IDAC IDAC VCC VCC sg13_lv_pmos w=12u l=0.5u ng=8 as=2.2p ad=2.2p ps=18u pd=18u

* FIXED 16 UNITS
* the series device copies the on-state drop of a switched branch, so every branch sees the same VSD
xfix sfix IDAC VCC VCC sg13_lv_pmos w=360u l=0.5u ng=240 as=52.6p ad=52.6p ps=433u pd=433u
xfixsw VTG VSS sfix VCC sg13_lv_pmos w=96u l=0.3u ng=16 as=15.7p ad=15.7p ps=113u pd=113u

* SWITCHED BRANCHES
* Each branch steers its current to VTG (go low) or to VSS (gd low), so the source never leaves
* saturation and the IDAC line sees no kick. The gate drivers fall fast and rise slowly, so both
* switches overlap at every edge and the source node cannot fly up to VCC.
* L = 0.3 um on the switches keeps the source node within 10 mV between the two states.

* bit 0, 1 unit
xsrc0 s0 IDAC VCC VCC sg13_lv_pmos w=22.5u l=0.5u ng=15 as=3.7p ad=3.7p ps=30.4u pd=30.4u
xon0 VTG go0 s0 VCC sg13_lv_pmos w=6u l=0.3u ng=1 as=2.6p ad=2.6p ps=18.9u pd=18.9u
xdump0 VSS gd0 s0 VCC sg13_lv_pmos w=6u l=0.3u ng=1 as=2.6p ad=2.6p ps=18.9u pd=18.9u
xinvp0 db0 DN0 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.9u pd=3.9u
xinvn0 db0 DN0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.22p ad=0.22p ps=2.4u pd=2.4u
xgdp0 gd0 DN0 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.9u pd=3.9u
xgdn0 gd0 DN0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.9u pd=3.9u
xgop0 go0 db0 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.9u pd=3.9u
xgon0 go0 db0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.9u pd=3.9u

* bit 1, 2 units
xsrc1 s1 IDAC VCC VCC sg13_lv_pmos w=45u l=0.5u ng=30 as=7p ad=7p ps=57.3u pd=57.3u
xon1 VTG go1 s1 VCC sg13_lv_pmos w=12u l=0.3u ng=2 as=3.5p ad=3.5p ps=25.2u pd=25.2u
xdump1 VSS gd1 s1 VCC sg13_lv_pmos w=12u l=0.3u ng=2 as=3.5p ad=3.5p ps=25.2u pd=25.2u
xinvp1 db1 DN1 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.9u pd=3.9u
xinvn1 db1 DN1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.22p ad=0.22p ps=2.4u pd=2.4u
xgdp1 gd1 DN1 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.9u pd=3.9u
xgdn1 gd1 DN1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.9u pd=3.9u
xgop1 go1 db1 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.9u pd=3.9u
xgon1 go1 db1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.9u pd=3.9u

* bit 2, 4 units
xsrc2 s2 IDAC VCC VCC sg13_lv_pmos w=90u l=0.5u ng=60 as=13.5p ad=13.5p ps=111u pd=111u
xon2 VTG go2 s2 VCC sg13_lv_pmos w=24u l=0.3u ng=4 as=5.2p ad=5.2p ps=37.7u pd=37.7u
xdump2 VSS gd2 s2 VCC sg13_lv_pmos w=24u l=0.3u ng=4 as=5.2p ad=5.2p ps=37.7u pd=37.7u
xinvp2 db2 DN2 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.9u pd=3.9u
xinvn2 db2 DN2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.22p ad=0.22p ps=2.4u pd=2.4u
xgdp2 gd2 DN2 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.9u pd=3.9u
xgdn2 gd2 DN2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.58p ps=5.2u pd=5.2u
xgop2 go2 db2 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.9u pd=3.9u
xgon2 go2 db2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.58p ps=5.2u pd=5.2u

* bit 3, 8 units
xsrc3 s3 IDAC VCC VCC sg13_lv_pmos w=180u l=0.5u ng=120 as=26.5p ad=26.5p ps=218u pd=218u
xon3 VTG go3 s3 VCC sg13_lv_pmos w=48u l=0.3u ng=8 as=8.7p ad=8.7p ps=62.9u pd=62.9u
xdump3 VSS gd3 s3 VCC sg13_lv_pmos w=48u l=0.3u ng=8 as=8.7p ad=8.7p ps=62.9u pd=62.9u
xinvp3 db3 DN3 VCC VCC sg13_lv_pmos w=2u l=0.13u ng=2 as=0.58p ad=0.58p ps=5.2u pd=5.2u
xinvn3 db3 DN3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 as=0.29p ad=0.29p ps=3.2u pd=3.2u
xgdp3 gd3 DN3 VCC VCC sg13_lv_pmos w=2u l=0.13u ng=2 as=0.58p ad=0.58p ps=5.2u pd=5.2u
xgdn3 gd3 DN3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 as=0.87p ad=0.87p ps=7.7u pd=7.7u
xgop3 go3 db3 VCC VCC sg13_lv_pmos w=2u l=0.13u ng=2 as=0.58p ad=0.58p ps=5.2u pd=5.2u
xgon3 go3 db3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 as=0.87p ad=0.87p ps=7.7u pd=7.7u

* bit 4, 16 units
xsrc4 s4 IDAC VCC VCC sg13_lv_pmos w=360u l=0.5u ng=240 as=52.6p ad=52.6p ps=433u pd=433u
xon4 VTG go4 s4 VCC sg13_lv_pmos w=96u l=0.3u ng=16 as=15.7p ad=15.7p ps=113u pd=113u
xdump4 VSS gd4 s4 VCC sg13_lv_pmos w=96u l=0.3u ng=16 as=15.7p ad=15.7p ps=113u pd=113u
xinvp4 db4 DN4 VCC VCC sg13_lv_pmos w=4u l=0.13u ng=4 as=0.87p ad=0.87p ps=7.7u pd=7.7u
xinvn4 db4 DN4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=4 as=0.44p ad=0.44p ps=4.7u pd=4.7u
xgdp4 gd4 DN4 VCC VCC sg13_lv_pmos w=4u l=0.13u ng=4 as=0.87p ad=0.87p ps=7.7u pd=7.7u
xgdn4 gd4 DN4 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8 as=1.45p ad=1.45p ps=12.9u pd=12.9u
xgop4 go4 db4 VCC VCC sg13_lv_pmos w=4u l=0.13u ng=4 as=0.87p ad=0.87p ps=7.7u pd=7.7u
xgon4 go4 db4 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8 as=1.45p ad=1.45p ps=12.9u pd=12.9u

* TAIL MASTER
* half of one core tail, so each tail carries twice the master current at equal VDS
xmaster VTG VTG VSS VSS sg13_lv_nmos w=700u l=0.5u ng=70 as=104p ad=104p ps=741u pd=741u

* WIRE LOADS
cw_idac IDAC VSS 20f
cw_vtg VTG VSS 50f
cw_s4 s4 VSS 10f
cw_s3 s3 VSS 5f

.ends gt_dac
