# KLayout density rules on the routed gt_cal

Cause. After the flow had routed gt_cal with no violation, we ran the flow's own KLayout deck on the final GDS (the ORFS `drc` target, minimal deck of the ihp-sg13g2 platform). It reported 15 errors, one for each of these rules: global Metal1 to Metal5 density (M1.j/k to M5.j/k), Metal1 to Metal5 filler coverage in 800 um windows (M1Fil.h/k to M5Fil.h/k), Activ density and coverage (AFil.g/g1, AFil.g2/g3), GatPoly density (GFil.g) and TopMetal1 and TopMetal2 density (TM1.c/d, TM2.c/d). Every one is a density or coverage rule. A 140 um block with 11 % of its core in cells cannot meet a global 35 % metal density, and the 800 um windows are larger than the block.

What was tried. The flow's density fill (USE_FILL = 1) added 1563 fill shapes on Metal1 to TopMetal2. It cleared the TopMetal1 and TopMetal2 rules only, so 13 errors remained. It also adds a step to every run.

Fix. Density and coverage are judged on the assembled chip after its own fill, so the block flow leaves fill out and does not run the KLayout deck. The bench's routing figure is the detailed router's final count, which has no density rules. The flow's LVS target fails as installed and was not run either.
