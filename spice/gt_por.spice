* gt_por: power-on reset of the calibration logic
.subckt gt_por VDDD VSS READY POR_N

* LEVEL DETECTOR
* The NMOS takes the detector output low once VDDD exceeds one PMOS and one NMOS gate voltage at
* about 0.5 uA, 0.61 V at ff_hot to 0.92 V at ss_cold. The pull-up is a resistor because a long
* PMOS lost to the NMOS's leakage at ff_hot and never showed the supply as low.
xsense_diode sense sense VDDD VDDD sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; long, keeps short-channel spread out of the trip
xsense_load sense VSS VSS rhigh w=0.5u l=33.8u b=9                                                      ; 1 Mohm
xdetect detect sense VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u          ; width sets the trip, highest corner under 1.0 V
xdetect_pull VDDD detect VSS rhigh w=0.5u l=33.8u b=9                                                   ; 1 Mohm, the static current once tripped
csense_wire sense VSS 2f
cdetect_wire detect VSS 2f

* DELAY
* The delay runs only while VDDD is above the trip and READY, from gt_bias at VCC, shows the bias up. A fall
* of READY, or of VDDD while it can still turn the NMOS on, empties the capacitor.
xsupply_up supply_up detect VDDD VSS sg13g2_inv_1
xhold hold supply_up READY VDDD VSS sg13g2_nand2_1
xcharge charge hold VDDD VSS sg13g2_inv_1
xdelay_r charge delay VSS rhigh w=0.5u l=33.8u b=9                                                      ; 1 Mohm
xdelay_c delay VSS cap_cmim w=6u l=6u                                                                   ; 65 to 180 ns after a fast ramp
xdischarge delay hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u      ; restarts the delay
cready_wire READY VSS 2f

* SCHMITT TRIGGER
xschmitt_p1 upper delay VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xschmitt_p2 held delay upper VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xschmitt_p3 upper held VSS VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u       ; feedback, sets the hysteresis
xschmitt_n1 lower delay VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xschmitt_n2 held delay lower VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xschmitt_n3 lower held VDDD VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u      ; feedback
cheld_wire held VSS 1f

* OUTPUT
xdrive POR_N held VDDD VSS sg13g2_inv_2
cpor_wire POR_N VSS 10f                                                                                 ; route to gt_cal_io

.ends gt_por
