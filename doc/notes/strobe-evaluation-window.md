# Comparator strobe too short to decide

## What was seen

In the power-on bench the comparator input is below target while the reset is held and 22 to 30 mV above it after the release, so every decision after the release should be 1 and the search should end at code 00000. At all five corners the search ends at 11111 instead. CMP never leaves the 0 that it held during the ramp (its highest value after the release is under 1 mV), and the StrongARM outputs DN and DP never regenerate (`signoff sim` of `power_on`, schematic, one run a corner):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| CLKC low, first strobe after release (ns) | 0.723 | 0.876 | 1.043 | 0.536 | 0.658 |
| INP - INN, mean from release to DONE (mV) | 23.6 | 22.2 | 22.3 | 29.5 | 28.8 |
| highest DN after release (V) | 0.286 | 0.184 | 0.289 | 0.305 | 0.395 |
| highest DP after release (V) | 0.303 | 0.214 | 0.308 | 0.324 | 0.421 |
| code found | 31 | 31 | 31 | 31 | 31 |

## Cause

The StrongARM evaluates only while CLKC is low. gt_cal_io now makes CLKC from an XNOR of the buffered clock and its copy delayed by two sg13g2_dlygate4sd3_1 cells, so each evaluation phase lasts the delay of those two cells, 0.54 to 1.04 ns over the corners. In the comparator's own bench, with 5 ns evaluation phases, the slowest decisions near the trip point took 1.65 ns (ff_cold) to 3.50 ns (ss_hot) from the CLK fall to the CMP change (gt_comparator block note, Results). In the shorter phase DN and DP only climb together to 0.2 to 0.4 V before the reset pulls them down again. The NMOS latch pair never takes over, the NOR latch sees its hold state, and CMP keeps its last value.

The smoke bench of the logic alone cannot show this, because its CMP comes from a bench source. The calibration bench drives the same comparator through the same strobe, and it was not run here.

## Fix

Not made here, because gt_cal_io and gt_comparator belong to other work. The evaluation phase must be longer than the comparator's slowest decision at every corner, 3.5 ns at ss_hot, with margin, or the comparator must regenerate within the phase that the strobe gives. The power-on bench keeps its row on the code found, which fails until then (`signoff/pending`).
