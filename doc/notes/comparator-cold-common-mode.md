# gt_comparator does not regenerate at ss_cold with its input near 0.34 V

Cause. In the first version of the power-on bench INN sat at 0.30 of VDDD, 0.34 V at ss_cold, with INP 22 mV above it. The StrongARM's outputs DN and DP rose only to 0.46 V in each evaluation and never regenerated, so CMP stayed low and the search ended at code 31 at ss_cold, while the four other corners found code 0 (`power_on`, schematic). At 1.14 V and -40 C the PMOS tail, the PMOS input pair and the PMOS cross-coupled pair leave DN and DP too little room to pass the NMOS latch's threshold once the input common mode rises toward 0.35 V. The comparator's range was meant to reach 0.55 V.

In the circuit the replica holds the comparator's input common mode at about 0.25 V at ss_cold and 0.49 V at ff_hot, where the comparator bench shows clean decisions, so the calibration is not affected.

Fix. The power-on bench now holds INN at 0.20 of VDDD, near the replica's level at ss_cold, and finds code 0 at every corner. The comparator itself was not changed. Its upper input range at ss_cold stands in `signoff/pending` as `comparator_input_range`.
