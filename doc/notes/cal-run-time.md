# Run time of the calibration deck

Cause. The `cal` deck simulates 71.5 ns of a 42 GHz ring with the whole analog circuit (about 190 PSP devices, 30 npn13G2 and 40 kit resistors) and the logic in d_cosim. The first version, with Gear at reltol 1e-4 and 0.5 ps steps, had not finished after 30 minutes of CPU and was stopped by signoff's time-out. Two things set the cost:

- Device evaluation takes about 85 % of the run, 2 to 3 ms per Newton iteration.
- Any XSPICE instance in the circuit, even one idle adc_bridge, made ngspice take about 1.6 times as many steps in exploratory copies of the `ring` deck (schematic, not kept) (0.3 ps on average in the ring), with about a fifth of them rejected. trtol and itl4 had no effect on this; reltol did.

Fix. Trapezoidal integration at reltol 3e-3 with a 2 ps step limit. On a copy of the `ring` deck with one idle bridge (exploratory, schematic) this read f3 0.16 % and P3 0.4 dB low, and the swing 1.5 % low, against a 0.5 ps Gear run at reltol 1e-4, with 55 % of the steps. The enable and the first clock edge were moved to 0.5 and 1 ns, which takes 6.5 ns off the run. The time of one run on one core is recorded in `doc/review-runs.md`. It does not meet the 8 minutes of the plan, so that aim stays open in `signoff/pending`.
