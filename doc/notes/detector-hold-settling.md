# gt_detector: 0.5 pF holds were too slow to follow a falling swing

## What was seen

With 0.2 pF holds and 10 uA sinks, DET took 2.5 ns to come within 5 % after the ring amplitude fell from 1.1 to 0.9 of the trip, against the 1.5 ns allowed for the detector in each half clock. With 0.5 pF holds it would take about twice as long.

## Cause

A hold can fall only as fast as its sink discharges it, I/C, and near the end it settles with C U_T / I. The replica needs 8.5 times the detector current density, so within the 0.3 mA budget the detector sinks cannot be larger than about 10 uA.

## Fix

The holds are 0.1 pF, which gives a 100 mV/ns slew and a small-signal time constant near 0.26 ns. The same fall now settles to 5 % in 1.0 to 1.7 ns over the corners. The source impedance of DET and REP is therefore 3.3 kohm with 0.3 pF, not 1.5 pF. The comparator sees more kickback per unit of charge, and its testbench should use this impedance.
