# Run time of the calibration deck

Cause. The `cal` deck simulates 71.5 ns of a 42 GHz ring with the whole analog circuit and the logic in d_cosim. The first cut ran it trapezoidal at reltol 3e-3 with a 2 ps step limit throughout, which cost 28 to 41 CPU-minutes a run and 3856 s for a whole sign-off on 8 cores. Device evaluation takes about 85 % of the time, and most of it goes to MOS devices that sit still between clock edges. Two things set the step count:

- ngspice sets trtol to 1 whenever an XSPICE device is in the circuit, which about doubles the steps of an oscillator.
- Only two stretches of the run need accuracy: the comparator's input just before each strobe, and the FFT window at the end.

Fix. The deck is phased. tmax cannot change inside a run, so `stop when` and `resume` switch the tolerances, which ngspice reads again at every resume. The whole run is Gear with a 2 ps step limit (see the note on "timestep too small").

| Phase | Span | reltol | trtol |
|---|---|---|---|
| coarse | between the decision phases, and across the last clock edge at 71 ns | 1e-2 | 7 (xtrtol) |
| decision | from 2.5 ns before each strobe at 16, 26, 36, 46 and 56 ns to 1.5 ns after it, while the latch resolves | 3e-3 | 1 |
| FFT window | 68.45 to 70.95 ns, around the 2 ns window that ends 0.1 ns before the last clock edge | 5e-5 | 1 |

The coarse phases run at the step limit. Gear's damping shrinks the ring there to about half its swing, and it regrows within 0.3 ns of each decision phase. A phase that ends short quits the run with an error, so a failed run never starts over.

With the extracted core, three mismatch samples at tt took 815 to 861 s of CPU each, run directly with ngspice from the sign-off's decks. In CI's `signoff run`, with ten runs sharing the 8-core machine, the 13 runs took 943 to 1640 s of wall time each (ff_hot the longest), and the whole `.ci/run` 2302 s, over the 30 minutes aimed at. An earlier version whose decision phases ended 0.3 ns after each strobe took 585 s at tt. `make cal-phasing` runs the phased deck and a deck at the decision settings throughout at tt and ss_hot, and compares the code, the cycle count and DET - REP at every strobe (results in `doc/review-runs.md`). CI prints the wall time of every bench run and of the whole of `.ci/run`.
