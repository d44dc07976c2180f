* gt_tune: band capacitors and VTUNE varactors on the three collectors, with the well hold
.subckt gt_tune VCC VDDD VSS C1 C2 C3 VTUNE VREF HOLD BAND1 BAND0

* BAND DECODE
* band 0 switches both MIMs in, band 1 (reset) one, band 2 none
xdecode_a on_a BAND1 VDDD VSS sg13g2_inv_1
xdecode_b on_b BAND1 BAND0 VDDD VSS sg13g2_nor2_1

* SWITCH DRIVES
* about 1.1 pF of switch gate on each bit; the complement biases the off switches' drains
xdrive_a1 on_a_n on_a VDDD VSS sg13g2_inv_2
xdrive_a2 GA on_a_n VDDD VSS sg13g2_inv_8
xdrive_a3 GAN GA VDDD VSS sg13g2_inv_2
xdrive_b1 on_b_n on_b VDDD VSS sg13g2_inv_2
xdrive_b2 GB on_b_n VDDD VSS sg13g2_inv_8
xdrive_b3 GBN GB VDDD VSS sg13g2_inv_2
cwire_ga GA VSS 20f                                   ; gate wires to the three stages
cwire_gb GB VSS 20f

* WELL HOLD
* during the band count the wells sit on VREF, so the count does not see an unlocked loop filter
xhold_n hold_n HOLD VDDD VSS sg13g2_inv_1
xtune_p VW HOLD VTUNE VDDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xtune_n VW hold_n VTUNE VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xref_p VW hold_n VREF VDDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xref_n VW HOLD VREF VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
* 1.8 pF returns the varactors' RF current; the three stages' currents cancel here in the ring mode
xcw VW VSS cap_cmim w=35u l=35u
cwire_vw VW VSS 30f

* VARACTOR GATE BIAS
* a PMOS diode below VREF, so the gates sit one V_SG under the well's middle and the C-V step follows |V_TP|
xbias_diode VREF VGP VGP VREF sg13_lv_pmos w=1u l=3u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
xbias_load VGP VSS VSS rhigh w=0.5u l=150u            ; about 0.3 uA
xbias_cap VGP VSS cap_cmim w=10u l=10u

* STAGE 1
* 1.35 pF keeps about 0.8 of the collector swing on the varactor gates
xcv1 C1 G1 cap_cmim w=30u l=30u
xrg1 G1 VGP VSS rhigh w=0.5u l=8u                     ; about 22 kohm
* 72 PMOS of 2 um in their own n-well, source, drain and well on VW. The kit's RF model (rfmode=1) puts one
* gate resistance on each instance whatever its finger count, so the group is 72 parallel 2 um devices (m)
xva1 VW G1 VW VW sg13_lv_pmos w=2u l=0.13u ng=1 m=72 rfmode=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
* band MIMs: a switch of 360 um has about 2 ohm on and 270 fF off, so each step is about 65 fF
xca1 C1 DA1 cap_cmim w=10.2u l=10.2u
xsa1 DA1 GA VSS VSS sg13_lv_nmos w=360u l=0.13u ng=45 ad=108p as=122p pd=432u ps=468u
xra1 DA1 GAN VSS rhigh w=0.5u l=8u
cda1 DA1 VSS 4f
xcb1 C1 DB1 cap_cmim w=10.2u l=10.2u
xsb1 DB1 GB VSS VSS sg13_lv_nmos w=360u l=0.13u ng=45 ad=108p as=122p pd=432u ps=468u
xrb1 DB1 GBN VSS rhigh w=0.5u l=8u
cdb1 DB1 VSS 4f
cg1 G1 VSS 5f

* STAGE 2
xcv2 C2 G2 cap_cmim w=30u l=30u
xrg2 G2 VGP VSS rhigh w=0.5u l=8u
xva2 VW G2 VW VW sg13_lv_pmos w=2u l=0.13u ng=1 m=72 rfmode=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xca2 C2 DA2 cap_cmim w=10.2u l=10.2u
xsa2 DA2 GA VSS VSS sg13_lv_nmos w=360u l=0.13u ng=45 ad=108p as=122p pd=432u ps=468u
xra2 DA2 GAN VSS rhigh w=0.5u l=8u
cda2 DA2 VSS 4f
xcb2 C2 DB2 cap_cmim w=10.2u l=10.2u
xsb2 DB2 GB VSS VSS sg13_lv_nmos w=360u l=0.13u ng=45 ad=108p as=122p pd=432u ps=468u
xrb2 DB2 GBN VSS rhigh w=0.5u l=8u
cdb2 DB2 VSS 4f
cg2 G2 VSS 5f

* STAGE 3
xcv3 C3 G3 cap_cmim w=30u l=30u
xrg3 G3 VGP VSS rhigh w=0.5u l=8u
xva3 VW G3 VW VW sg13_lv_pmos w=2u l=0.13u ng=1 m=72 rfmode=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xca3 C3 DA3 cap_cmim w=10.2u l=10.2u
xsa3 DA3 GA VSS VSS sg13_lv_nmos w=360u l=0.13u ng=45 ad=108p as=122p pd=432u ps=468u
xra3 DA3 GAN VSS rhigh w=0.5u l=8u
cda3 DA3 VSS 4f
xcb3 C3 DB3 cap_cmim w=10.2u l=10.2u
xsb3 DB3 GB VSS VSS sg13_lv_nmos w=360u l=0.13u ng=45 ad=108p as=122p pd=432u ps=468u
xrb3 DB3 GBN VSS rhigh w=0.5u l=8u
cdb3 DB3 VSS 4f
cg3 G3 VSS 5f
.ends gt_tune

