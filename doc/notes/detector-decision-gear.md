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

The decisions need the ring integrated as the FFT window integrates it. `benches/cal_decision.sp` is the calibration deck in the records with each decision phase split in two:

- a run-in of 2 ns, trapezoidal at reltol 2e-5 and trtol 1, which stops on its breakpoint 60 ps before the strobe, so the short step after it falls to Gear;
- Gear at reltol 3e-3 from there to 1.5 ns after the strobe, so the clock edge and the latch are crossed as before.

The 2 ns run-in rests on the low-impedance VD line (see `doc/notes/detector-vd-settling.md`). With it, the same static run at tt, code 18, trapezoidal at reltol 2e-5 from the end of the coarse phase, reads:

| Time after the coarse phase (ns) | 0.5 | 1.0 | 1.5 | 2.0 | 2.5 | 5.5 |
|---|---|---|---|---|---|---|
| DET - REP (mV) | -16.30 | 2.57 | 6.43 | 7.09 | 7.15 | 6.93 |

DET - REP stays within 0.5 mV of its value at 5.5 ns from 1.51 ns on (recovery_ns), against 3.4 to 4.3 ns with the old line (the other runs of the table above). The swing reads 409.3 mV and V_T 400.6 mV at the strobe, and DET - REP is +7.15 mV there, so the detector in the circuit trips at about 402 mV, 0.4 % above V_T (`signoff sim records/records.toml decision_phase --at code=18 --at fine=1`, tt, extracted core, 404,233 Newton iterations).

## Calibration runs with the fixes

`signoff sim records/records.toml cal_decision --samples 0` with the detector and VD line of this change, extracted core, on the 71.5 ns deck with a 2 ns run-in and the comparator as it stood before its faster sizing. The old figures are those of the sign-off at 853ea57. The record now shares the calibration deck's phases (`benches/cal_phases.inc`, run-in of 2.44 ns, FFT window after DONE) and was not run again since.

| Corner | Code found (old) | Swing error (old) | Decisions, DET - REP at the strobes (mV) | f3 (GHz) | P3 (dBm) | Newton iterations |
|---|---|---|---|---|---|---|
| tt | 14 (18) | -1.0 % (+2.7 %) | +0.39, -28.65, -13.87, -6.52, -3.00 | 125.89 | -5.58 | 712,081 |
| ss_hot | 26 (31) | -1.8 % (+2.9 %) | -43.12, -14.92, -1.10, -6.65, -3.74 | 119.84 | -9.15 | 698,668 |
| ff_cold | 3 (5) | -0.3 % (+1.7 %) | +26.63, +9.40, -3.03, -11.34, -7.15 | 133.05 | -4.32 | 912,678 |

ss_cold and ff_hot were not run. Every run took 7 cycles.

The search now ends inside the range at the three corners, and the swing ends 0.3 to 1.8 % below target instead of 1.7 to 2.9 % above it. The swing ends low because the comparator decides at about -6 mV of DET - REP (its offset without mismatch is -6.4 mV at tt and -6.2 mV at ss_hot), which the last decisions at tt and ss_hot show. Note that f3 at ff_cold rose to 133.05 GHz at code 3, 0.95 GHz inside the specification's 134 GHz. Within each run-in at ss_hot the swing regrows from about 317 mV to within 1 % of its value in 0.5 ns, but DET - REP is still rising by about 0.7 mV in the last 0.2 ns before the strobe, so it reads about 1 mV (0.3 LSB) low. At tt and ff_cold DET - REP moves by 0.7 mV or less over the last 0.44 ns. The coarse phases take the swing about 20 % down, and the holds and the bases need longer to return from that than from the 20 % steps of the detector testbench.

The run-ins cost Newton iterations: 712,081 at tt against about 412,000 for the calibration deck at tt (`doc/notes/cal-run-time.md`), 24 minutes of wall time with two runs side by side.

The first tt run stopped with "Timestep too small" in a core npn13G2 at 55.95 ns, exactly on the breakpoint that ends the fifth run-in, after four run-ins had passed. The run-in now ends 60 ps before each strobe.

## What the CI deck keeps

At the FFT window's settings the run-ins cost 73 % more iterations than the Gear deck, and CI is already over its two-core budget (`doc/notes/cal-run-time.md`). The `cal` deck that CI runs therefore keeps Gear in its decision phases. With the detector fixes and the faster comparator it ended at code 29 at ss_hot with the swing 0.8 % above target, and at code 4 at ff_cold with 0.5 % (`signoff sim` of `cal`, extracted core, no mismatch), inside the code range row. The swing the search settles at therefore reads about 3 % higher in the CI figures than in the record deck, whose decisions see the swing as the FFT window does.

