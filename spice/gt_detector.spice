* gt_detector: per-collector emitter-follower peak detector against a denser replica
.subckt gt_detector VCC VSS C1 C2 C3 VD VR IDET DET REP

* SINK REFERENCE
* 20 fingers at 2.5 uA each; L = 1 um keeps the sinks saturated at 0.15 V when cold
xref IDET IDET VSS VSS sg13_lv_nmos w=20u l=1u ng=20 as=3.2p ad=3.2p ps=26.6u pd=26.6u

* DETECTOR FOLLOWERS
* C_s of 300 fF is about 50 x the follower input, so the base sees 98 % of the collector swing
* and the divider moves by less than 0.5 % over the MIM and junction corners. The tank sees C_s in
* series with the input, about 6 fF. Hold MIMs are 0.1 pF, so 15 uA slews a falling hold at 150 mV/ns.
* The base resistors are 5.15 kohm, about 1.6 ns with C_s, because the base-emitter junction rectifies
* part of the swing and the mean base level follows the amplitude through this time constant.
xcs1 C1 b1 cap_cmim w=14.1u l=14.1u
xrb1 b1 VD VSS rppd w=0.5u l=9.7u
xq1 VCC b1 e1 VSS npn13G2 Nx=1
xch1 e1 VSS cap_cmim w=8.1u l=8.1u
xsd1 e1 IDET VSS VSS sg13_lv_nmos w=6u l=1u ng=6 as=1.2p ad=1.2p ps=8.2u pd=8.2u
xro1 e1 DET VSS rppd w=0.5u l=19.3u

xcs2 C2 b2 cap_cmim w=14.1u l=14.1u
xrb2 b2 VD VSS rppd w=0.5u l=9.7u
xq2 VCC b2 e2 VSS npn13G2 Nx=1
xch2 e2 VSS cap_cmim w=8.1u l=8.1u
xsd2 e2 IDET VSS VSS sg13_lv_nmos w=6u l=1u ng=6 as=1.2p ad=1.2p ps=8.2u pd=8.2u
xro2 e2 DET VSS rppd w=0.5u l=19.3u

xcs3 C3 b3 cap_cmim w=14.1u l=14.1u
xrb3 b3 VD VSS rppd w=0.5u l=9.7u
xq3 VCC b3 e3 VSS npn13G2 Nx=1
xch3 e3 VSS cap_cmim w=8.1u l=8.1u
xsd3 e3 IDET VSS VSS sg13_lv_nmos w=6u l=1u ng=6 as=1.2p ad=1.2p ps=8.2u pd=8.2u
xro3 e3 DET VSS rppd w=0.5u l=19.3u

* REPLICA BASE SHIFT
* The replica bases sit a few percent of V_T below VR to make up for the C_s divider loss, the hold
* ripple and the collectors' harmonics, which flatten each positive peak by about 3 % of the swing.
* The drop is an IDET copy in an rppd, so it scales with V_T over the resistor corners.
xrsh VR vrs VSS rppd w=0.5u l=6.1u
xssh vrs IDET VSS VSS sg13_lv_nmos w=4u l=1u ng=4 as=0.87p ad=0.87p ps=5.8u pd=5.8u

* REPLICA FOLLOWERS
* 80 uA against 15 uA in equal devices. N = 5.3 leaves the peak shortfall flat over temperature,
* and the constant rest is taken up by the base shift.
xqr1 VCC vrs r1 VSS npn13G2 Nx=1
xchr1 r1 VSS cap_cmim w=8.1u l=8.1u
xsr1 r1 IDET VSS VSS sg13_lv_nmos w=32u l=1u ng=32 as=4.9p ad=4.9p ps=42.2u pd=42.2u
xrr1 r1 REP VSS rppd w=0.5u l=19.3u

xqr2 VCC vrs r2 VSS npn13G2 Nx=1
xchr2 r2 VSS cap_cmim w=8.1u l=8.1u
xsr2 r2 IDET VSS VSS sg13_lv_nmos w=32u l=1u ng=32 as=4.9p ad=4.9p ps=42.2u pd=42.2u
xrr2 r2 REP VSS rppd w=0.5u l=19.3u

xqr3 VCC vrs r3 VSS npn13G2 Nx=1
xchr3 r3 VSS cap_cmim w=8.1u l=8.1u
xsr3 r3 IDET VSS VSS sg13_lv_nmos w=32u l=1u ng=32 as=4.9p ad=4.9p ps=42.2u pd=42.2u
xrr3 r3 REP VSS rppd w=0.5u l=19.3u

* WIRE LOADS
cw_det DET VSS 5f
cw_rep REP VSS 5f
cw_b1 b1 VSS 0.5f
cw_b2 b2 VSS 0.5f
cw_b3 b3 VSS 0.5f

.ends gt_detector
