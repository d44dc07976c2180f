# gt_bias: V_T came out 9 % high

## What was seen

The first cut mirrored I0 into the R_T sink through a plain NMOS mirror. V_T was 0.328 V at tt against 0.300 V, although R_T is exactly half of R1.

## Cause

The sink drain sits at VD, 0.81 to 0.92 V, while its reference diode sits at 0.44 to 0.47 V. The kit's lv NMOS near threshold has a large output conductance. At W/L = 20/4 the current rose 8 % between 0.4 and 0.9 V of V_DS. The PMOS copy that feeds the NMOS reference added about 1 % more, because its drain sat 0.3 V above the drain of the pass device.

## Fix

- A second diode (XMC0) is stacked on the NMOS reference, and its gate biases a cascode (XMC2) on the V_T sink. The sink drain then sits within 10 mV of the reference diode at every corner.
- An rppd of 5 kohm (XRS) between the pass device and R1 lifts the pass drain to about 0.85 V, close to the drain of the PMOS copy (0.71 to 0.89 V).

V_T now lies between 296.9 and 303.1 mV over the five corners. IDAC stays on a plain mirror, because the DAC diode can be as low as 0.5 V and a cascode would not fit. The calibration absorbs its few percent of error.
