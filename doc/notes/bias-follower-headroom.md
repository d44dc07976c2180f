# gt_bias: an NMOS follower has no headroom at ss_cold

## What was seen

The plan forces VREF across R1 with an OTA and an NMOS follower whose drain feeds the PMOS reference diode of the output mirrors. A 50 uA PMOS diode at ss_cold needs a V_SG of 0.56 to 0.64 V for any practical width, so its drain sits at 0.50 to 0.58 V when VCC is 1.14 V. That is below the follower source at 0.60 V, and the follower cannot conduct.

## Cause

VREF (0.6 V) plus a saturated follower plus a PMOS V_SG must fit under the lowest supply. At ss_cold this needs about 1.35 V.

## Fix

The OTA drives the common gate line OG of the PMOS mirror, and one PMOS unit of that mirror is the pass device into R1. The OTA has an NMOS input pair, which works at a 0.6 V common mode. The pass device sees 0.27 V of V_SD at ss_cold and stays saturated. The port behaviour is the one the port contract gives.
