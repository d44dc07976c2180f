# gt_detector: VD settled over about 6 ns

## What was seen

The phased calibration deck and a deck at its decision settings throughout reach the same code and cycle count at tt and ss_hot, but at every strobe DET - REP sat 0.3 to 0.7 mV lower in the phased run. Saving the slow nodes in both runs showed that the follower bias line VD sat 0.52 to 0.57 mV low at every strobe, and DET 0.72 to 0.77 mV low, while VR, VTG, IDET and the ring swing agreed within 0.1 mV (`signoff sim` of copies of both decks with more nodes saved, `doc/review-runs.md`, R14). The static decision_phase runs of `doc/notes/detector-decision-gear.md` show VD still moving by 3 mV between 13 and 24.5 ns at a static code.

## Cause

Two slow paths sat between the collectors and DET:

- VD hung from VR on 8 kohm of R_T with 0.6 pF across it, about 5 ns. It carries the followers' base current, which depends on the shape of the collector peaks, so any change of the peaks moved VD for several nanoseconds. The same current through 8 kohm also raised the on-chip V_T, to 404 mV at tt in the circuit against 400.7 mV in the detector testbench.
- Each follower base hangs from VD through 20.6 kohm with the 300 fF coupling MIM, about 6 ns. The base-emitter junction rectifies part of the swing, so the mean base level moves with the amplitude. A run of the detector testbench with the bases saved (tt, amplitude step from 305 to 373 mV at the pins, ngspice run directly on a copy of the deck) showed VD steady once R_T was 800 ohm, while the mean of each base fell by 0.86 mV over the 9 ns after the step and DET with it.

After a rise of the ring amplitude DET - REP therefore took 4.3 ns at tt to come within 0.5 mV of its final value, and 1.7 ns after a fall, where the hold's own discharge dominates.

## Fix

- R_T is 20 rppd units of R1 (ten parallel pairs), 800 ohm, and carries 10 I0 from a cascoded NMOS sink ten units wide. V_T stays 2 VREF / 3, a ratio of like rppd units, and VD now sits on 800 ohm with the 0.6 pF, about 0.5 ns. The base currents now move VD by a tenth as much. The target costs 450 uA more from VCC.
- VR comes from VCC through 8 ohm instead of 80 ohm, so it still sits within 5 mV of VCC with the larger current.
- The detector base resistors are 5.15 kohm (0.5 by 9.7 um) instead of 20.6 kohm, about 1.6 ns with C_s, and the rectified base current moves the base by a quarter as much. The collector sees 0.2 mS more, under 1 % of its load. The static decision_phase run at tt and code 18 (trapezoidal, extracted core) swings 409.3 mV against 411.1 mV before, and the start-up from enable at ss_cold still reaches 90 % in 0.74 ns (`signoff sim` of `startup` at ss_cold, extracted core).

A follower on VD would have needed its input above VCC (an npn or NMOS follower) or below about 0.15 V at ss_cold (a PMOS follower), so the line is made stiff by current instead.

The detector testbench times DET - REP to within 0.5 mV of its level over the last nanosecond after the amplitude falls from 1.1 to 0.9 of the trip (det_rep_settle_fall_ns) and after it rises from 0.9 to 1.1 (det_rep_settle_rise_ns), both from the end of the 0.2 ns ramp. Collector waveform with its harmonics (wave = 1), schematic:

| Figure | tt, before | tt, R_T 800 ohm alone | tt | ss_hot |
|---|---|---|---|---|
| det_rep_settle_rise_ns | 4.32 | 4.70 | 0.77 | 1.12 |
| det_rep_settle_fall_ns | 1.68 | 1.65 | 1.27 | 1.82 |

The fall is set by the hold, which discharges at 15 uA into 0.1 pF (det_tau_ns 0.47 at tt), and the 0.5 mV tolerance is 0.6 % of the 80 mV step.
