* gt_core with a capacitor line cut short
.subckt gt_core C1 C2 C3 P1 P2 P3 B1 B2 B3 VSS X
Cw0 C1 VSS 10f
Cw1 C2 VSS
.ends gt_core
