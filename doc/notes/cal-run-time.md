# Run time of the calibration deck

Cause. The `cal` deck simulates 71.5 ns of a 42 GHz ring with the whole analog circuit and the logic in d_cosim. The first cut ran it trapezoidal at reltol 3e-3 with a 2 ps step limit throughout, which cost 28 to 41 CPU-minutes a run and 3856 s for a whole sign-off on 8 cores. Device evaluation takes about 85 % of the time, and most of it goes to MOS devices that sit still between clock edges. Two things set the step count:

- ngspice sets trtol to 1 whenever an XSPICE device is in the circuit, which about doubles the steps of an oscillator.
- Only two stretches of the run need accuracy: the comparator's input just before each strobe, and the FFT window at the end.

Fix. The deck is phased. tmax cannot change inside a run, so `stop when` and `resume` switch the tolerances and the integration method, which ngspice reads again at every resume; a `while` loop in the deck walks a table of phase ends and kinds. Every clock edge is crossed in Gear (see the note on "timestep too small").

| Phase | Span | method | reltol | trtol |
|---|---|---|---|---|
| coarse | from the start to the first decision phase, between decision phases, from 57.5 ns to the window, and across the falling edge at 66 ns | Gear | 1e-2 | 7 (xtrtol) |
| decision | from 2.5 ns before each strobe at 16, 26, 36, 46 and 56 ns to 1.5 ns after it, while the latch resolves | Gear | 3e-3 | 1 |
| window | 64.45 to 65.95 ns, around the 1 ns FFT window that ends 0.1 ns before the falling edge at 66 ns | trapezoidal | 2e-5 | 1 |

The coarse phases run at the step limit. Gear's damping shrinks the ring there to about half its swing, and it regrows within 0.3 ns of each decision phase; DET takes longer, about 1.8 ns to come within 1 mV, which sets the 2.5 ns run-in. A phase that ends short quits the run with an error, so a failed run never starts over.

Where the time goes (tt, extracted core, `signoff sim` with up to ten runs side by side, Gear window at 5e-5 over 2.5 ns as the deck stood before this change): 109 s for the first coarse phase, 103 to 142 s for each 4 ns decision phase, 37 to 47 s for each 6 ns coarse phase, 62 s from the last decision to the window, and 360 s for the window, 1327 s in all. At ff_hot the coarse phases take three times as long (11 Newton iterations a time point against 5 at tt). The window now runs trapezoidal over 1.45 ns instead of Gear over 2.5 ns.

What else was tried. A 1.0 ns run-in left DET - REP 7.7 mV low at the first strobe at ss_hot. Trapezoidal coarse phases keep the ring's swing but cost 12 to 19 s per ns at tt and 44 s per ns at ff_hot, against 6 to 9 s for Gear. A 3 ps or 4 ps step limit cuts the coarse phases by a quarter or by half, but the ring falls to 0.49 or 0.31 of its swing and DET climbs back more slowly. Coarse Gear at reltol 3e-3 costs 1.8 times as much at tt and 0.75 times as much at ff_hot. See `doc/review-runs.md` (R14) for the phasing comparison.

The sign-off's other long runs were cut too: the comparator deck's step limit went from 20 ps to 100 ps (its 35 runs from about 105 s to about 48 s each, offset of one sample within 0.006 mV), the whole-circuit `ring` bench, which no row reads, moved to the records, and the `ring` deck of `gt_core` runs its window trapezoidal over 1.5 ns instead of Gear over 2.5 ns.

## Whole sign-off time

The whole `.ci/run` on a clean clone at commit 31cf17f took 2841 s and 360 CPU-minutes, and on a fresh clone at commit 5468afc, with the same decks, 2519 s. In the second run the 13 `cal` runs took 1140 to 1967 s each with the other runs beside them (412,000 Newton iterations at tt, against 459,000 for the deck before this change), and the `ring` runs of `gt_core` 257 to 377 s. The runs are ordered by the rows that need them, so the 13 `cal` runs start first, eight at a time, and the run ends with the second wave of mismatch samples. ff_hot alone runs 1967 s, because at ff_hot the coarse phases need about 11 Newton iterations a time point against 5 at tt. The time per Newton iteration of a `cal` run at tt ranged from 2.9 ms (the profile runs, about ten runs side by side) to 4.0 ms (an earlier CI run of this change, stopped when a sample hung) on this machine.

We recorded three attempts at the 30 minutes:

- The phased Gear deck itself took the whole run from 3856 s to 2302 s.
- This change: a trapezoidal window of 1.45 ns in place of 2.5 ns of Gear at reltol 5e-5, the comparator at a 100 ps step limit, and the whole-circuit `ring`, which no row reads, moved to the records. The `cal` runs need a tenth fewer iterations, but the whole run still took 2519 to 2841 s.
- The levers that are left, measured on short runs and recorded above: a shorter run-in corrupts the decisions, a 3 or 4 ps step limit or trapezoidal coarse phases either slow DET's return or cost more, and other coarse tolerances trade tt against ff_hot.

So the 30 minutes stay out of reach with 13 whole-circuit calibration runs of 71.5 ns each at these corners, and the item stands in `signoff/pending`.

## Two-core budget

CI must also finish on a machine of two cores within its 120 minutes, so the whole `.ci/run` must stay within 200 CPU-minutes. The run at 853ea57 held 304 CPU-minutes, most of it in the 13 `cal` runs. We profiled the deck with `rusage traniter` after every phase (`signoff sim` of a copy of the deck, extracted core, a few runs side by side):

| Corner | first coarse phase, 13.5 ns | each decision phase, 4 ns | each coarse phase, 6 ns | window, 1.45 ns | whole run | CPU |
|---|---|---|---|---|---|---|
| tt | 33,227 | 40,000 to 45,500 | 15,200 to 15,700 | about 80,000 | 412,478 | 806 s alone on the machine |
| ff_hot | 95,235 | 44,900 to 47,800 | 36,500 to 44,300 | about 80,000 | 662,795 | |

The decision phases and the window hold 70 % of the iterations at tt. At ff_hot the coarse phases cost three times as much, and the cause is the ring itself: a static ring in coarse Gear for 5 ns at ff_hot needs 4.6 Newton iterations a time point at code 0, 11.4 at code 16 and 14.2 at code 31, against 4.6 at tt and code 16. Switching off the npn13G2 self-heating, removing the detector and comparator, the buffer or the decoupling, or loosening abstol and vntol left it at 11 to 13. The stages saturate harder as the current grows (see the note on base-collector forward bias), and each cycle's forward-biased base-collector junction slows Newton's convergence.

Kept, with the figure each gave:

- The FFT window right after DONE: the run ends after the falling edge at 66 ns instead of 71.5 ns, 401,971 iterations at tt with the same code and decisions within 0.1 mV, and about a tenth fewer at ff_hot, where the coarse phases are dear.
- The comparator bench sweeps 20 mV over 30 cycles at the same 0.67 mV a decision, 17 s a run in place of 48 s, with every trip inside the window.
- The counter-rotating start bench enables at 0.5 ns and releases at 2 ns, about 52 s a run in place of 150 s.

Tried and dropped, each at tt on the whole deck unless it says otherwise:

- Settling of 0.5 ns after each strobe instead of 1.5 ns: 367,704 iterations, but the fourth decision read -1.50 mV against -8.70 mV and the search ended at code 20 against 18. The latch resolves a small input in coarse Gear wrongly.
- Decision phases at xtrtol 7: 294,766 iterations, but Gear's damping grew, the first decision read -31.8 mV against -20.1 mV, and the search ended at code 28 with the swing 9.6 % high.
- A trapezoidal run-in at reltol 1e-3 before each strobe: 414,995 iterations, DET - REP 2.3 to 3.0 mV higher at every strobe, and the same code.
- Coarse Gear before the window of the `ring` bench of `gt_core`: 79,963 iterations against 91,446, but P3 read 0.38 dB higher at tt.
- The comparator strobed at both clock edges (see its own note).
- A run-in of 2.0 ns on the stiffer VD line: about 6 % fewer iterations, but one mismatch sample stopped with "timestep too small" at a strobe (see the note on the shorter run-in).
- The two configurations of CI on seven and one cores instead of eight and two: the run took 229 CPU-minutes against 214, with the stopped sample, so sharing cores did not cost measurable CPU time.

The decision phases cannot be made cheaper without making the decisions wrong, and the FFT window must keep its settings. Decisions at window-grade settings, which read the swing as silicon would (see the note on Gear decisions), cost 712,081 iterations at tt. So 200 CPU-minutes stay out of reach with 13 whole-circuit calibration runs of this length, and the item stands in `signoff/pending` with the figure of the last CI run.

The `.ci/run` on a fresh clone at 613fa16 took 1678 s of wall time and 214 CPU-minutes, at a653f06 (2.0 ns run-in, the two configurations on seven and one cores) 1941 s and 229 CPU-minutes with one sample stopped, and at 0e60da8, with the decks of 613fa16 but for a 1 ps step limit in the counter-rotating start, 1803 s and 228 CPU-minutes. Its 13 `cal` runs took 669 to 1302 s each side by side, with 400,131 Newton iterations at tt and 582,380 at ff_cold. The same decks therefore moved by about 7 % between runs on this machine, and 304 CPU-minutes at 853ea57 became about 220.

