# Runs for the design review findings

Each finding of the design review (see `doc/design_review.rst`) has a run. The sections up to the in-phase mode hold the runs of the first cut (schematic, with estimated wire loads), except where a later run is named. The last sections hold the runs for the review of the first cut (R12 to R21), made with the drawn core extracted unless they say otherwise. Each line names the make target or bench that made it. Misses are written down as they came out.

## Detector (R1, R2)

`make detector`: three 120-degree 42 GHz sines through 50 ohm and 40 fF into the detector, VR, VD and IDET from gt_bias, amplitude searched for DET = REP. In the first cut the trip lay between -1.3 % and +1.0 % of V_T (0.400 V) over the five corners. After the detector changes for the crossed corners (300 fF coupling, 15 uA sinks, replica at 5.3 times the density) it lies between -0.67 % and +0.66 %, against the 2 % budget. With stage amplitudes of 1.05, 1.0, 0.95 and 0.95, 1.0, 1.05 times the mean, the trip moves by at most 0.03 %, so it follows the mean and not the largest stage. DET settles within 5 % in 1.41 ns at ss_hot, inside its 1.5 ns share. The table is in `doc/blocks/gt_detector.md`.

## Start-up (R3)

`make startup`: the whole circuit from enable at code 16, with no noise source and no mismatch. These runs were made before f0 was raised by 0.7 % (L_d 29 pH, L_b 222 pH).

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| t90 (ns) | 0.49 | 0.72 | 0.78 | 0.35 | 0.38 |
| final swing (mV) | 422 | 408 | 379 | 450 | 429 |

The specification's limit is 2 ns at ss_cold.

## Comparator (R4, R8)

`make comparator-hold` (ff_cold and ss_hot) and the comparator row at every corner count CMP changes while CLK is high: none in any run. The first cut drove the comparator at a fixed 0.30 V (sigma 2.31 mV over 30 samples). Since R17 the bench takes its common mode from gt_bias and the replica followers, and DET comes from the detector's own outputs. At that common mode (358.9 to 366.7 mV at tt) the sigma over 30 samples at tt is 1.68 mV with a mean of -8.34 mV (`signoff sim` of `comparator`, schematic, before the detector changes). The table is in `doc/blocks/gt_comparator.md`.

## Frequency, swing and P3 against code (R5, R7, R9)

`make sweep` runs the `ring` bench (the analog circuit at a fixed code, 0.5 ps steps) at codes 0, 8, 16, 24 and 31 at the five corners, and writes `doc/sweep.md` and the plot `doc/sweep.png` (benches/post/sweep_table.py and doc/generators/plot_sweep.py). The spread of f3 is set by the MIM corner (see `doc/notes/core-frequency-spread.md`). With the final coils f3 reads 118.5 GHz at ss_hot and code 8, about 0.4 % above the specification's lower limit. The review's aim of 119.5 to 132.5 GHz on the schematic is not met.

The tail drain (node T) stays at 291 mV or more at code 31 at ss_cold, against a V_DSAT near 150 mV from `doc/tables.md`. Swing rises with code at every corner, from 259 to 445 mV at ss_cold, so the target of 400 mV lies inside the DAC range.

## DAC settling (R6)

`make dac-step` at ss_hot and ff_cold, with IDAC from a bench current source. The residual at the strobe is 0.20 LSB for the 16 to 8 step at ss_hot and 0.05 LSB at ff_cold, with tau of 0.52 and 0.43 ns. The table is in `doc/blocks/gt_dac.md`. The DAC draws 4.4 mA at code 16, over its 3.5 mA budget, because the steering keeps every unit flowing.

## Selectivity (R10)

`make selectivity`: an AC current into the combiner node X, with the ring closed and biased at code 16, to the 50 ohm load. The gain at 126 GHz over the gain at 42 GHz is 44.6 dB (tt), 43.1 (ss_cold), 43.6 (ss_hot), 45.9 (ff_cold) and 46.2 dB (ff_hot), against the 25 dB budget.

## Run time (R11)

The `cal` run at tt took 1752 s of wall time and 1700 s of CPU (`signoff sim` of `cal` at tt), with seven other ngspice runs sharing the 8-core machine. That is more than three times the 8 minutes of the plan, so the aim stays open in `signoff/pending`. The cause and what was done are in `doc/notes/cal-run-time.md`. CI prints the wall time of every bench run (`benches/post/bench_times.py`). In one whole `signoff run` on the 8-core machine, with twice as many jobs as cores, the 13 cal runs took 2951 to 3849 s of wall time each, and the whole run 3856 s.

## In-phase mode and bias start-up

The `inphase` bench in `signoff run`: the largest in-phase loop gain from 1 to 300 GHz is 0.45 to 0.74 over the five corners at codes 0, 16 and 31 (highest at ff_cold, code 31). `make bias`: after VCC ramps from zero with no initial conditions, I0 reaches 45.0 to 56.2 uA at the five corners, and the loop's phase margin is 71.8 to 79.5 deg.

## Drawn core and f3 margins (R12)

`make layout` draws gt_core (22,440 um^2), and `signoff run signoff/gt_core.toml` finds no DRC error in the kit's deck and an LVS match of 37 devices and 19 ports. The extraction holds 907.5 fF of wiring, and X carries 65 fF against the 10 fF that the schematic estimated. L_d was trimmed from 28.6 to 26.4 pH on the extracted core at the reset code, and again to 26.7 pH once the FFT window settings of R13 were fixed, so that the margins of `cal` at the codes the search picks are near equal at ss_hot and ff_cold.

| Run, extracted core, L_d 26.7 pH | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| core_f3 at code 16 (GHz), `ring` of `signoff/gt_core.toml` in CI | 125.62 | 120.33 | 119.67 | 132.02 | 131.95 |
| f3 of `cal` (GHz), `signoff run` in CI | 125.6 | 120.0 | 119.55 | 132.86 | 132.0 |
| code found by `cal` | 18 | 25 | 31 | 5 | 16 |

So the margins are 1.67 GHz (ss_hot) and 1.98 GHz (ff_cold) at the reset code, and 1.55 and 1.14 GHz at the searched codes. The sign-off figures at every corner are in the README. Note that ss_hot now needs the top code: the extracted core swings 356 mV at code 16 there, and 411 mV at code 31.

The layout symmetry rows read a spread of 0.000 % for C1 to C3 (9.64 fF to ground each), B1 to B3 (7.23 fF) and P1 to P3 (4.90 fF) (bench `symmetry` of `signoff/gt_core.toml`).

## FFT window accuracy (R13)

The reference is `ring` of `gt_core` at tt (extracted core, code 16) run trapezoidal at 0.1 ps fixed steps and reltol 1e-4 throughout (f3 125.689 GHz, P3 -4.645 dBm, 1 ns window ending at 9 ns). Every other run is the same deck with its phases changed, ngspice run directly on copies of the deck that `signoff sim` wrote (exploratory, several runs side by side). The phase before the window is the same in each row unless the row says otherwise.

| Settings of the last phase (and the phase before) | f3 against the reference | P3 against the reference | run time |
|---|---|---|---|
| Gear, reltol 5e-5, trtol 1, from 6.5 ns (the deck before this change) | -0.057 % | +0.078 dB | 422 s |
| trapezoidal, reltol 1e-4, trtol 1, from 6.5 ns | -0.105 % | +0.235 dB | 314 s |
| trapezoidal, reltol 5e-5, trtol 1, from 6.5 ns | -0.058 % | +0.131 dB | 396 s |
| trapezoidal, reltol 5e-5, trtol 1, from 7.5 ns | -0.056 % | +0.091 dB | 273 s |
| trapezoidal, reltol 2e-5, trtol 1, from 7.5 ns (the deck as it stands) | +0.010 % | -0.087 dB | 358 s |
| trapezoidal 5e-5 from 7.5 ns, after trapezoidal or Gear at 1e-3 or 3e-3 from 0 or 4 ns (four runs) | -0.055 % | +0.069 to +0.079 dB | 252 to 318 s |
| Gear at 0.1 ps fixed steps and reltol 1e-4 throughout | -0.074 % | +0.131 dB | 957 s |

A window of 1 ns and one of 2 ns taken from the same run give f3 within 0.001 GHz and P3 within 0.02 dB, so the windows are now 1 ns and the fine phases 1.5 ns. The history before the window hardly matters: what moves f3 is the integration of the last phase itself. Every Gear run, and the trapezoidal runs at reltol 5e-5 and looser, settle with the tail node 4.7 mV above the reference and f3 0.055 % or more low; the trapezoidal run at reltol 2e-5 settles within 0.6 mV of the reference's tail node. A trapezoidal run at 0.05 ps fixed steps, which would show whether the reference itself has settled, was stopped unfinished to free the cores for CI.

For `cal` a fixed-step reference could not be had: the trapezoidal run at 0.1 ps stopped with "timestep too small" at 31.3 ns, and a Gear run at 0.1 ps steps at 21.3 ns (see `doc/notes/cal-trap-timestep.md`). The `cal` window now runs at the settings of the `ring` window above (trapezoidal, reltol 2e-5, trtol 1, 1 ns window after a 0.4 ns run-in), on the same circuit, so the `ring` comparison is the evidence for it; no run compares the `cal` window itself with a reference.

## Run time and phasing (R14)

`make cal-phasing` compares the phased deck with a Gear deck at the decision settings (reltol 3e-3, trtol 1) throughout. The decision phases of the deck as it stands are the ones below: coarse to 2.5 ns before each strobe, decision settings to 1.5 ns after it. These runs were made with `signoff sim` on copies of both decks that save a few more nodes (extracted core, tt and ss_hot, up to ten runs side by side); the phased deck then still ran its FFT window in Gear at 5e-5, which lies after the last decision and changes none of the figures below.

| Corner, deck | DET - REP at the five strobes (mV) | code | cycles | analysis time |
|---|---|---|---|---|
| tt, phased | -20.06, -2.63, -6.00, -8.68, -6.76 | 18 | 7 | 1327 s |
| tt, decision settings throughout | -19.32, -1.98, -5.31, -8.06, -6.05 | 18 | 7 | 2202 s |
| ss_hot, phased | -60.42, -34.63, -21.95, -15.07, -11.30 | 31 | 7 | about 1310 s |
| ss_hot, decision settings throughout | -60.11, -34.13, -21.32, -14.45, -10.70 | 31 | 7 | 2037 s |

Codes and cycle counts agree. DET - REP sits 0.62 to 0.73 mV lower in the phased run at tt (0.28 to 0.33 LSB, at 2.2 mV per LSB) and 0.31 to 0.63 mV lower at ss_hot (0.09 to 0.19 LSB, at 3.3 mV per LSB), against the 0.1 LSB aimed at.

What holds the shift. Both runs save the slow nodes, and at every strobe the detector followers' bias line VD sits 0.52 to 0.57 mV lower in the phased run, and DET 0.72 to 0.77 mV lower, while VR, VTG, IDET and the ring swing agree within 0.1 mV. VD hangs from VR on 8 kohm of R_T with 0.6 pF across it (about 5 ns), and feeds each follower base through 20.6 kohm with 300 fF to its collector (about 6 ns); it carries the followers' base current, which depends on the shape of the collector peaks. The coarse phases compute those peaks wrongly (Gear at the 2 ps limit halves the swing), so VD drifts during every coarse phase and only partly returns in the decision phase. The core transistors also run 0.07 to 0.28 K hotter in the phased run, but that shift shrinks from strobe to strobe while the DET shift does not.

The attempts to close the gap, three in all: the first two come from the first review of this deck, a 1 ps step limit in the coarse phases (it stopped with "timestep too small" at a code step at tt) and a 4.5 ns run-in (it left 0.6 to 0.7 mV at tt and 0.3 to 0.5 mV at ss_hot); the third was run now, trapezoidal coarse phases with Gear only across each clock edge and a 1.0 ns run-in (tt, `signoff sim` on a copy of the deck): DET - REP 1.16 to 1.27 mV low and code 19 against 18, at 1461 s. The ring keeps its swing in trapezoidal phases, but VD drifts further.

Two runs on the cost side, which bear on the same gap:

- A 1.0 ns run-in at the decision settings, after the Gear coarse phases (ss_hot): DET - REP 7.7 mV low at the first strobe (2.3 LSB), because DET had not climbed back from the coarse phase. In the tt runs above DET comes within 1 mV of the fine run 1.8 ns into the decision phase and is still 5 mV off after 0.8 ns, which is why the run-in stays 2.5 ns.
- Gear coarse phases at reltol 3e-3 or 5e-3 instead of 1e-2 (0 to 8 ns, tt and ff_hot): the ring keeps 95 % of its swing at 3e-3, but the coarse phases cost 1.8 times as much at tt, so a phased deck built that way would cost about what the fine deck costs.

The whole `.ci/run` with this deck took 2841 s of wall time on a clean clone at commit 31cf17f and 2519 s on a fresh clone at commit 5468afc, against the 30 minutes aimed at; the run times and the attempts on them are in `doc/notes/cal-run-time.md`.

Closing the gap needs VD computed at the decision settings for about three of its time constants before each strobe, which is most of the run. The miss stands in `signoff/pending` as out of reach with its best figure, 0.09 to 0.33 LSB. A lower impedance at VD would shorten its settling on silicon too; it is not made.

## Buffer bias (R15)

`make buffer-bias` (bench `buffer_bias`, schematic): the gain units draw 7.08 mA at tt, 5.86 mA at ss_cold, 6.05 mA at ss_hot, 8.43 mA at ff_cold and 8.45 mA at ff_hot, and the smallest V_DS - V_DSAT over the bias mirrors is 84 mV (ss_cold) to 213 mV (ff_cold). With the first cut's sizes the same deck read 3.60 to 6.51 mA and -117 to -192 mV. `cal` prints the buffer current (`buffer_ma`): 7.56 mA at tt and 6.20 mA at ss_hot with the extracted core.

## Supplies and decoupling (R16)

`make supply` (bench `supply`, schematic): 0.46 to 0.57 ohm at 42 GHz and 0.16 to 0.19 ohm at 126 GHz over the five corners, with a damped peak of 7.6 to 10.0 ohm near 1 GHz. With the bond wires in and the extracted core, the in-phase loop gain is 0.41 to 0.45 at tt and ff_cold, codes 0 and 31 (`signoff sim` of `inphase`). See `doc/notes/supply-bond-wires.md`.

## Comparator common mode (R17)

See the comparator section above. At each corner without mismatch the common mode is 239 mV (ss_cold) to 485 mV (ff_hot), and `comparator_hold` counts no change while CLK is high at any corner or sample.

## Power, swing error and the bias fault (R18 to R20)

`tests/test_cal_post.py` holds a case whose current steps between 10 and 50 mA with coarse steps in the low half of each cycle. The time-weighted mean over the last whole cycle reads 36 mW, and a plain mean of the samples would read 59 mW. A second case sets VR - VD 10 % below the nominal 0.400 V with the swing equal to it, and swing_error reads 10 %.

The planted `bias_tail_from_loop` patch, applied to a copy of the project: `bias_startup` reads 0.00002 to 0.057 uA at the five corners, while `bias_loop` still passes with 69.3 to 76.5 deg (`signoff sim`, schematic). Only the supply ramp catches it.

## Strap and route inductance (R21)

`doc/notes/core-inductance.md` estimates about 19 pH in each emitter path and 31 pH on each P and B line from the drawn lengths. Exploratory runs with these lumped into copies of the extracted ring decks (L_d 26.4 pH, code 16) gave 116.91 GHz at ss_hot and 126.38 GHz at ff_cold, so on silicon f3 could fall below 118 GHz at ss_hot. No sign-off bench sees it, and it stands in `signoff/pending`.

## Crossed corners

`make crossed` ran each block's shortest bench at six crossings of process, supply, temperature and the passive corners (`doc/crossed.md`, schematic). Everything held its row except the `ring` deck, which stopped with "timestep too small" at ff_hot_lv and ff_hot_rcslow while it was trapezoidal. Since the ring decks run Gear, the extracted ring completes at those two and at ss_hot_rcfast, with f3 of 131.99, 122.43 and 129.07 GHz at code 16 (`signoff sim crossed/crossed.toml ring`). The DAC's tau (0.52 to 0.54 ns at the hot crossings) and supply current (4.22 to 4.46 mA), and the comparator's offset at ss_hot_rcfast (-8.2 mV), miss plan budgets and stand in `signoff/pending`.

## Review of the signed-off version (R22 to R27, R30, R33)

The runs below were made with `signoff sim` on the project as it stood in each step, extracted core unless they say schematic. Several ran side by side, so no time below is a CPU figure of a single run alone unless it says so.

### Power-on reset (R24)

`por_ramp` runs gt_por on a 5 us ramp, a 20 ns ramp and a DC supply. The level detector trips at 0.765 V (tt), 0.918 (ss_cold), 0.806 (ss_hot), 0.723 (ff_cold) and 0.606 V (ff_hot), and the reset is released 65 to 180 ns after the start of the 20 ns ramp, with VDDD at its final value. With VDDD up from the operating point POR_N stays at VDDD, and gt_por draws 1.05 to 2.68 uA. Over 10 mismatch samples the trip lies at 0.907 to 0.926 V at ss_cold and 0.590 to 0.617 V at ff_hot (schematic).

`power_on` ramps VDDD from zero in 100 ns with EN high from time zero. At release (122 to 260 ns) CODE reads 10000 and DONE 0 at every corner, and the search then ends at code 0 within 6.3 to 6.8 cycles of the release, as its comparator input demands (schematic). The Icarus reset test holds one copy of the logic with EN high from time zero and clears it by POR_N alone: no unknown output at any of its 82 samples.

### Detector in the circuit (R25)

`decision_phase` (records) holds the code static, settles the ring, runs a coarse phase as the calibration deck does, then one decision phase to a strobe, at four settings (tt code 18, ss_hot code 31, detector as it stood before this change):

| Corner, code | Decision phase | Swing at strobe (mV) | DET - REP at strobe (mV) | Newton iterations |
|---|---|---|---|---|
| tt, 18 | Gear, reltol 3e-3 (the deck's) | 400.0 | -13.30 | 190,688 |
| tt, 18 | trapezoidal, reltol 1e-3 | 403.1 | -10.87 | 193,068 |
| tt, 18 | trapezoidal, reltol 1e-4 | 408.1 | -7.72 | 284,723 |
| tt, 18 | trapezoidal, reltol 2e-5 (the window's) | 411.1 | -5.75 | 409,366 |
| ss_hot, 31 | Gear, reltol 3e-3 | 398.8 | -17.25 | 161,428 |
| ss_hot, 31 | trapezoidal, reltol 2e-5 | 413.6 | -7.29 | 372,184 |

The `detector` bench driven with the collectors' own harmonics (2nd 4.1 %, 3rd 2.4 %, 4th 0.8 % at tt, code 18) tripped at 411.6 mV with the old replica shift against 401.3 mV with pure sines. With the longer shift the trip lies at -0.34 to +0.74 % of V_T at the five corners (schematic). With VD on 800 ohm and 5.15 kohm base resistors, DET - REP comes within 0.5 mV 0.77 ns (tt) and 1.12 ns (ss_hot) after a rise of the swing, against 4.32 ns before.

The search with the detector fixes:

| Deck | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `cal_decision` (trapezoidal run-ins at 2e-5, records), code and swing error | 14, -1.0 % | | 26, -1.8 % | 3, -0.3 % | |
| `cal_decision`, Newton iterations | 712,081 | | 698,668 | 912,678 | |
| `cal` (Gear decisions, the `.ci/run` at 0e60da8), code and swing error | 16, +0.6 % | 22, -0.8 % | 29, +0.8 % | 4, +0.5 % | 12, +1.5 % |
| `cal`, Newton iterations | 400,131 | 532,258 | 372,749 | 582,380 | 537,829 |

The `cal` runs of this table have the faster comparator; the `cal_decision` runs did not, and ran the 71.5 ns deck.

### Ring modes and base-collector bias (R26, R33)

`make modes` (extracted core, codes 0, 16 and 31): the counter-rotating ratio reads 0.54 (ss_hot, code 0) to 2.40 (ff_cold, code 31) near 29.5 to 35.7 GHz, and the wanted one 2.33 to 7.59 near 39.1 to 43.1 GHz. A sweep of L_b, C_c and R_b on the schematic found no network that holds the first below 1 with the second at 3 (`doc/notes/core-counter-rotating-mode.md`). `mode_start` drives the ring into the counter-rotating mode, releases it, and times the turn to the wanted rotation: 0.19 ns (tt), 0.24 (ss_cold), 0.24 (ss_hot), 0.11 (ff_cold) and 0.14 ns (ff_hot), with 99.2 to 99.6 % of the swing in the counter-rotating mode before the release.

`ring` of `gt_core` at code 16 prints V_BC's peak: 658 mV (tt), 663 (ss_cold), 573 (ss_hot), 707 (ff_cold) and 644 mV (ff_hot). The three attempts at 0.5 V and their costs are in `doc/notes/core-base-collector-bias.md`.

### Core paths and the redrawn core (R22, R23, R30)

- `make inductance` on the drawn core wrote `layout/core_inductance.csv` (Palace through gds2palace, 51 minutes of wall time and 252 CPU-minutes on six processes, the two largest models at once). Its figures and the three drawings of the emitter paths are in `doc/notes/core-inductance.md`, and the solver's set-up and trial lines in `doc/notes/core-inductance-solver.md`.
- `signoff run signoff/gt_core.toml --only drc,lvs` and `layout/core_symmetry.py` were run after every change of the drawing. The plane first failed the kit's slit rule (`doc/notes/core-plane-slits.md`), and the final drawing passes both rule sets with the C, B and P spreads below 0.15 %. `--only faults` caught the new planted fault by LVS.
- `inphase` of goringtripler at ss_cold on each drawing gave 0.46 (old arms), 0.79 (junction sheet), 0.90 (sheet over a raised return) and 0.50 to 0.53 (sheet, L_e 24 pH), and `ring` of gt_core at ss_hot with L_e 24 pH read P3 -12.97 dBm (`doc/notes/core-junction-return.md`). `mode_start` at ss_cold on the first redrawn core turned in 0.24 ns.
- `make core-residue RESIDUE_CORNERS=ss_hot,ff_cold RESIDUE_ONLY=1` on provisional tables (the first two drawings' emitter and collector figures) read 118.92 and 119.04 GHz at ss_hot, and 130.45 and 130.68 GHz at ff_cold. CI runs it at the five corners on the solved table.

### CPU time (R27)

The profile of the `cal` deck, the changes kept and the ones dropped are in `doc/notes/cal-run-time.md`, and the comparator strobed at both clock edges in `doc/notes/cal-both-edge-strobe.md`.
