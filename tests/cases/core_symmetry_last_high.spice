* gt_core capacitances for the symmetry tests
.subckt gt_core VCC VSS VL VBB ENB1 ENB2 ENB3 VTG C1 C2 C3 P1 P2 P3 B1 B2 B3 X T
Cw0 C1 VSS 10f
Cw1 C1 X 5f
Cw2 B1 VSS 7f
Cw3 B1 X 5f
Cw4 P1 VSS 5f
Cw5 P1 C1 5f
Cw6 C2 VSS 10f
Cw7 C2 X 5f
Cw8 B2 VSS 7f
Cw9 B2 X 5f
Cw10 P2 VSS 5f
Cw11 P2 C2 5f
Cw12 C3 VSS 10.4f
Cw13 C3 X 5f
Cw14 B3 VSS 7f
Cw15 B3 X 5f
Cw16 P3 VSS 5f
Cw17 P3 C3 5f
Cw18 X VSS 4f
.ends gt_core
