* gt_por: power-on reset of the calibration logic
.subckt gt_por VDDD VSS POR_N

* LEVEL DETECTOR
xsense_diode sense sense VDDD VDDD sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsense_load sense VSS VSS rhigh w=0.5u l=33.8u b=9
xdetect detect sense VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdetect_pull VDDD detect VSS rhigh w=0.5u l=33.8u b=9
csense_wire sense VSS 2f
cdetect_wire detect VSS 2f

* DELAY
xready ready detect VDDD VSS sg13g2_inv_1
xdelay_r ready delay VSS rhigh w=0.5u l=33.8u b=9
xdelay_c delay VSS cap_cmim w=12u l=12u
xdischarge delay detect VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SCHMITT TRIGGER
xschmitt_p1 upper delay VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xschmitt_p2 held delay upper VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xschmitt_p3 upper held VSS VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xschmitt_n1 lower delay VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xschmitt_n2 held delay lower VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xschmitt_n3 lower held VDDD VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
cheld_wire held VSS 1f

* OUTPUT
xdrive POR_N held VDDD VSS sg13g2_inv_2
cpor_wire POR_N VSS 10f

.ends gt_por
