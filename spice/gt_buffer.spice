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
* IBUF is multiplied by 14 in MOS mirrors, so the reference unit runs at the gain units' density
xmn1 IBUF IBUF VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ad=0.7p as=1.2p pd=5u ps=8u
xmn2 NB IBUF VSS VSS sg13_lv_nmos w=56u l=1u ng=28 ad=8p as=9p pd=60u ps=64u
xmp1 NB NB VCC VCC sg13_lv_pmos w=40u l=0.5u ng=8 ad=6p as=7p pd=44u ps=48u
xmp2 VBX NB VCC VCC sg13_lv_pmos w=40u l=0.5u ng=8 ad=6p as=7p pd=44u ps=48u
* reference unit, diode connected, sets VBX for the gain units through L_x
xqr VBX VBX VSS VSS npn13G2 Nx=1
* VBX decoupling, so L_x ends at an AC ground
xcbx VBX VSS cap_cmim w=30u l=30u

* WIRE LOAD ESTIMATES
cw_bq BQ VSS 4f
cw_co CO VSS 6f
cw_rfo RFO VSS 6f
.ends gt_buffer
