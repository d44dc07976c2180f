# Counter-rotating ring mode

Cause. Each stage of the ring inverts, so a three-stage ring can rotate two ways. In the wanted rotation stage 2 leads stage 1 by 120 degrees at 41 to 43 GHz (extracted core), and each collector tank works above its resonance with a phase of about -60 degrees beyond the inversion. In the counter-rotating mode stage 2 lags by 120 degrees and the tank works below resonance at about +60 degrees, at 29.5 to 35.7 GHz. Only the coupling network (C_c, L_b and the base) and the transistors' delay tell the two apart, and today they add little phase: stage for stage the wanted mode gains only 1.47 times more than the counter-rotating one at ff_cold, code 31.

The `modes` bench breaks the three base feeds as `inphase` does, drives them 0, -120 and -240 degrees apart for one rotation and 0, +120 and +240 degrees for the other, and takes Middlebrook's double injection at each break, with each break current referred to its own injection phase. The three breaks agree within 1.5 %. On the extracted core:

| Corner | Code | Counter-rotating (lag) | at GHz | Wanted (lead) | at GHz |
|---|---|---|---|---|---|
| tt | 0 | 0.99 | 32.8 | 3.36 | 41.2 |
| tt | 16 | 1.24 | 32.4 | 4.30 | 40.9 |
| tt | 31 | 1.35 | 32.2 | 4.78 | 40.7 |
| ss_cold | 0 | 0.81 | 31.1 | 2.91 | 39.7 |
| ss_cold | 16 | 1.02 | 31.0 | 3.63 | 39.6 |
| ss_cold | 31 | 1.13 | 31.0 | 3.98 | 39.4 |
| ss_hot | 0 | 0.54 | 29.8 | 2.33 | 39.5 |
| ss_hot | 16 | 0.71 | 29.6 | 3.00 | 39.3 |
| ss_hot | 31 | 0.79 | 29.5 | 3.35 | 39.1 |
| ff_cold | 0 | 1.91 | 35.7 | 5.25 | 43.1 |
| ff_cold | 16 | 2.26 | 35.2 | 6.76 | 42.6 |
| ff_cold | 31 | 2.40 | 35.0 | 7.59 | 42.4 |
| ff_hot | 0 | 1.29 | 34.8 | 3.91 | 43.0 |
| ff_hot | 16 | 1.57 | 34.2 | 5.22 | 42.5 |
| ff_hot | 31 | 1.68 | 33.8 | 5.86 | 42.2 |

The return ratio is the one where the phase crosses zero. The wanted mode is the leading rotation (lead), and the lagging one (lag) is the counter-rotating mode.

## Why the coupling network cannot hold it below 1

The wanted mode's ratio spreads by a factor of 3.26 over the corners and codes (2.33 at ss_hot, code 0, to 7.59 at ff_cold, code 31), mostly because g_m goes as 1/T between -40 and 85 C and with the code's current. The counter-rotating ratio spreads alike. For the counter-rotating ratio to stay below 1 at ff_cold, code 31, while the wanted one stays at 3 or more at ss_hot, code 0, the wanted mode must gain about 3 x 3.26, close to 10 times more than the counter-rotating one at the same corner. Today it gains 3.2 times more.

For a tank whose response is a circle and a coupling network that adds a fixed lag phi, the two modes gain cos(60 - phi) and cos(60 + phi) times the tank's peak a stage, so 10 in the loop needs phi of about 12 degrees against about 6 today. The network that gives the lag is the series L_b and C_c into the capacitive base, and it gives lag only where it steps the base swing up. We swept it on the schematic at ff_cold, code 31 and ss_hot, code 0 (the modes bench on a copy of the netlist, L_d left at 26.7 pH, so f0 moves):

| L_b (pH) | C_c (um) | R_b | ff_cold 31 lag | ff_cold 31 lead | ss_hot 0 lag | ss_hot 0 lead |
|---|---|---|---|---|---|---|
| 219 | 7.3 | 1 x 0.6 um | 2.74 | 7.83 | 0.63 | 2.48 |
| 150 | 7.3 | 1 x 0.6 um | 2.36 | 5.05 | 0.66 | 1.98 |
| 260 | 7.3 | 1 x 0.6 um | 2.90 | 9.74 | 0.61 | 2.77 |
| 320 | 7.3 | 1 x 0.6 um | 2.87 | 12.26 | 0.56 | 3.04 |
| 400 | 7.3 | 1 x 0.6 um | 2.40 | 11.81 | 0.49 | 3.03 |
| 219 | 5.5 | 1 x 0.6 um | 1.68 | 4.01 | 0.56 | 1.72 |
| 219 | 10 | 1 x 0.6 um | 3.68 | 12.12 | 0.60 | 3.02 |
| 219 | 7.3 | 1 x 0.3 um | 2.65 | 7.48 | 0.63 | 2.42 |
| 400 | 5.5 | 1 x 1.2 um | 2.23 | 11.04 | 0.52 | 2.92 |
| 320 | 10 | 1 x 0.3 um | 2.07 | 10.39 | 0.46 | 2.91 |

The best ratio between the modes is 5.0 (L_b 400 pH), half of what is needed, and every point that raises it steps the base swing up, which the base-collector bias (see the note on base-collector forward bias) cannot take. The counter-rotating ratio stays above 1 at ff_cold in every case.

Fix. The fallback that the design review allows for R26 holds instead. The `mode_start` bench drives the three base feeds in series with a 1 V sine at 32.4 GHz, stage 2 lagging by 120 degrees, from enable at the reset code, so that the ring runs in the counter-rotating mode (99 % of its fundamental swing in that rotation over the last 0.1 ns of the drive), and then ramps the drive to zero over 0.2 ns. A band-limited analytic signal of each collector (20 to 55 GHz, so the second harmonic, which rotates the other way, is left out) splits the swing into the two rotations. On the extracted core the wanted rotation holds 90 % of the swing for good 0.11 to 0.24 ns after the release at every corner:

| Corner | Counter-rotating share, driven | Turn (ns) | Wanted share at the end | Swing at the end (mV) |
|---|---|---|---|---|
| tt | 0.994 | 0.19 | 0.988 | 402 |
| ss_cold | 0.993 | 0.24 | 0.991 | 384 |
| ss_hot | 0.996 | 0.24 | 0.991 | 358 |
| ff_cold | 0.992 | 0.11 | 0.988 | 424 |
| ff_hot | 0.995 | 0.14 | 0.989 | 409 |

Two checks of the bench itself: with the drive left on to the end of the run the figure reads 4 ns at tt and the row fails, and a drive at ff_cold's own counter-rotating frequency (35.2 GHz) gives 0.22 ns.

So at large swing the counter-rotating mode is no stable state: the saturated stages leave it too little gain, and the wanted mode grows out of it within a few periods. The rows `counter_mode_start` (at most 2 ns) and `counter_mode_held` (at least 0.9) hold this at every corner. The wanted mode's small-signal ratio stays below 3 at ss_hot, codes 0 and 16, and at ss_cold, code 0, which `signoff/pending` records.
