# Calibration runs stopped by "timestep too small"

Cause. With the bond-wire supplies, the decoupling and the drawn core in the circuit, trapezoidal runs of `cal` stopped with "Timestep too small ... trouble with npn13g2" in a core transistor, always at a clock event: the first strobe (6.0 ns, ss_hot), the end of a decision phase (16.3 and 46.3 ns), a strobe inside a decision phase (46.0 ns, tt), and code steps (31.3 ns at 0.1 ps fixed steps and reltol 1e-4, 51.3 ns at reltol 3e-3 and a 2 ps limit). Loosening itl4 to 40 or taking out the bond-wire inductors did not help. A Gear run at 0.1 ps fixed steps also stopped, at the code step of 21.3 ns. The same settings sometimes passed, so the failure depends on the step sequence. The trapezoidal deck that stopped at 6.0 ns at ss_hot ran to the end once every core npn13G2 had `selft=0`, which points at the transistors' self-heating node (a thermal time constant of about 5 ns, with the devices near zero current for part of each cycle). Every run named here was exploratory: ngspice run directly on copies of decks that `signoff sim` wrote.

Fix. The self-heating stays in the model, because it warms each core unit by about 14 K at tt. The calibration deck crosses every clock event in Gear at a 2 ps step limit, which rode through every event in the runs since (`signoff sim` of `cal` at tt, ss_hot and ff_cold with the extracted core). Only its FFT window, 69.5 to 70.95 ns, where no clock edge falls, runs trapezoidal, at reltol 2e-5; the `ring` decks likewise run Gear to 7.5 ns, past enable, and trapezoidal over their last 1.5 ns (accuracy in `doc/review-runs.md`, R13). Each phase checks that it reached its stop time and otherwise quits with an error, so a stopped run fails at once rather than start over.

In the first whole sign-off with the Gear deck, 3 of the 13 `cal` runs still stopped: two mismatch samples at 70.975 ns, the start of the last clock edge, inside the fine FFT phase, and one at 16.3 ns, the first step of a coarse phase 0.3 ns after a strobe. Since then the FFT window ends 0.1 ns before the last clock edge, which is crossed at coarse settings, and each decision phase runs on to 1.5 ns after its strobe, so the latch has resolved before the step grows. The same three samples then ran to the end (ngspice run directly on copies of the sign-off's decks).


In the first sign-off with the trapezoidal window, one mismatch sample of the 13 stopped with "timestep too small" at 70.95 ns, exactly the end of the window. ngspice puts a breakpoint at every stop time, and a `time >` stop fires one short step after it, so that short step was trapezoidal. The run had reached the stop time, so the phase check let it on, and the next `resume` started a new run from zero, in which the co-simulated logic could not start again and ngspice hung until it was killed. Since then the window stops with `time ge`, on its breakpoint, so the short step after it is taken in Gear, and every other phase must end strictly past its stop time, so a run that fails on the step after a breakpoint quits with an error.

In the `.ci/run` at 82d4e8d, on the core as drawn now, `cal` at ss_hot stopped with "timestep too small" in a core npn13G2 (xcore.x229, stage 3) at 47.5 ns, on the breakpoint that ends the fourth decision phase; there the comparator's input at the strobe is 0.25 mV, the smallest of the search. `power_up`, which already ended its phases on a timer node, stopped in the same transistor at ss_hot on the fourth strobe's clock edge. ngspice stops at the same points when run again on copies of those decks. `cal` now also ends each Gear phase at the first time point past its end, read from a timer node at 1 V per us, so that no phase end is a breakpoint; on the copy of the ss_hot deck it then ran to the end. `power_up` also runs its decision phases at reltol 1e-3 (`fine_decisions` in `benches/cal_phases.inc`), with which its ss_hot copy crossed the strobe. The same tolerance let the `cal` copy through as well, but took 31 % more Newton iterations, so `cal` keeps 3e-3.

With `cal` on the timer, its ff_cold run quit after the first phase in the `.ci/run` at c22ff36: at the 2 ps step limit a time point fell on the phase's end, where the timer read past the end by rounding alone, and the phase check, which asked for a time strictly past the end, took that for a stopped run. A phase that ends on the timer is now judged by the timer's last value, and the last phase, which may end at the run's stop time, by time; `signoff sim` of `cal` at ff_cold then ran through every phase.
