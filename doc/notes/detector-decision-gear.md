# Calibration decisions read the ring about 3 % small in Gear

## What was seen

The calibration deck takes each comparator decision after a 2.5 ns run-in at Gear, reltol 3e-3, which follows a coarse Gear phase. At code 18 at tt the swing read 399.5 mV in the fourth decision phase and 410.9 mV in the trapezoidal FFT window of the same run, and at ss_hot the search pinned at code 31.

## Runs

`benches/decision_phase.sp` holds the code static (the comparator in reset), settles the ring in Gear at reltol 3e-3 to 13 ns, runs a coarse phase as the calibration deck does (Gear, reltol 1e-2, trtol 7) to 19 ns, and then runs the decision phase to a strobe at 21.5 ns and on to 24.5 ns, at one of four settings (`fine`). `benches/post/decision_post.py` prints the mean fundamental of C1 to C3 over the 1 ns before each time and DET - REP averaged over the last 0.1 ns. All runs are `signoff sim records/records.toml decision_phase`, extracted core, with the detector and VD line as they stood before the fixes of this change.

| Corner, code | Decision phase | Swing at strobe (mV) | DET - REP at strobe (mV) | Swing at 24.5 ns (mV) | DET - REP at 24.5 ns (mV) | Newton iterations of the run |
|---|---|---|---|---|---|---|
| tt, 18 | Gear, reltol 3e-3 (the deck's) | 400.0 | -13.30 | 400.1 | -12.18 | 190,688 |
| tt, 18 | trapezoidal, reltol 1e-3 | 403.1 | -10.87 | 403.1 | -10.02 | 193,068 |
| tt, 18 | trapezoidal, reltol 1e-4 | 408.1 | -7.72 | 408.1 | -6.98 | 284,723 |
| tt, 18 | trapezoidal, reltol 2e-5 (the FFT window's) | 411.1 | -5.75 | 411.2 | -5.02 | 409,366 |
| ss_hot, 31 | Gear, reltol 3e-3 (the deck's) | 398.8 | -17.25 | 398.9 | -15.86 | 161,428 |
| ss_hot, 31 | trapezoidal, reltol 2e-5 | 413.6 | -7.29 | 413.7 | -5.89 | 372,184 |

## Cause

Gear's damping holds the ring 2.7 % (tt) and 3.6 % (ss_hot) below its trapezoidal swing, and the swing does not recover within the decision phase: the Gear value at 24.5 ns equals the one at the strobe. DET - REP follows, 7.5 mV low at tt and 10.0 mV low at ss_hot, which is 3.4 LSB at tt (2.2 mV a code there) and 3 LSB at ss_hot. The rest of the negative DET - REP at the trapezoidal settings is the detector's response to the collectors' harmonics (see `doc/notes/detector-collector-harmonics.md`) and the on-chip V_T (404 mV at tt against 400.7 mV in the detector testbench), which the old 8 kohm VD line raised by the followers' base current.

Trapezoidal integration at looser tolerances converges slowly towards the reltol 2e-5 figure: 1e-3 leaves the swing 2.0 % low and 1e-4 still 0.7 % low.

## Fix

The decisions need the ring integrated as the FFT window integrates it. The calibration deck belongs to its own owner, so `benches/cal_decision.sp` is a copy in the records with each decision phase split in two:

- a run-in of 2 ns, trapezoidal at reltol 2e-5 and trtol 1, which stops on its breakpoint 50 ps before the strobe, so the short step after it falls to Gear;
- Gear at reltol 3e-3 from there to 1.5 ns after the strobe, so the clock edge and the latch are crossed as before.

The 2 ns run-in rests on the low-impedance VD line (see `doc/notes/detector-vd-settling.md`). With it, the same static run at tt, code 18, trapezoidal at reltol 2e-5 from the end of the coarse phase, reads:

| Time after the coarse phase (ns) | 0.5 | 1.0 | 1.5 | 2.0 | 2.5 | 5.5 |
|---|---|---|---|---|---|---|
| DET - REP (mV) | -16.30 | 2.57 | 6.43 | 7.09 | 7.15 | 6.93 |

DET - REP stays within 0.5 mV of its value at 5.5 ns from 1.51 ns on (recovery_ns), against 3.4 to 4.3 ns with the old line (the other runs of the table above). The swing reads 409.3 mV and V_T 400.6 mV at the strobe, and DET - REP is +7.15 mV there, so the detector in the circuit trips at about 402 mV, 0.4 % above V_T (`signoff sim records/records.toml decision_phase --at code=18 --at fine=1`, tt, extracted core, 404,233 Newton iterations).
