# gt_comparator: offset that did not shrink with device area

## What was seen

The first sizes gave an offset sigma of 4.4 mV over the first 13 mismatch samples, too close to the 5 mV limit. Doubling the input pair and the latch devices brought it only to 3.6 mV over 30 samples, and a fourfold input pair still gave about 4.6 mV over the first four samples. The same seeds gave nearly the same offsets in every version.

A weak tail (W/L = 1/0.5 um) lowered the share of the latch devices, but the decision for inputs below 1 mV then took 5.1 ns at ss_cold, and CMP changed after the rising edge.

## Cause

The kit draws the threshold of each instance with a sigma that falls with its area, but its length with a sigma of 2 nm whatever the size. In a nominal run, lengthening one input device by 2 nm moved the trip point by 1.2 mV, and one PMOS cross-coupled device by 1.1 mV. One wide device with many fingers is one draw, so widening it does not help.

The weak tail starves the PMOS side of the latch during regeneration, which is why it was slow.

## Fix

- The input pair is eight separate 4/0.5 um devices a side, and the PMOS cross-coupled pair four separate 2/0.4 um devices a side. Their length errors average.
- The tail stays at 2/0.13 um for speed, and the NMOS latch pair at 2/0.6 um.

The offset sigma and decision times that result are in the block notes.
