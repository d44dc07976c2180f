# f3 below the limit at ss_hot on the extracted core

Cause. The drawn wiring holds more capacitance than the schematic's estimates. The extraction puts 22.1 fF on each collector (estimate 8 fF), 13.9 fF on each base (estimate 4 fF) and 7.0 fF on each coil port (estimate 3 fF). The largest parts are the collector and base ladders under the combiner metal (8.7 and 4.5 fF to X) and the base and coil-port lines under the tank's ground plate. With L_d at 28.6 pH the ring testbench at the reset code gave 116.07 GHz at ss_hot and 128.67 GHz at ff_cold (`signoff sim signoff/gt_core.toml ring`, extracted), so ss_hot missed 118 GHz by 1.9 GHz.

Fix. The fixed wiring capacitance also narrows the spread over corners (ff_cold over ss_hot is 10.9 % apart, against 12.1 % in the schematic runs of `make sweep` at code 16), so L_d alone can centre f3. It was trimmed in 0.1 pH steps until the margins at ss_hot and ff_cold were equal:

| L_d (pH) | ss_hot f3 (GHz) | ff_cold f3 (GHz) |
|---|---|---|
| 28.6 | 116.07 | 128.67 |
| 27.0 | 118.80 | 131.20 |
| 26.4 | 119.88 | 132.18 |

At 26.4 pH the margins are 1.88 GHz at ss_hot and 1.82 GHz at ff_cold. The sensitivity is about 1.7 GHz per pH, so 26.3 and 26.5 pH leave the two margins 0.4 and 0.3 GHz apart.

These runs used the first-cut ring deck (trapezoidal at reltol 1e-3), which reads f3 about 0.3 % low against a fixed-step reference. With the ring deck's new FFT settings (see the review runs for R13), 26.4 pH gave 120.23 GHz at ss_hot and 132.53 GHz at ff_cold, and `cal` at the codes the search picks gave margins of 2.07 GHz (ss_hot) and 0.77 GHz (ff_cold). L_d was therefore trimmed once more, to 26.7 pH, for near-equal margins at the searched codes: 1.55 GHz at ss_hot (code 31) and 1.14 GHz at ff_cold (code 5) in CI's `signoff run`, and 1.67 and 1.98 GHz at the reset code (`ring` of `signoff/gt_core.toml` in CI).

