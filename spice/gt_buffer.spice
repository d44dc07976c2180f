* gt_buffer: npn13G2 common-emitter stage at 126 GHz into the pad
.subckt gt_buffer VCC VSS X IBUF BQ VBX CO RFO

* INPUT
* DC block from the combiner, several times the base capacitance
xcin X BQ cap_cmim w=11u l=11u

* GAIN STAGE
* five Nx=1 units at 1.4 mA, the current density of the reference unit
xqa CO BQ VSS VSS npn13G2 Nx=1
xqb CO BQ VSS VSS npn13G2 Nx=1
xqc CO BQ VSS VSS npn13G2 Nx=1
xqd CO BQ VSS VSS npn13G2 Nx=1
xqe CO BQ VSS VSS npn13G2 Nx=1

* OUTPUT MATCH
* series MIM into the shunt coil at the pad, a high-pass that also blocks DC
xcm CO RFO cap_cmim w=5.2u l=5.2u

* BIAS
* IBUF is copied 1:1 and scaled by 13.3 in the PMOS pair. The gain units sit at VCC and the
* reference unit at one V_BE, which adds about 5 %, so the units run at 1.4 mA at tt.
* xmp2 is left with VCC less one V_BE (0.18 V at ss_cold), so it is wide enough to run in weak
* inversion, where its V_DSAT is near 0.1 V.
xmn1 IBUF IBUF VSS VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmn2 NB IBUF VSS VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmp1 NB NB VCC VCC sg13_lv_pmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.4u pd=186.8u
xmp2 VBX NB VCC VCC sg13_lv_pmos w=2400u l=0.5u ng=240 as=459p ad=456p ps=2512u pd=2491u
* reference unit, diode connected, sets VBX for the gain units through L_x
xqr VBX VBX VSS VSS npn13G2 Nx=1
* VBX decoupling, so L_x ends at an AC ground
xcbx VBX VSS cap_cmim w=30u l=30u

* WIRE LOAD ESTIMATES
cw_bq BQ VSS 4f
cw_co CO VSS 6f
cw_rfo RFO VSS 6f
.ends gt_buffer
