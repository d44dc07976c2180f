# gt_detector: coupling divider moved the trip by 14 %

## What was seen

With C_s = 40 fF the base amplitude was 0.867 of the collector amplitude, and the trip came out near 0.34 V against V_T = 0.30 V at tt.

## Cause

The follower input is about 6 fF once the bias resistor and the collector-base junction are counted, not the 3 fF of the emitter junction alone. C_s of 40 fF is only seven times that. The replica cannot see this loss, so it shows in full as a gain error.

## Fix

- C_s is now 100 fF, which brings the base amplitude to 0.94 of the collector amplitude. The tank load is C_s in series with the follower input, so it stays near 6 fF.
- The replica bases are moved down by about 6 % of V_T through a 10 uA copy of IDET in an rppd, which tracks V_T over the resistor corners.

The rest of the spread over corners comes from the MIM and junction corners, which move the divider by about 1 % of V_T, and from U_T ln N, which is about 3 mV off at the temperature ends.
