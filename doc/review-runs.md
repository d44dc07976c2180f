# Runs for the design review findings

Each finding of the design review (see `doc/design_review.rst`) has a run. The figures below come from schematic simulations of the first cut, with estimated wire loads and no drawn block. Each line names the make target or bench that made it. Misses are written down as they came out.

## Detector (R1, R2)

`make detector`: three 120-degree 42 GHz sines through 50 ohm and 40 fF into the detector, VR, VD and IDET from gt_bias, amplitude searched for DET = REP. The trip lies between -1.3 % and +1.0 % of V_T (0.400 V) over the five corners, against the 2 % budget. With stage amplitudes of 1.05, 1.0, 0.95 and 0.95, 1.0, 1.05 times the mean, the trip moves by at most 0.4 %, so it follows the mean and not the largest stage. The table is in `doc/blocks/gt_detector.md`.

## Start-up (R3)

`make startup`: the whole circuit from enable at code 16, with no noise source and no mismatch. These runs were made before f0 was raised by 0.7 % (L_d 29 pH, L_b 222 pH).

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| t90 (ns) | 0.49 | 0.72 | 0.78 | 0.35 | 0.38 |
| final swing (mV) | 422 | 408 | 379 | 450 | 429 |

The specification's limit is 2 ns at ss_cold.

## Comparator (R4, R8)

`make comparator-hold` (ff_cold and ss_hot) and the comparator row at every corner count CMP changes while CLK is high: none in any run. `make comparator-cm` gives an offset of 0.02 mV at the ss_cold balance point (0.20 V) and -0.17 mV at the ff_hot balance point (0.45 V), without mismatch. The offset sigma over 30 samples at tt is 2.31 mV. The table is in `doc/blocks/gt_comparator.md`.

## Frequency, swing and P3 against code (R5, R7, R9)

`make sweep` runs the `ring` bench (the analog circuit at a fixed code, 0.5 ps steps) at codes 0, 8, 16, 24 and 31 at the five corners, and writes `doc/sweep.md` and the plot `doc/sweep.png` (scripts/sweep_table.py and scripts/plot_sweep.py). The spread of f3 is set by the MIM corner (see `doc/notes/core-frequency-spread.md`). With the final coils f3 reads 118.5 GHz at ss_hot and code 8, about 0.4 % above the specification's lower limit. The review's aim of 119.5 to 132.5 GHz on the schematic is not met.

The tail drain (node T) stays at 291 mV or more at code 31 at ss_cold, against a V_DSAT near 150 mV from `doc/tables.md`. Swing rises with code at every corner, from 259 to 445 mV at ss_cold, so the target of 400 mV lies inside the DAC range.

## DAC settling (R6)

`make dac-step` at ss_hot and ff_cold, with IDAC from a bench current source. The residual at the strobe is 0.20 LSB for the 16 to 8 step at ss_hot and 0.05 LSB at ff_cold, with tau of 0.52 and 0.43 ns. The table is in `doc/blocks/gt_dac.md`. The DAC draws 4.4 mA at code 16, over its 3.5 mA budget, because the steering keeps every unit flowing.

## Selectivity (R10)

`make selectivity`: an AC current into the combiner node X, with the ring closed and biased at code 16, to the 50 ohm load. The gain at 126 GHz over the gain at 42 GHz is 44.6 dB (tt), 43.1 (ss_cold), 43.6 (ss_hot), 45.9 (ff_cold) and 46.2 dB (ff_hot), against the 25 dB budget.

## Run time (R11)

The `cal` run at tt took 1752 s of wall time and 1700 s of CPU (`signoff sim` of `cal` at tt), with seven other ngspice runs sharing the 8-core machine. That is more than three times the 8 minutes of the plan, so the aim stays open in `signoff/pending`. The cause and what was done are in `doc/notes/cal-run-time.md`. CI prints the wall time of every bench run (`scripts/bench_times.py`). In one whole `signoff run` on the 8-core machine, with twice as many jobs as cores, the 13 cal runs took 2951 to 3849 s of wall time each, and the whole run 3856 s.

## In-phase mode and bias start-up

The `inphase` bench in `signoff run`: the largest in-phase loop gain from 1 to 300 GHz is 0.45 to 0.74 over the five corners at codes 0, 16 and 31 (highest at ff_cold, code 31). `make bias`: after VCC ramps from zero with no initial conditions, I0 reaches 45.0 to 56.2 uA at the five corners, and the loop's phase margin is 71.8 to 79.5 deg.
