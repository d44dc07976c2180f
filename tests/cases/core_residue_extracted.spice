* two devices a stage, stage 2 listed before stage 1, with Magic's wire capacitance on the nodes that move
.subckt gt_core VCC VSS C1 C2 C3 B1 B2 B3 X T
X10 C2 B2 X VSS npn13g2 nx=1
X11 C1 B1 X VSS npn13g2 nx=1
X12 C3 B3 X VSS npn13g2 nx=1
X13 C1 B1 X VSS
+ npn13g2 nx=1
X14 C3 B3 X VSS npn13g2 nx=1
X15 C2 B2 X VSS npn13g2 nx=1
X20 C1 VSS cap_cmim l=17.6u w=17.6u
Cw0 C1 X 8.67898e-15
Cw1 C2 VSS 9.63805e-15
Cw2 VSS X 2.5085e-14
.ends gt_core
