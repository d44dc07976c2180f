# Base-collector forward bias at the working swing

Cause. The collectors sit at VCC through L_d and the bases at VBB, which is VCC less the 20 mV of the enable switch, so the two DC levels are nearly equal. At the working swing each stage's base is high while its collector is low: the fundamental of the collector lags the base's inverse by about 50 degrees, the base swings about 1.15 times the collector, and the collector's trough is sharpened by the harmonics of the switched current. The ring bench of gt_core now saves the bases and prints the largest V_BC of the three stages over its 1 ns window (`vbc_peak_mv`). At code 16 on the extracted core:

| Corner | V_BC peak (mV) | Swing (mV) | Tail V_DS (mV) | f3 (GHz) | P3 (dBm) |
|---|---|---|---|---|---|
| tt | 658 | 404 | 429 | 125.70 | -4.7 |
| ss_cold | 663 | 382 | 347 | 120.36 | -9.3 |
| ss_hot | 573 | 355 | 361 | 119.75 | -13.2 |
| ff_cold | 707 | 425 | 503 | 132.07 | 1.7 |
| ff_hot | 644 | 424 | 501 | 132.11 | -1.9 |

On the schematic at ss_cold the base runs from 0.52 to 1.51 V and the collector from 0.71 to 1.52 V. Without the junction the fundamentals alone would put V_BC at about 0.79 V, so the peak of 0.66 V is the junction clamping, and the swing it clamps is why the swing moves little with the code.

## Attempts

Each attempt is a ring run of gt_core at ss_cold on the schematic, the corner where the tails have the least headroom, on a copy of the netlist. The runs are not kept.

| Attempt | Code | V_BC peak (mV) | Swing (mV) | Tail V_DS (mV) | f3 (GHz) | P3 (dBm) |
|---|---|---|---|---|---|---|
| as drawn (L_b 219 pH, C_c 7.3 um, VBB from the switch) | 16 | 666 | 407 | 347 | 124.5 | -8.5 |
| 1. L_b 160 pH, less step-up to the base | 16 | 661 | 431 | 315 | 125.4 | -11.3 |
| 2. VBB about 70 mV lower (50 ohm under the switch, 0.86 kohm to VSS, 1.4 pF decoupling) | 16 | 628 | 430 | 284 | 124.5 | -12.2 |
| 3. VBB about 130 mV lower (108 ohm under the switch) | 16 | 618 | 461 | 227 | 124.5 | -12.8 |
| 3 at the code that gives the working swing | 6 | 601 | 384 | 237 | 124.5 | -15.9 |
| C_c 5.5 um, less base drive | 16 | 635 | 235 | 251 | 128.5 | -20.9 |

Every step that lowers the base's peak also lowers the emitter node, which follows the highest base less V_BE, so the tail's V_DS falls about as fast as V_BC, and the swing that the junction no longer clamps grows, which gives part of the gain back. With the swing held at about 400 mV, V_BC stays near 0.6 V after 130 mV of VBB and 110 mV of tail headroom have gone. To reach 0.5 V the base would have to sit about 0.3 V below the collector, and at ss_cold (VCC 1.14 V, V_BE about 0.97 V, tail V_DSAT about 0.15 V) the supply cannot give that. Lower base drive (attempt 1, and C_c) costs loop gain and P3 without moving the clamp.

Fix. None yet. The design stays as drawn, and `signoff/pending` holds the figure. Meeting about 0.5 V needs a change to the headroom budget of the architecture (a base level set apart from the collector's by more than the tail can spare today, for example a collector feed above VCC or a tail with less V_DSAT), which is larger than the coupling network.
