* gt_core: three-stage npn13G2 ring with emitter-node triple-push combiner
.subckt gt_core VCC VSS VL VBB ENB1 ENB2 ENB3 VTG C1 C2 C3 P1 P2 P3 B1 B2 B3 X T

* COMMON COIL FEED
* the three L_d currents cancel here in the ring mode, so about 0.8 ohm damps only the in-phase mode
xrcm VCC VL VSS rsil w=20u l=1u

* STAGE 1
* six Nx=1 units, 1.0 mA each at code 16 and 1.47 mA at code 31; fT 332 GHz at 1.5 mA, peak 352 GHz at 2.7 mA
xq1a C1 B1 X VSS npn13G2 Nx=1
xq1b C1 B1 X VSS npn13G2 Nx=1
xq1c C1 B1 X VSS npn13G2 Nx=1
xq1d C1 B1 X VSS npn13G2 Nx=1
xq1e C1 B1 X VSS npn13G2 Nx=1
xq1f C1 B1 X VSS npn13G2 Nx=1
* tank MIM, about 0.85 of the collector capacitance so f0 follows the MIM corner, not the junctions
xcp1 C1 VSS cap_cmim w=17.6u l=17.6u
* coupling MIM to the base coil port, with L_b it sets base drive near the collector swing
xcc1 C1 P1 cap_cmim w=7.3u l=7.3u
* R_b of about 230 ohm damps the in-phase base resonance near 75 GHz; R_b C_b stays near 30 ps for the enable kick
xrb1 S1 B1 VSS rppd w=1u l=0.6u
* enable switch from VBB, 20 mV drop at the base current
xsp1 S1 ENB1 VBB VCC sg13_lv_pmos w=10u l=0.13u ng=2 ad=2.4p as=3.6p pd=14u ps=21u
xsn1 S1 ENB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* tail, 2 x the DAC master; 4.3 uA/um is IC 3 at L = 0.5 um, V_DSAT 148 mV, gm/ID 13.6
xmt1 T VTG VSS VSS sg13_lv_nmos w=1400u l=0.5u ng=70 ad=200p as=220p pd=1430u ps=1460u

* STAGE 2
xq2a C2 B2 X VSS npn13G2 Nx=1
xq2b C2 B2 X VSS npn13G2 Nx=1
xq2c C2 B2 X VSS npn13G2 Nx=1
xq2d C2 B2 X VSS npn13G2 Nx=1
xq2e C2 B2 X VSS npn13G2 Nx=1
xq2f C2 B2 X VSS npn13G2 Nx=1
xcp2 C2 VSS cap_cmim w=17.6u l=17.6u
xcc2 C2 P2 cap_cmim w=7.3u l=7.3u
xrb2 S2 B2 VSS rppd w=1u l=0.6u
xsp2 S2 ENB2 VBB VCC sg13_lv_pmos w=10u l=0.13u ng=2 ad=2.4p as=3.6p pd=14u ps=21u
xsn2 S2 ENB2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmt2 T VTG VSS VSS sg13_lv_nmos w=1400u l=0.5u ng=70 ad=200p as=220p pd=1430u ps=1460u

* STAGE 3
xq3a C3 B3 X VSS npn13G2 Nx=1
xq3b C3 B3 X VSS npn13G2 Nx=1
xq3c C3 B3 X VSS npn13G2 Nx=1
xq3d C3 B3 X VSS npn13G2 Nx=1
xq3e C3 B3 X VSS npn13G2 Nx=1
xq3f C3 B3 X VSS npn13G2 Nx=1
xcp3 C3 VSS cap_cmim w=17.6u l=17.6u
xcc3 C3 P3 cap_cmim w=7.3u l=7.3u
xrb3 S3 B3 VSS rppd w=1u l=0.6u
xsp3 S3 ENB3 VBB VCC sg13_lv_pmos w=10u l=0.13u ng=2 ad=2.4p as=3.6p pd=14u ps=21u
xsn3 S3 ENB3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmt3 T VTG VSS VSS sg13_lv_nmos w=1400u l=0.5u ng=70 ad=200p as=220p pd=1430u ps=1460u
.ends gt_core
