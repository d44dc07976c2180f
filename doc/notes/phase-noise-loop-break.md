# Phase-noise deck: where to open the ring

Cause. The first cut of the `phase_noise` deck opened the ring at the first base only and read the collector tank at C1 with an AC current, for a Leeson estimate from one tank's Q and noise. The impedance at C1 was not a tank. Its phase ran through -130 deg near 42 GHz, and Middlebrook's return ratio at that one break came nearest zero phase (about 5 deg) at 32 to 33 GHz and read about -3.4 at 42 GHz, far from the 41.9 GHz oscillation of the transient runs. With one base driven, X is no longer balanced, so stage 2 drives stage 1's emitter as a common-base stage and C1 sees a negative resistance. Holding X at AC ground with 5.4 pF of MIM did not help, since the Miller feedback of stage 2 into its tuned collector still showed a negative conductance at C1.

Fix. The deck now breaks all three bases and injects in a rotating mode, so X stays balanced as it is in the ring. With a step of +120 deg from stage to stage (each stage lags by 240 deg) the return ratio falls through zero phase at 40.9 GHz with a small-signal magnitude of 4.3 at tt, code 16, extracted core, which is the ring's own mode. The noise run reads V(C1) - V(C2) of the closed ring, which holds no in-phase part, and the script divides out |1 - T|^2 of the two rotating modes to get the open-loop noise of one stage. The open-loop collector impedance of the ring mode then peaks near 43 ohm at 39 GHz with its phase through zero, as a loaded tank should.

The counter-rotating mode (step -120 deg, each stage lags by 120 deg) reads a small-signal return ratio of about 1.3 where its phase falls through zero, near 32.5 GHz. The `cal`, `ring` and `startup` runs all settle in the 42 GHz mode, whose return ratio is above 4, but the counter-rotating mode has no margin at the operating point, and a change that shifts the coupling network should be checked against it with this deck.
