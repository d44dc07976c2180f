* two tails of two fingers each, one finger turned round, as Magic writes them
.subckt gt_core T VTG VSS C1 X
X0 T VTG VSS VSS sg13_lv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.5u pre_layout=0
X1 VSS VTG T VSS sg13_lv_nmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=0.5u pre_layout=0
X2 T VTG VSS VSS sg13_lv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.5u pre_layout=0
X3 T VTG VSS VSS sg13_lv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.5u pre_layout=0
X4 C1 VTG X VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X5 C1 VSS cap_cmim l=17.6u w=17.6u
Cw0 T VSS 2.5e-13
Cw1 C1 X 8.7f
.ends gt_core
