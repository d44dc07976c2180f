* gt_tap: AC-coupled npn13G2 followers on the three ring collectors, one feeding the prescaler
.subckt gt_tap VCC VSS C1 C2 C3 TAP

* REFERENCE
* 25 uA into the unit diode, mirrored 6 x into each follower
xref_r VCC nref VSS rppd w=1u l=105u
xref nref nref VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
cref nref VSS 0.1p

* FOLLOWERS
* C_s of 15 fF against about 5 fF at the base, so the base sees 0.7 of the collector swing and the
* collector sees about 4 fF. The base sits at VCC through 19 kohm, which adds little conductance there.
* 150 uA is all the budget allows, and the emitter then slews at about 13 mV/ps into its load.
xcs1 C1 b1 cap_cmim w=3.2u l=3.2u
xrb1 VCC b1 VSS rppd w=0.5u l=38u
xq1 VCC b1 TAP VSS npn13G2 Nx=1
xsink1 TAP nref VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.1p ad=0.8p ps=8.2u pd=6.4u

xcs2 C2 b2 cap_cmim w=3.2u l=3.2u
xrb2 VCC b2 VSS rppd w=0.5u l=38u
xq2 VCC b2 e2 VSS npn13G2 Nx=1
xsink2 e2 nref VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.1p ad=0.8p ps=8.2u pd=6.4u

xcs3 C3 b3 cap_cmim w=3.2u l=3.2u
xrb3 VCC b3 VSS rppd w=0.5u l=38u
xq3 VCC b3 e3 VSS npn13G2 Nx=1
xsink3 e3 nref VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.1p ad=0.8p ps=8.2u pd=6.4u

* DUMMY LOADS
* the prescaler input reads 8.2 fF and 0.20 mS at 42 GHz, which is 8.3 fF in series with 42 ohm
xdc2 e2 d2 cap_cmim w=2.35u l=2.35u
xdr2 d2 VSS VSS rppd w=4u l=0.5u
xdc3 e3 d3 cap_cmim w=2.35u l=2.35u
xdr3 d3 VSS VSS rppd w=4u l=0.5u

* WIRE LOADS
* the collector stubs are short; TAP runs to the prescaler, and e2, e3 carry the same wire
cwire_b1 b1 VSS 0.5f
cwire_b2 b2 VSS 0.5f
cwire_b3 b3 VSS 0.5f
cwire_tap TAP VSS 3f
cwire_e2 e2 VSS 5f
cwire_e3 e3 VSS 5f

.ends gt_tap
