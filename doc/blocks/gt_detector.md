# gt_detector

gt_detector compares the core swing with the target V_T = VR - VD. Each collector drives its own npn13G2 emitter follower through a coupling MIM C_s, and each follower charges its own hold MIM, so the three holds are peak detectors. Three equal rppd resistors average the holds into DET. Three replica followers with their bases near VR run at 8.5 times the detector current density, and their emitters are averaged the same way into REP. DET crosses REP when the mean collector peak amplitude equals V_T.

## Design

- A follower conducts only near its peak, so its hold sits below the base peak by V_BE at the mean current plus about U_T ln sqrt(2 pi A / U_T). At A = 0.3 V this is U_T ln 8.5 at 27 C and moves between U_T ln 7.8 (85 C) and U_T ln 9.7 (-40 C). The replica runs 85 uA against 10 uA in equal Nx = 1 devices, so it subtracts U_T ln 8.5 and the leftover is within 3 mV over temperature.
- C_s is 100 fF, about 16 times the follower input capacitance with its bias resistor. The base then sees 94 % of the collector swing. The tank sees C_s in series with the follower input, about 6 fF per collector.
- The remaining divider loss, and the mean of the hold ripple, are made up by a shift of the replica bases. A 10 uA copy of IDET and the replica base currents flow through a 1.9 kohm rppd from VR, which holds the bases about 25 mV below VR. The shift is a mirrored I0 in an rppd, like V_T itself, so it follows V_T over the resistor corners.
- The detector bases are biased from VD through 20 kohm rppd. VR supplies 13 to 13.6 uA over the corners, 10 uA for the shift sink and the rest as replica base current.
- Each hold MIM is 0.1 pF with a 10 uA NMOS sink, so a falling hold slews at 100 mV/ns. The sinks use L = 1 um and stay saturated at 0.15 V when cold.
- DET and REP each see three 10 kohm rppd from three 0.1 pF holds (Thevenin 3.3 kohm and 0.3 pF).

## Ports

| Port | Direction | Notes |
|---|---|---|
| VCC, VSS | supply | 1.14 to 1.26 V |
| C1, C2, C3 | in | core collectors, AC coupled |
| VD | in | detector base bias, VR - V_T |
| VR | in | replica base bias, about VCC - 10 mV |
| IDET | in | NMOS reference diode, gt_bias sources 50 uA |
| DET | out | averaged detector holds, comparator INP |
| REP | out | averaged replica holds, comparator INN |

## Currents

| Branch | Current |
|---|---|
| Detector followers | 3 x 10 uA |
| Replica followers | 3 x 85 uA |
| Replica base shift | 10 uA |
| Total from VCC | 0.295 mA |

The 50 uA of IDET is counted in gt_bias.

## Trip test

The testbench (`benches/detector.sp`) drives C1 to C3 from three 42 GHz sines at VCC, 120 degrees apart, each through 50 ohm with 40 fF at the pin. VR, VD and IDET come from gt_bias, fed with VREF through 1 kohm, so V_T is 0.400 V. The other outputs of gt_bias see stand-ins of their loads. DET and REP are loaded by 15 fF for the comparator gates.

Each case runs three 8 ns transients: two amplitudes that bracket the trip, then one at the secant estimate. Every run takes the mean peak amplitude of the three pins and the mean of DET - REP over its last nanosecond. The trip is the pin amplitude at which DET - REP crosses zero, found from the last run and the nearer bracket. The error is taken against the VR - VD present in the same run. The stage amplitudes are equal in the first case and 1.05, 1.0, 0.95 times and 0.95, 1.0, 1.05 times the mean in the other two.

A last run drops the amplitude from 1.1 to 0.9 times the trip in 0.2 ns, and DET is timed to 37 % and to 5 % of its fall.

| Figure | Meaning |
|---|---|
| trip_mv | mean collector peak amplitude at DET = REP |
| vt_mv | VR - VD present |
| trip_error_pct | trip against V_T, equal stages |
| trip_error_pct_105_95, trip_error_pct_95_105 | the same with unequal stages, both orders |
| balance_v | DET at balance |
| det_tau_ns | DET fall to 37 % after the amplitude step |
| det_settle_ns | DET fall to 5 % after the amplitude step |

## Results

`make detector` runs the testbench at the five corners with `signoff sim` and writes the table below. The figures are from the schematic.

<!-- detector corners begin -->
| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| trip_mv | 399.8 | 398.1 | 396.8 | 402 | 398.8 |
| vt_mv | 400.5 | 394.8 | 399.1 | 401.9 | 403.3 |
| trip_error_pct | -0.17 | 0.8581 | -0.5911 | 0.02973 | -1.125 |
| trip_error_pct_105_95 | -0.389 | 0.5875 | -0.895 | -0.1274 | -1.303 |
| trip_error_pct_95_105 | -0.05484 | 1.016 | -0.4051 | 0.09937 | -1.045 |
| balance_v | 0.369 | 0.2434 | 0.3623 | 0.3663 | 0.4903 |
| det_tau_ns | 0.6636 | 0.7972 | 0.8716 | 0.4895 | 0.5544 |
| det_settle_ns | 1.459 | 1.698 | 2.001 | 1.022 | 1.246 |
<!-- detector corners end -->

With V_T = 0.400 V from gt_bias, the trip lies between -1.3 % and +1.0 % of V_T over the five corners, inside the 2 % budget. It follows the mean of unequal stages in both orders to within 0.4 %, and DET at balance lies between 0.24 and 0.49 V. At ss_hot DET needs 2.0 ns to come within 5 % after a 20 % fall in swing, so the 1.5 ns allowance of the half cycle is missed there. DAC, ring and detector then need about 5.5 ns against the 5 ns half cycle, and a decision at ss_hot can see DET a few percent of one code step short of its final value.

The spread comes from two sources:

- U_T ln N does not follow the peak shortfall exactly over temperature, which leaves the cold corners high and the hot corners low by about 3 mV each.
- The MIM and junction corners move the C_s divider, which puts the ff corners about 1 % above the ss corners.

The shortfall term is flat in temperature when ln N is 0.5 less than its present value, that is N near 5.2 instead of 8.5. That setting leaves a constant offset of about 13 mV, which the replica base shift can take up. It would also free about 100 uA of replica current, which could go into the detector sinks and shorten the settling. This has not been run yet.
