# Inductance of the core's RF paths

The extraction of gt_core holds capacitance only, so every RF current path of the core is drawn as a line over a defined return and solved for its loop inductance by a field solver. The return is the stitched Metal1 and Metal2 plane under the whole stage area. `make inductance` solves each path with Palace on the kit's metal stack (`doc/notes/core-inductance-solver.md`) and writes `layout/core_inductance.csv`, which records the geometry it was solved for, and `make test` fails when the drawing has moved since.

## Solved paths

The table below is `layout/core_inductance.csv`, which `make inductance` wrote for the drawing as committed (40.5 minutes of wall time on 6 processes). Each path is modelled as solid boxes over a solid Metal1 with the plane's Metal2, as `layout/gt_core.py --paths` writes it.

| Path | L at 42 GHz, stage 1 (pH) | stage 2 | stage 3 | R at 42 GHz (ohm) | L at 126 GHz (pH) | Carried by |
|---|---|---|---|---|---|---|
| C port through the tank MIM to the plane | 1.92 | 1.91 | 1.92 | 0.28 | 1.47 to 1.48 | L_d |
| coupling MIM's bottom plate to P | 4.52 | 4.53 | 4.52 | 0.30 | 4.41 to 4.42 | L_b |
| base ladders to B | 4.55 | 4.55 | 4.55 | 1.20 | 4.23 | L_b |
| emitters to X | 7.76 | 8.34 | 8.33 | 0.43 to 0.46 | 7.15 to 7.65 | none (residue) |
| collectors to the tank's top plate | 10.71 | 10.71 | 10.69 | 1.01 to 1.02 | 10.07 to 10.08 | none (residue) |

| Path | Budget | Met |
|---|---|---|
| tank loop outside L_d | at most 5 pH, alike within 0.5 pH | yes, 1.91 to 1.92 pH |
| P and B paths | at most 10 pH each | yes, 4.52 to 4.55 pH |
| emitters to X | at most 5 pH, alike within 0.5 pH | no, 7.76 to 8.34 pH, 0.58 pH apart |

## Where each path goes

- The tank loop runs from the C port through the tank MIM and its Metal5 ledge to the plane right under the port. It lies in series with L_d, so L_d's model carries it: the coil as drawn is 26.8 pH less the loop (`spice/gt_coils.spice`).
- P is the coupling MIM's own bottom plate and B the base riser's end at R_b. The P path of stage K and the B path of stage K+1 lie in series with the L_b between them, whose model carries both.
- X is where L_e meets the junction sheet, so no path lies between X and L_e's port.
- Each stage's emitter path (its six emitter stacks, its share of the sheet and the sheet to X) and its collector path (the Metal3 ladder, the stack and the TopMetal1 strap to the tank) lie in series with the transistors alone. No coil can carry them, and signoff takes no inductor in an extracted netlist, so `make core-residue` adds them to the extracted core (`layout/core_residue.py`) and runs the ring at the five corners. CI runs it, and it fails when f3 leaves 118 to 134 GHz (`signoff/pending`, `core_residue`).

## f3 with and without the residue

Ring at code 16, L_d 26.8 pH, L_b 219 pH, L_e 24 pH. The columns without the residue come from the `ring` bench of `signoff/gt_core.toml` (extracted core), those with it from `make core-residue` on the table above, both in one `.ci/run` at commit bfb1f14.

| Corner | f3, extracted (GHz) | P3, extracted (dBm) | margin, extracted (%) | f3 with the residue (GHz) | P3 with the residue (dBm) | margin with the residue (%) |
|---|---|---|---|---|---|---|
| tt | 125.92 | -4.7 | 6.03 | 124.60 | -4.8 | 5.59 |
| ss_cold | 120.50 | -9.4 | 2.12 | 119.29 | -8.9 | 1.09 |
| ss_hot | 119.83 | -13.0 | 1.55 | 118.87 | -13.3 | 0.74 |
| ff_cold | 132.61 | 1.6 | 1.04 | 130.54 | 2.1 | 2.58 |
| ff_hot | 132.46 | -1.9 | 1.15 | 130.91 | -1.9 | 2.31 |
The margin is the smaller of the two, to 118 or to 134 GHz, in % of that limit.

The residue lowers f3 by 0.8 % at ss_hot to 1.6 % at ff_cold, and moves P3 by at most 0.5 dB. The margins that bind are the extracted core's at ff_cold, which signoff judges in `ring` and, at the searched code, in `cal`, and the one with the residue at ss_hot. At L_d 26.7 pH (`.ci/run` at 2447ad1) the calibrated f3 at ff_cold (code 3) kept only 0.47 % to 134 GHz, the ring 0.91 %, and the residue bench 0.89 % to 118 GHz at ss_hot. A step of 0.1 pH moves f3 by about 0.19 % (f goes as L_d to the power -1/2), so L_d was trimmed to 26.8 pH, which gives 133.18 GHz for the calibrated f3 at ff_cold (0.61 %), 132.62 GHz for the ring there (1.03 %) and 118.88 GHz with the residue at ss_hot (0.74 %), in the `.ci/run` at 63e39f0. None reaches the 1.5 % aimed at. The extracted f3 spreads by 10.1 % between ss_hot and ff_cold against the 12.7 % between the limits, and the residue takes 0.8 % more at ss_hot than the signed-off runs see, which leaves about 1.8 % to share between the two ends. Only a narrower spread, which the tuned band is meant to give, can lift both (`signoff/pending`, `core_f3_margin`).

## Attempts on the emitter paths

| Attempt | Drawing | Emitters to X (pH, 42 GHz) |
|---|---|---|
| 1 | sheet on TopMetal1, X 37 um from each block, model with Metal1 alone | 9.60 to 10.12 |
| 2 | the same drawing, model with the plane's Metal2, collector strap widened | 8.11 to 8.74 |
| 3 | X moved to 30 um from each block, collector post widened (this drawing) | 7.76 to 8.34 |
| raised return | a Metal3 and Metal4 return under the sheet, 1.9 um below it | not solved: each emitter model took 12 GB and about 45 minutes, and one ran out of memory |

The sheet lies 3.9 um above the plane's Metal2, about 5 pH a square, and each block sits about 30 um from X along a sheet some 25 um wide, because every stage keeps 8 um of Magic's coupling distance free of other stages' metal so that the three extract alike. A raised Metal3 and Metal4 return under the sheet brings it to 1.9 um from its return, which should about halve its inductance, but it added 28 fF at X, and the in-phase loop gain at ss_cold rose from 0.79 to 0.90 (`inphase`, extracted core, L_e 30 pH), so it was taken out again. L_e was lowered from 30 to 24 pH for the sheet's capacitance, which brought the in-phase loop gain at ss_cold to 0.53 and P3 at ss_hot from -13.1 to -13.0 dBm (ring of gt_core). The 5 pH budget stands in `signoff/pending` (`emitter_path_inductance`).
