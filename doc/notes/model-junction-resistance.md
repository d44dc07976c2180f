# Model: ideal junctions put P3 9 dB high

Cause. The first cut of the steady-state model took each stage as an ideal exponential junction, so the summed emitter current at X carried 2 I_3(x) / I_0(x) of the tail, and it read the node's impedance from an .ac run of the whole circuit at its operating point (2.27 ohm at 126 GHz, tt, code 16). With the base amplitude of a transistor run (0.487 V, x = 18.8), that put 76 mV of third harmonic at X, and with the output transfer of the same .ac run (7.4 at 126 GHz) P3 near +4 dBm. The transistor run at the same corner and code read 25.2 mV at X and -4.7 dBm at the load (an exploratory copy of the `ring` deck that also saved X, BQ and the bases). The same ideal junction also got the amplitude wrong the other way. The ring-mode loop gain at the operating point is only 4.2, and an ideal junction compresses to a quarter of its g_m at x = 6.9, so the loop condition gave a base amplitude of 0.18 V against 0.487 V.

Both errors have one cause. An npn13G2 unit at 1.2 mA, a sixth of a stage at code 16, shows a DC transconductance of 20 mS against I_C / U_T = 46 mS, because about 28 ohm of emitter and base resistance sit in series with the junction. A stage of six units has 4.6 ohm, which is four times U_T / I_T. It softens the switching of the three stages, lowers the third harmonic of the current at X, and raises the emitters' impedance at X from about 1 ohm to about 6 ohm. The small-signal impedance of the core at X (9.2 - j4 ohm at 126 GHz) also held the operating point's base network, which the large-signal emitters do not present.

Fix. Each stage is now an exponential junction with a series resistance, i = I_s w exp((v - v_X - R i / w) / (n U_T)), solved with the Wright omega function. The `unit_dc` run of the model bench gives n U_T and R of one unit from its I-V around the stage's current (27.2 mV and 27.6 ohm at tt). The Norton source at X is the summed emitter current with X held, and its conductance is the time-averaged sum of the stages' small-signal conductances. The load at X is measured with the core split off by a series injection (`combiner_ac`), so the core's own impedance is not counted twice. With R = 0 the model still gives the Bessel ratio, which a test holds against tabulated values. At tt the model bench now reads P3 0.87 dB above the transistors (extracted core, code 20).
