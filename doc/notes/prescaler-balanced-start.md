# Prescaler testbench: the divider rests at its balanced point

A divider of CML latches has a balanced solution in which every differential output is zero. In a simulation without mismatch the operating point lands on it, and a symmetric clock keeps every stage there, so the first runs showed no division at all (outputs of a few microvolts while the clock toggled).

In silicon, offsets and noise push each stage off that point at once. The testbench gives each stage's master output an initial condition 0.25 V below VCC, which the operating point holds and the transient then releases. A stage that cannot divide still fails, because it loses that state within a few cycles.
