# Combiner: emitter node against collector MIMs

The plan combined the three collectors through equal MIMs C_x into X, and asked for the emitters' common node to be tried as well. We kept the emitter node.

- With collector MIMs, P3 at X depends on the collector tank impedance at 126 GHz. A tank low enough to keep the swing controlled by the tail current (about 30 ohm at 42 GHz, mostly MIM) shorts the third-harmonic collector current. In exploratory schematic transients of the ring alone with ideal tail current sources (decks not kept in the project), X reached only 5 to 30 mV at 126 GHz into 80 ohm in that regime. Only tanks with a high impedance gave 100 to 190 mV, and those ran the transistors into hard saturation (base-collector forward bias near 1 V) with a swing set by the clamp rather than by the current.
- The emitters' common node is a virtual ground at f0 and follows the largest of the three bases, so it carries a strong third harmonic from a low source impedance. The collector tank no longer sets P3, so it can be chosen for swing control and for a MIM-dominated frequency. In the same exploratory runs the emitter node gave 45 to 90 mV into 50 ohm at 6 mA a stage without a buffer, and the schematic `ring` bench gives P3 of -5.4 dBm at tt, code 16, with the buffer (`make sweep`, doc/sweep.md).
- The choke L_e from X to the tails resonates X at 126 GHz and degenerates the in-phase ring mode, which the collector combiner did not.

The cost is that the tails share one node, so the three tail devices act as one mirror output. The emitter bypass MIMs of the plan are not needed.
