# Run time of the calibration deck

Cause. The `cal` deck simulates 71.5 ns of a 42 GHz ring with the whole analog circuit and the logic in d_cosim. The first cut ran it trapezoidal at reltol 3e-3 with a 2 ps step limit throughout, which cost 28 to 41 CPU-minutes a run and 3856 s for a whole sign-off on 8 cores. Device evaluation takes about 85 % of the time, and most of it goes to MOS devices that sit still between clock edges. Two things set the step count:

- ngspice sets trtol to 1 whenever an XSPICE device is in the circuit, which about doubles the steps of an oscillator.
- Only two stretches of the run need accuracy: the comparator's input just before each strobe, and the FFT window at the end.

Fix. The deck is phased. tmax cannot change inside a run, so `stop when` and `resume` switch the tolerances and the integration method, which ngspice reads again at every resume; a `while` loop in the deck walks a table of phase ends and kinds. Every clock edge is crossed in Gear (see the note on "timestep too small").

| Phase | Span | method | reltol | trtol |
|---|---|---|---|---|
| coarse | from the start to the first decision phase, between decision phases, and from 57.5 ns to the window; and across the last clock edge at 71 ns | Gear | 1e-2 | 7 (xtrtol) |
| decision | from 2.5 ns before each strobe at 16, 26, 36, 46 and 56 ns to 1.5 ns after it, while the latch resolves | Gear | 3e-3 | 1 |
| window | 69.5 to 70.95 ns, around the 1 ns FFT window that ends 0.1 ns before the last clock edge | trapezoidal | 2e-5 | 1 |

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
