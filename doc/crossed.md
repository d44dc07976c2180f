# Crossed corners

The five locked corners tie the supply and the passive corners to the process: ss runs at 1.14 V with res, cap and hbt at wcs, and ff at 1.26 V with all three at bcs. The specification's ranges (1.14 to 1.26 V, -40 to 85 C) also allow the crossings below. `make crossed` runs the shortest bench of each block once at each of them, on the schematic (`--schematic`, so the drawn gt_core is simulated from its schematic too) and without mismatch (`--samples 0`). The corners live in `crossed/crossed.toml`, which includes `signoff/goringtripler.toml` and adds six corners. It lies outside `signoff/`, so CI does not run it, and the locked corners are not touched.

| Crossing | Process | VCC = VDDD (V) | Temperature (C) | res, cap | hbt |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 1.26 | -40 | wcs | wcs |
| ff_hot_lv | ff | 1.14 | 85 | bcs | bcs |
| ss_cold_rcfast | ss | 1.14 | -40 | bcs | wcs |
| ss_hot_rcfast | ss | 1.14 | 85 | bcs | wcs |
| ff_cold_rcslow | ff | 1.26 | -40 | wcs | bcs |
| ff_hot_rcslow | ff | 1.26 | 85 | wcs | bcs |

## Results

Every figure below comes from one `make crossed` run (schematic) on commit 8b185f5 with these blocks and benches:

- gt_detector and `benches/detector.sp` after the changes of `doc/notes/detector-crossed-trip.md` and `doc/notes/detector-settling-budget.md`;
- gt_core, gt_coils (L_d of 26.4 pH), gt_buffer, gt_bias, gt_comparator and gt_dac as committed in 8b185f5;
- `benches/ring.sp` with the check that quits when its first phase stops short, which was not yet committed.

The make target took 15 minutes of wall time with two runs at a time.

The comparator bench takes its inputs from gt_bias and gt_detector, so its offset holds the detector change too. A limit in the "Judged by" column is a row of `signoff/goringtripler.toml` where it says row, and otherwise a budget from the Budgets section and block table of the goringtripler architecture.

| Bench | Figure | Judged by | ss_cold_hv | ff_hot_lv | ss_cold_rcfast | ss_hot_rcfast | ff_cold_rcslow | ff_hot_rcslow | Result |
|---|---|---|---|---|---|---|---|---|---|
| ring, code 16 | run completes | | yes | no, timestep too small at 3.55 ns | yes | yes | yes | no, timestep too small at 5.50 ns | fail at 2 |
| ring, code 16 | f3 (GHz) | row f3, 118 to 134 after the search | 125.1 | | 135.6 | 135.0 | 128.2 | | see below |
| ring, code 16 | P3 (dBm) | row p3, at least -20 | -5.9 | | -6.1 | -9.9 | 0.0 | | pass |
| ring, code 16 | fundamental below P3 (dB) | row fundamental_rejection, at least 15 | 80.5 | | 89.6 | 103.4 | 84.6 | | pass |
| ring, code 16 | supply power (mW) | row supply_power, at most 72 (tt) | 44.3 | | 42.7 | 41.5 | 50.7 | | pass |
| ring, code 16 | core swing (mV) | none, the search sets the code | 414 | | 434 | 419 | 433 | | information |
| startup | t90 (ns) | row startup, at most 2 | 0.56 | 0.45 | 0.65 | 0.70 | 0.39 | 0.39 | pass |
| selectivity | 126 over 42 GHz (dB) | at least 25 | 43.9 | 47.7 | 44.3 | 44.6 | 46.6 | 48.0 | pass |
| dac_step | residual 16 to 8 (LSB) | 1 % of swing, about 0.2 LSB at code 8 | 0.065 | 0.155 | 0.081 | 0.202 | 0.054 | 0.139 | pass |
| dac_step | residual 16 to 24 (LSB) | as above | 0.054 | 0.076 | 0.057 | 0.089 | 0.047 | 0.071 | pass |
| dac_step | residual 1 to 0 (LSB) | 1 % of swing, about 0.15 LSB at code 0 | 0.018 | 0.038 | 0.020 | 0.041 | 0.017 | 0.036 | pass |
| dac_step | tau (ns) | at most 0.5 | 0.414 | 0.535 | 0.410 | 0.520 | 0.425 | 0.533 | miss at 3 |
| dac_step | supply current at code 16 (mA) | at most 3.5 | 4.32 | 4.39 | 4.22 | 4.26 | 4.44 | 4.46 | miss at 6 |
| detector | trip error, equal stages (%) | within 2 | +0.25 | -0.08 | +1.64 | +1.82 | -1.70 | -1.29 | pass |
| detector | trip error, 1.05, 1.0, 0.95 (%) | within 2 | +0.22 | -0.11 | +1.61 | +1.78 | -1.72 | -1.32 | pass |
| detector | trip error, 0.95, 1.0, 1.05 (%) | within 2 | +0.22 | -0.11 | +1.61 | +1.78 | -1.72 | -1.32 | pass |
| detector | DET settling to 5 % (ns) | at most 1.5 | 1.14 | 0.94 | 0.85 | 1.01 | 1.04 | 1.26 | pass |
| detector | DET at balance (V) | comparator input 0.1 to 0.55 | 0.365 | 0.377 | 0.243 | 0.361 | 0.374 | 0.501 | pass |
| bias_loop | phase margin (deg) | row bias_loop_phase_margin, at least 60 | 74.2 | 78.2 | 75.1 | 79.3 | 73.0 | 77.3 | pass |
| bias_startup | I0 after the ramp (uA) | row bias_startup, 40 to 60 | 46.0 | 55.1 | 56.1 | 55.0 | 46.0 | 45.1 | pass |
| comparator | CMP changes while CLK is high | row comparator_hold, 0 | 0 | 0 | 0 | 0 | 0 | 0 | pass |
| comparator | offset without mismatch (mV) | 2 % of V_T (8 mV) for offset and kickback | -6.0 | -6.9 | -6.8 | -8.2 | -4.7 | -6.1 | miss at 1 |

## Findings

- **Ring bench.** At ff_hot_lv and ff_hot_rcslow ngspice stopped with "timestep too small" in an npn13G2 of the core (xcore.xq1a) during the coarse first phase of `benches/ring.sp` (trapezoidal, reltol 1e-2), so no figure was taken there. The startup bench, which runs the same circuit at reltol 1e-3, completed at both. A second run of the ring bench at the six crossings with the extracted core (`signoff sim crossed/crossed.toml ring`, not part of `make crossed`) completed at ff_hot_lv and ff_hot_rcslow but stopped the same way at ss_hot_rcfast (5.40 ns), so the failure is not tied to one corner. It is the failure of `doc/notes/cal-trap-timestep.md`. The ring decks have since moved to Gear, and the extracted ring then completed at all three of those crossings, with f3 of 131.99 GHz (ff_hot_lv), 122.43 GHz (ff_hot_rcslow) and 129.07 GHz (ss_hot_rcfast) at code 16 (`signoff sim crossed/crossed.toml ring`, extracted core, L_d 26.7 pH).
- **f3.** The schematic core runs fast because its coils are tuned for the drawn core, so the 135 GHz of the rcfast crossings says little about the row. Two later runs of the ring bench used L_d of 26.7 pH, a change made while `make crossed` ran, which lowers f3 by about 0.6 %. On the schematic they give 124.5 GHz at ss_cold and 138.1 GHz at ff_hot (`signoff sim crossed/crossed.toml ring --schematic` at the two locked corners). With the extracted core they give 120.3 (ss_cold_hv), 132.0 (ff_hot_lv), 129.4 (ss_cold_rcfast), 123.1 (ff_cold_rcslow) and 122.4 GHz (ff_hot_rcslow) at code 16, all inside 118 to 134 GHz (`signoff sim crossed/crossed.toml ring` at the six crossings).
- **DAC.** tau is 0.52 to 0.54 ns at the three hot crossings, as at the locked ss_hot corner (0.52 ns), and the supply current misses its budget everywhere. Neither is new to the crossings, and both are tied to the master current (see `doc/notes/dac-supply-current.md`). The residual at the strobe stays within 0.21 LSB.
- **Detector.** Before the change of `doc/notes/detector-crossed-trip.md`, the trip was +2.90 % at ss_cold_rcfast, -1.77 % (-2.01 % with unequal stages) at ff_cold_rcslow and -2.91 % (-3.17 %) at ff_hot_rcslow. After it, the worst crossings are ss_hot_rcfast (+1.82 %) and ff_cold_rcslow (-1.72 %).
- **Comparator.** The offset at ss_hot_rcfast is -8.2 mV, 2.1 % of V_T. The same bench and blocks give -5.4 to -7.5 mV at the five locked corners (`signoff sim crossed/crossed.toml comparator` at the locked corners, schematic), so the crossing adds about 1.4 mV to the kickback offset of `doc/notes/comparator-detector-kickback.md`.
