# gt_detector: settling within the 1.5 ns share of the half cycle

## What was seen

After a 20 % fall in swing, DET needed 2.00 ns at ss_hot to come within 5 % of its new level (`make detector`, schematic), against the 1.5 ns that the half cycle leaves for the detector. The other corners took 1.0 to 1.7 ns.

## Testbench start

The three collector sines used to start at full amplitude, so the operating point saw C2 at VCC - 0.87 A and C3 at VCC + 0.87 A, and the coupling MIMs started with that charge. The charge leaves through the 20 kohm base resistors, and until it has gone the three holds differ. With C_s at 200 fF they still differed by 190 mV at the step. The sines now grow from zero over the first nanosecond. With C_s at 100 fF the old start did little harm: the old detector reads 1.98 ns at ss_hot with the new start instead of 2.00 ns, so the miss was real (`signoff sim` of the detector bench at ss_hot, schematic).

## Cause

The hold does not fall at its slew rate. The follower keeps conducting near each peak while the hold comes down, so the fall is close to an exponential, with a time constant (det_tau_ns) of 0.5 to 0.9 ns at 10 uA over the corners. It shortens only with more sink current per hold capacitance.

## Attempts

All figures are from `signoff sim` of `benches/detector.sp` (schematic) with the new start of the sines.

| Attempt | Sinks | Replica | C_s | det_settle_ns at ss_hot | Trip error, five corners |
|---|---|---|---|---|---|
| previous design | 10 uA | 85 uA | 100 fF | 1.98 | -0.6 % at ss_hot |
| 1 | 15 uA | 77.5 uA | 200 fF | 1.42 | -0.1 % to +1.3 % |
| 2, kept | 15 uA | 80 uA | 300 fF | 1.41 | -0.7 % to +0.7 % |

Attempt 1 took the replica current down to keep the detector within its 0.3 mA, which also moved N towards the value where the shortfall is stationary in temperature. Attempt 2 adds the larger C_s and the shorter shift resistor of `doc/notes/detector-crossed-trip.md`. The detector still draws 0.295 mA from VCC.

## Result

DET settles within 5 % in 0.75 to 1.41 ns at the five corners and in 0.85 to 1.26 ns at the six crossings, so the 1.5 ns share is met with 0.09 ns to spare at ss_hot (`make detector` and `make crossed`, schematic). A smaller hold would give more margin, but it raises the base-emitter divider and with it the corner spread of the trip.
