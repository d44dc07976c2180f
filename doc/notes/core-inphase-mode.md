# In-phase ring mode

Cause. With the three stages in phase each collector drives its own base through C_c and L_b. The `inphase` deck breaks the three base feeds at once and injects the same voltage and current at each (Middlebrook's double injection), so only the in-phase mode is driven. The first cut read a loop gain of 1.82 at 39.9 GHz at tt, code 16, phase 138 deg. It could not oscillate there, since the phase does not reach zero at that gain, but it left no margin against a layout or model change. With that resonance damped, a second peak of 0.98 appeared at 75 GHz, where L_b resonates with the bases, which the emitters bootstrap in this mode.

Fix. The three L_d coils now share one feed from VCC through a 0.8 ohm rsil resistor. Their ring-mode currents cancel at that node, so only the in-phase mode sees the resistor (its DC drop is 14 mV at code 16). R_b was lowered from about 500 to about 230 ohm, which damps the 75 GHz base resonance and costs the ring mode little because its base impedance is near 50 ohm. The largest in-phase loop gain is now 0.45 to 0.74 over the five corners at codes 0, 16 and 31 (schematic, the `inphase` bench in `signoff run`), and the project's row `inphase_loop_gain` holds it below 1.
