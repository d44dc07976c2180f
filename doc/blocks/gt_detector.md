# gt_detector

gt_detector compares the core swing with the target V_T = VR - VD. Each collector drives its own npn13G2 emitter follower through a coupling MIM C_s, and each follower charges its own hold MIM, so the three holds are peak detectors. Three equal rppd resistors average the holds into DET. Three replica followers with their bases near VR run at 5.3 times the detector current density, and their emitters are averaged the same way into REP. DET crosses REP when the mean collector peak amplitude equals V_T.

## Design

- A follower conducts only near its peak, so its hold sits below the base peak by V_BE at the mean current plus about U_T ln sqrt(2 pi A / U_T). The replica runs 80 uA against 15 uA in equal Nx = 1 devices and subtracts U_T ln 5.3. The difference of the two terms is then stationary in temperature near A = 0.4 V, and the trip moves by at most 0.4 % of V_T between -40 and 85 C. The constant rest is taken up by the base shift below.
- C_s is 300 fF, about 50 times the follower input capacitance with its bias resistor. The base then sees 98 % of the collector swing. The tank sees C_s in series with the follower input, about 6 fF per collector.
- The remaining divider loss, the peak shortfall left over by N, the mean of the hold ripple and the collectors' harmonics are made up by a shift of the replica bases. At the working swing the collectors carry 2 to 4 % of second and third harmonic, which flattens each positive peak by about 3 % of the fundamental (see the note on collector harmonics). A 10 uA copy of IDET and the replica base currents flow through an rppd of 0.5 by 6.1 um from VR. The shift is a mirrored I0 in an rppd, like V_T itself, so it follows V_T over the resistor corners.
- The detector bases are biased from VD through 5.15 kohm rppd, about 1.6 ns with C_s. The base-emitter junction rectifies part of the swing, so the mean base level follows the amplitude through this time constant. VD itself sits on 800 ohm in gt_bias (see the note on VD settling).
- Each hold MIM is 0.1 pF with a 15 uA NMOS sink, so a falling hold slews at 150 mV/ns. The sinks use L = 1 um and stay saturated at 0.15 V when cold.
- Both dividers that set the trip are ratios of npn13G2 capacitance to MIM: C_s against the follower input, and the hold against the base-emitter capacitance, which carries part of the base swing onto the hold. They move the trip when the MIM corner and the npn13G2 corner part, by about 1 % at each end (see the crossed corners in `doc/crossed.md`).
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
| Detector followers | 3 x 15 uA |
| Replica followers | 3 x 80 uA |
| Replica base shift | 10 uA |
| Total from VCC | 0.295 mA |

The 50 uA of IDET is counted in gt_bias.

## Trip test

The testbench (`benches/detector.sp`) drives C1 to C3 from three 42 GHz sources at VCC, 120 degrees apart, each through 50 ohm with 40 fF at the pin. Each source carries the collector's own second to fourth harmonics, taken from a ring run at tt and scaled so that the pins see them (`wave` = 1, the default), or a pure sine (`wave` = 0). The sources grow from zero over the first nanosecond, so the operating point sees every collector at VCC, as the circuit does before enable. VR, VD and IDET come from gt_bias, fed with VREF through 1 kohm, so V_T is 0.400 V. The other outputs of gt_bias see stand-ins of their loads. DET and REP are loaded by 15 fF for the comparator gates.

Each case runs three 8 ns transients: two amplitudes that bracket the trip, then one at the secant estimate. Every run takes the mean fundamental amplitude of the three pins and the mean of DET - REP over its last nanosecond (42 periods). The trip is the pin amplitude at which DET - REP crosses zero, found from the last run and the nearer bracket. The error is taken against the VR - VD present in the same run. The stage amplitudes are equal in the first case and 1.05, 1.0, 0.95 times and 0.95, 1.0, 1.05 times the mean in the other two.

Two last runs of 18 ns drop the amplitude from 1.1 to 0.9 times the trip in 0.2 ns, and raise it from 0.9 to 1.1 times. DET is timed to 37 % and to 5 % of its fall, and DET - REP to within 0.5 mV of its mean over the last nanosecond, from the end of the ramp.

| Figure | Meaning |
|---|---|
| trip_mv | mean fundamental amplitude at the pins at DET = REP |
| vt_mv | VR - VD present |
| trip_error_pct | trip against V_T, equal stages |
| trip_error_pct_105_95, trip_error_pct_95_105 | the same with unequal stages, both orders |
| balance_v | DET at balance |
| det_tau_ns | DET fall to 37 % after the amplitude step |
| det_settle_ns | DET fall to 5 % after the amplitude step |
| det_rep_settle_fall_ns | DET - REP within 0.5 mV after the fall |
| det_rep_settle_rise_ns | DET - REP within 0.5 mV after the rise |

## Results

`make detector` runs the testbench at the five corners with `signoff sim` and writes the table below. The figures are from the schematic.

<!-- detector corners begin -->
| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| trip_mv | 402.2 | 398.4 | 401.5 | 401.2 | 402.9 |
| vt_mv | 401.1 | 395.5 | 399.4 | 402.6 | 403.8 |
| trip_error_pct | 0.269 | 0.7395 | 0.5237 | -0.3395 | -0.2103 |
| trip_error_pct_105_95 | 0.2404 | 0.7109 | 0.4909 | -0.3629 | -0.2389 |
| trip_error_pct_95_105 | 0.2404 | 0.7109 | 0.4909 | -0.3629 | -0.2389 |
| balance_v | 0.3671 | 0.2411 | 0.3607 | 0.3638 | 0.4886 |
| det_tau_ns | 0.4669 | 0.5517 | 0.6099 | 0.3452 | 0.3951 |
| det_settle_ns | 1.012 | 1.156 | 1.371 | 0.7172 | 0.8735 |
| det_rep_settle_fall_ns | 1.267 | 1.428 | 1.816 | 0.8319 | 1.086 |
| det_rep_settle_rise_ns | 0.7724 | 0.8032 | 1.12 | 1.036 | 0.7221 |
<!-- detector corners end -->

The table comes from `signoff sim` of the testbench at the five corners with the collectors' harmonics (wave = 1), schematic. With V_T = 0.400 V from gt_bias, the trip lies between -0.4 % and +0.7 % of V_T over the five corners, inside the 2 % budget. It follows the mean of unequal stages in both orders to within 0.03 %, and DET at balance lies between 0.24 and 0.49 V. At ss_hot DET needs 1.37 ns to come within 5 % after a 20 % fall in swing, inside the 1.5 ns allowance of the half cycle. DET - REP comes within 0.5 mV of its final value 0.72 to 1.12 ns after a rise of the swing and 0.83 to 1.82 ns after a fall, where the hold's own discharge sets the time. Before VD was made stiff and the base resistors shortened, the rise took 4.3 ns at tt (see the note on VD settling).

On pure sines (wave = 0) the detector trips 2.3 % below V_T at tt and 1.9 % below at ss_hot, by the collectors' peak compression that the replica shift now makes up (see the note on collector harmonics).

The ss corners trip about 1 % above the ff corners at the same temperature, because the npn13G2 capacitances move the two dividers. At the six crossed corners, where the MIM corner runs against the npn13G2 corner, the trip lies between -1.38 % (ff_cold_rcslow) and +1.87 % (ss_cold_rcfast), with unequal stages within 0.03 % of equal ones. DET - REP settles within 0.5 mV in 0.59 to 1.95 ns after a rise (the longest at ss_cold_hv) and 0.94 to 1.62 ns after a fall (`signoff sim crossed/crossed.toml detector --schematic` at the six crossings, collectors' waveform).
