# Junction sheet, in-phase loop and L_e

The redrawn core joins the three stages' emitter covers through one TopMetal1 sheet over the ground plane, so X gained capacitance: 80 fF of wiring against 65 fF with the old arms (`layout/core_symmetry.py`, extracted core). With L_e at 30 pH the in-phase loop gain at ss_cold rose from 0.46 to 0.79 (`inphase` of goringtripler at ss_cold, extracted core).

## Cause

Near 71 GHz, where the in-phase loop peaks, L_e and the tails' drain capacitance leave X inductive, and the sheet's capacitance across it raises that impedance. An inductive emitter impedance common to the three stages is the in-phase loop's gain, as in a Colpitts stage. A Metal3 and Metal4 return under the sheet, tried to lower the emitter paths' inductance, put 108 fF on X and raised the in-phase loop gain to 0.90.

## Fix

- The raised return was taken out again (the note on core inductance has its other costs).
- L_e was lowered from 30 to 24 pH, which tunes the combiner node for the sheet's capacitance and lowers X's impedance near 71 GHz. The in-phase loop gain at ss_cold fell to 0.50 to 0.53 over codes 0, 16 and 31, and the ring's P3 at ss_hot moved from -13.1 to -13.0 dBm with f3 unchanged (`ring` of gt_core at ss_hot, extracted core).
