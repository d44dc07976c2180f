# Power-up with EN high: the search ran before the bias was up

## What was seen

With EN tied high through a power-up, the search ran against a swing target that was not there yet. It cleared every trial bit, ended at code 00000 and held that code. On the circuit before this change, the `power_up` bench (VCC, VDDD and EN from zero in 10 ns through the bond wires, no operating point, the FFT window right after DONE, extracted core) released the logic at 98.5 ns at tt and 118.9 ns at ss_hot and ended at code 00000 at both. At tt the ring had not started by the window (0.2 mV of swing, P3 at -160 dBm), and at ss_hot the window held no ring period at all, so the post-processing stopped.

## Cause

- gt_por released the logic 65 to 180 ns after a fast ramp, a delay set from VDDD alone.
- gt_bias brought I0 within 10 % of its value only 185 ns (ff_hot) to 526 ns (ss_cold) after a 10 ns ramp of VCC, and V_T 26 to 53 ns later still (gt_bias alone on a 10 ns ramp with the loads of `bias_startup`, schematic, run while this was mended). The OTA slewed the gate line OG, about 3.5 pF of mirror gates and MIM, on its 8 uA tail, and NR then charged 10 pF of NMOS mirror gates from I0 alone.
- Until then the tails carried almost nothing, VR - VD was near zero, and the comparator read the swing as above target at every strobe.
- The staggered enable fired at time zero, before any tail current flowed, so its kick of the ring mode was lost as well.

Our own benches missed it. `power_on` ramps VDDD alone with a synthetic comparator input, `bias_startup` raises EN 1 us after its 1 us ramp, and `cal` starts from the operating point, where the bias is already up.

## Fix

- gt_bias raises READY once its OTA is in balance and its NMOS mirrors carry three quarters of I0. Both checks compare copies of the loop's own currents, so they need no reference of their own.
- gt_por's delay runs only while both VDDD is above the trip and READY is high, and restarts whenever either falls.
- gt_cal_io enables the ring with EN and POR_N together, so the staggered kick lands on tails that carry their current.
- Two start-up boosts in gt_bias cut the wait. While the OTA is out of balance a short device adds 9 to 13 tail units, and while LAG is high half a PMOS unit adds I0 / 2 into the NC diode. READY now rises 108 to 196 ns after a 10 ns ramp (`bias_ready`, schematic), against I0 alone at 185 to 526 ns before.
- READY also waits for VCC above 1.10 V. With the first two checks alone, a 1 us ramp of VCC, VDDD and EN (`power_up` with `supply_ramp=1u`, tt, extracted core) released the logic at 893 ns with VCC at 1.07 V. The detector's bias then pulled VD away from VR - V_T, which read 530 mV, every decision read the swing low, and the search ended at code 31 with the swing 12 % high in the window while VCC was still rising. With the supply check the same run releases the logic at 1058 ns, once VCC is up.

After the change, `power_up` releases the logic at 169 to 366 ns and finds the codes of `cal` or one off them: 14 at tt and 27 at ss_hot (the `.ci/run` at 63e39f0, decision phases at reltol 1e-3), where `cal` finds 15 and 28; 21 and 3 at ss_cold and ff_cold, as `cal`, and 12 at ff_hot against 11 (`signoff sim` of the earlier deck and core). The swing stays within 1.4 % of its target and P3 at -8.36 dBm or more (extracted core; the table and the slow-ramp runs are on the gt_por page).

## What was tried on the way

- A 1 Mohm pull-up on LAG, and then a long PMOS with its gate at VSS. The PMOS pulled LAG to -0.2 V on a fast ramp: its inversion charge, about 70 fC, comes partly from its drain. MIMs on BAL and LAG now set their starting state.
- A kick that pulled OG down with eight NB units against a PMOS clamp. The kick's NB fingers slowed NB itself, and the clamp had to switch off before the loop could settle, so the tail boost replaced it.
- READY joined with POR_N after the delay instead of gating the delay was considered and not built. It would release the logic while V_T still overshoots from the boosts, and any chatter of READY would reach the logic.
- The ring's enable first went through a sg13g2_and2_1 of EN and POR_N. Its soft edge shrank the stagger, and the start from enable at ss_cold took 0.86 ns against 0.74 ns (`startup`, extracted core). A sg13g2_nand2_2 and a sg13g2_inv_4 give 0.74 ns again.
- The FFT window of `power_up` first ran trapezoidal, as in `cal`, and then in Gear. Each stopped once with "timestep too small" at its own end (at tt, and at ff_hot), in a core npn13G2, on the first step past the breakpoint that ends the phase. The same runs went through with a ramp 10 ps longer or at the other corners. The deck now ends each of its phases at the first time point past its end, read from a timer node, so no phase end is a breakpoint.
- A step limit of 20 ps, so that the wait before the release would cost fewer steps, tried on a copy of the `cal` deck at tt. Gear then damped the ring to nothing in the coarse phases, every decision read -0.3 V and the search ended at code 31, so `power_up` keeps the 2 ps limit throughout.
- The model bench's operating points at each code (`benches/model/tail_op.sp`) failed at code 30 at tt once READY and the boosts were in gt_bias: ngspice's direct Newton start and each fallback after it (dynamic and true gmin stepping, source stepping, the transient op) ended with "timestep too small", and the specification's model agreement row had no value (`.ci/run` at 918dfbd). With `.option noopiter` the deck starts from gmin stepping, converges at all 32 codes, and gives the same figures at the other 31 codes and the same 0.72 dB agreement at tt as before (`signoff sim ... model --corner tt`).
