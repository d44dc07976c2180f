# Ring start in the residue bench

The first runs of `make core-residue` used the ring bench's own run phases: Gear at reltol 3e-3 with steps up to 4 ps until 7.5 ns, then trapezoidal at reltol 2e-5 over the 1 ns FFT window that ends at 9 ns. With the emitter and collector paths of the provisional table in (19 pH and 4 pH, 0.5 ohm each), the ring did not start in the Gear phase at ss_hot. The collector swing was still 0.1 mV at 7 ns and grew only after the switch to trapezoidal integration, so the window caught a ring that was still settling. That run read f3 118.31 GHz and P3 -12.97 dBm.

| Ring at code 16, Gear's longest step | Swing over 4 to 5 ns (mV) | 5 to 6 ns | 6 to 7 ns | 8 to 9 ns |
|---|---|---|---|---|
| ss_hot, with the residue, 4 ps | 0.2 | 0.1 | 0.1 | 383.8 |
| ss_hot, extracted, 4 ps | 3.0 | 29.8 | 337.8 | 353.4 |
| ss_cold, with the residue, 4 ps | 2.7 | 33.7 | 399.9 | 406.4 |
| ss_hot, with the residue, 1 ps | 391.7 | 369.1 | 366.0 | 376.6 |

## Cause

Gear integration damps an oscillation, and more so at long steps. Each 19 pH emitter path is about 5 ohm at 42 GHz against 1/g_m of about 4.3 ohm, so it takes much of the stage's small-signal gain. At ss_hot the ring's growth that is left was smaller than Gear's damping at 4 ps, and the ring stayed at rest until the trapezoidal phase.

## Fix

The residue deck runs the same phases with Gear's step held at 1 ps (`benches/residue_run.inc`), for both of its netlists. The ring then starts by 5 ns at ss_hot, and a run at 0.5 ps gave the same f3 (118.329 GHz) and P3 (-13.87 dBm). The ss_hot run with the residue took 121 CPU-seconds at 1 ps.

Note that the signed-off ring bench (`benches/core_ring.sp`) keeps its 4 ps steps, and on the extraction alone its ring starts only at about 6 ns at ss_hot. A core with less gain to spare would meet the same failure there.

## Step check

At ss_hot with the residue, runs with every step held at 0.25 ps and at 0.1 ps (the window at reltol 2e-5, as in the bench) read f3 118.329 and 118.326 GHz and P3 -13.84 and -13.79 dBm, against the bench's 118.329 GHz and -13.87 dBm. A run at 0.1 ps with the window at reltol 1e-4 read 118.28 GHz and -13.49 dBm. With the residue in, the window's reltol matters more than its step, and 1e-4 is too loose for it.
