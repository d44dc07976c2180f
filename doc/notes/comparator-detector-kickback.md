# gt_comparator: kickback held longer on DET than on REP

## What was seen

The comparator testbench used to feed both inputs from equal stand-ins of the detector (3.3 kohm from a 0.3 pF hold, charged through 10 kohm) at a fixed 0.30 V. With the inputs made by gt_bias and gt_detector themselves, the trip point at tt moved from -0.19 mV (the stand-ins at the same 0.364 V common mode) to -8.38 mV, and it lies between -7.1 and -10.3 mV at the five corners (`signoff sim` of comparator, schematic). The mismatch spread did not grow: the sigma over 30 samples at tt is 1.68 mV, against 2.31 mV with the stand-ins at 0.30 V.

## Cause

When CLK falls, the tail of the PMOS input pair rises and couples charge into both gates. The detector holds behind DET are pulled down only by their 10 uA sinks, while the replica holds behind REP have 85 uA sinks, so the kick stays longer on DET. At tt, DET - REP rises by up to 50 mV during the low phase, and part of it is still there at the next rising edge. A decision near the trip point takes 2 ns or more, so the kick pushes it towards CMP = 1 while it regenerates.

## Effect and fix

The search settles where the comparator trips, so the swing ends some 7 to 10 mV of DET below its target, about 1.8 to 2.6 % of V_T against the 2 % planned for the comparator's systematic offset and kickback. The whole-circuit calibration run uses the same blocks, so its swing error holds this shift. No block has been changed for it yet. Equal sinks on both sides, larger holds and a preamplifier in front of the latch are the candidates, at a cost in detector current, settling time or comparator power, and none of them has been simulated.

Later change. The detector's sinks were raised to 15 uA and the replica's lowered to 80 uA (see the detector notes), so the DET holds now discharge faster. The offset without mismatch is -5.4 to -7.5 mV at the five corners and -8.2 mV at the ss_hot_rcfast crossing (`make crossed`, schematic), still over the 2 % budget at that crossing, which stands in `signoff/pending`.

Fix. The StrongARM now decides faster (8 um tail, cross-coupled pairs at 0.2 and 0.25 um), so its evaluation kicks the holds for a shorter time. The offset without mismatch is -3.4 to -4.9 mV at the five corners, at most 1.23 % of V_T, and the sigma over 30 samples is 2.08 mV (`signoff sim` of comparator, schematic). The crossed corners were not run again.
