# gt_por

gt_por holds the calibration logic in reset while the supplies and the bias come up. Its output POR_N is low until VDDD has passed a level detector's threshold and gt_bias has raised READY, and then for a delay. gt_cal_io joins POR_N with EN into the asynchronous reset of the SAR flops (reset_n = en & por_n) and into the enable of the ring. With EN tied high, or high before the supplies, the ring therefore starts and the search runs from code 10000 only once the reference current and the swing target are up.

## Ports

| Port | Direction | Notes |
|---|---|---|
| VDDD, VSS | supply | 1.14 to 1.26 V |
| READY | in | from gt_bias at VCC, high once VCC is above 1.10 V and I0 and the NMOS mirrors are up; one sg13g2_nand2_1 input |
| POR_N | out | low in reset, from an sg13g2_inv_2, drives the sg13g2_buf_1 at the POR_N pin of gt_cal_io and the sg13g2_nand2_2 of the ring's enable |

## Design

- The level detector is a PMOS diode (0.5/2 um) from VDDD into 1 Mohm of rhigh, whose top drives an NMOS (0.5/1 um) against another 1 Mohm of rhigh to VDDD. The NMOS takes over once VDDD exceeds about |V_GS,p| + V_GS,n, so the threshold is two gate voltages at well under a microamp.
- The pull-up is a resistor and not a long PMOS. A first version with a 0.15/10 um PMOS pull-up lost to the NMOS's leakage at ff_hot and read the supply as up from zero volts (see the note on the detector pull-up).
- Behind the detector a kit inverter gives supply_up, and a kit NAND of supply_up and READY gives hold, which is high while either is low. A kit inverter of hold charges about 60 fF of cap_cmim (6 um square) through 1 Mohm of rhigh. An NMOS across the capacitor, driven by hold, empties it while VDDD is below the threshold or READY is low, and while VDDD is still high enough to turn that NMOS on. A dip of VDDD far below the threshold that is shorter than the capacitor's own decay leaves the capacitor charged and POR_N high when VDDD returns (100 ns at 0.3 V at every corner but ff_hot, see `por_dip` below), so after such a dip EN must be taken low and high again to restart the search. A drop of READY with VDDD up restarts the delay at every corner.
- The capacitor drives a six-transistor Schmitt trigger of kit MOS devices, so the slow RC edge cannot make POR_N chatter, and an sg13g2_inv_2 drives POR_N and its 10 fF wire.
- Every path runs forward from VDDD and READY to POR_N, and the only feedback is inside the Schmitt trigger, whose input sits at a rail once VDDD is up. An operating point with VDDD at its full value therefore has one solution, with POR_N high.
- With VDDD up, the detector's two resistors carry the static current, 1.0 to 2.7 uA over the corners.

## Testbenches

In `por_ramp` and `power_on` READY is tied to VDDD, because they hold no gt_bias and no VCC. The whole circuit's `power_up` bench covers READY.

`benches/por_ramp.sp` runs three copies of gt_por, each loaded by the sg13g2_buf_1 of the POR_N pin. One sees VDDD rise in 5 us, one in 20 ns, and one has VDDD up from the operating point, as every other bench starts. `benches/power_on.sp` ramps VDDD from zero in 100 ns with EN high from time zero through 50 ohm and the 100 MHz bench clock running. It holds gt_por, gt_cal_io with the logic in d_cosim, and the real gt_comparator. INN is 0.20 of VDDD from a string of equal rppd units, and INP is a quarter of a buffered copy of POR_N, so the comparator input reads below target while the reset is held and 5 % of VDDD above it after the release. The latch must then change its decision, and the search must clear every trial bit and end at code 00000. The run stops 5 ns after DONE has risen.

| Figure | Bench | Meaning |
|---|---|---|
| trip_v | por_ramp | VDDD at which the detector output falls through half of VDDD on the 5 us ramp |
| slow_delay_ns | por_ramp | detector trip to POR_N release on the 5 us ramp |
| fast_release_ns, fast_fraction | por_ramp | POR_N release after the start of the 20 ns ramp, and VDDD then as a fraction of its final value |
| steady_fraction | por_ramp | lowest POR_N over the run that starts with VDDD up, over VDDD |
| supply_ua | por_ramp | VDDD current of gt_por with the supply up |
| release_ns, release_fraction | power_on | time and VDDD (over its final value) at which the later of the logic's EN and POR_N inputs crosses the bridge threshold |
| release_code, done_at_release | power_on | CODE and DONE at that instant |
| search_cycles, final_code | power_on | clock cycles from release to DONE, and the code 4 ns after DONE |
| strobe_ns, input_mv | power_on | first evaluation phase of the comparator after the release (CLKC low), and the mean INP - INN from release to DONE |

## Results

Schematic, `signoff sim` of `por_ramp` at each corner:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| trip_v (V) | 0.765 | 0.919 | 0.807 | 0.724 | 0.606 |
| slow_delay_ns | 118 | 211 | 140 | 99 | 94 |
| fast_release_ns | 104 | 179 | 125 | 85 | 64 |
| fast_fraction | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| steady_fraction | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| supply_ua | 1.64 | 1.05 | 1.39 | 2.04 | 2.69 |

Over 10 fixed-seed mismatch samples (`signoff sim` of `por_ramp` with `--samples 10`), trip_v lies between 0.907 and 0.926 V at ss_cold (sigma 5.7 mV) and between 0.590 and 0.617 V at ff_hot (sigma 7.8 mV). The highest threshold therefore stays below 1.0 V by about 13 sigma. On the slow ramp the delay from the trip spreads over the samples at ff_hot (61 to 158 ns against 94 ns without mismatch); no row reads it, and the cause was not looked into.

Schematic, `signoff sim` of `power_on` at each corner, one run a corner, with the comparator strobed once a clock cycle:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| release_ns | 172 | 261 | 199 | 147 | 122 |
| release_fraction | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| release_code | 16 | 16 | 16 | 16 | 16 |
| done_at_release | 0 | 0 | 0 | 0 | 0 |
| search_cycles | 6.37 | 6.49 | 6.69 | 6.83 | 6.34 |
| final_code (0 expected) | 0 | 0 | 0 | 0 | 0 |
| strobe_ns | 5.01 | 5.01 | 5.01 | 5.01 | 5.01 |
| input_mv | 43.4 | 42.8 | 44.2 | 51.5 | 45.8 |

The reset holds the code at 10000 and DONE low until the release at every corner, and the search then clears every trial bit and raises DONE within seven cycles. An earlier version of this bench held INN at 0.30 of VDDD (0.34 V at ss_cold). There the StrongARM's outputs rose only to 0.46 V and never regenerated, so the search ended at code 31 at ss_cold alone. In the circuit the replica holds the comparator's input near 0.25 V at ss_cold, so the bench now sits there (see the note on the comparator's common mode at ss_cold).

On the 100 ns ramp the detector trips about 0.1 V higher than on the 5 us ramp, because its 1 Mohm nodes lag a supply that rises at 12 V/us. The project row on the threshold is taken on the 5 us ramp. Every cycle of the running clock costs several hundred time points in the strobe cells and the comparator, so the delay sets most of the run time of `power_on`.

With the block in place, `cosim_smoke` gives reset_code 16, cal_code 13 and switch_code 13 at all five corners (`signoff sim`, one run a corner), so the reset is released at the operating point of a bench with DC supplies.

`benches/power_up.sp` runs the whole circuit as `cal` does, gt_core from its extraction and the logic in d_cosim, but VCC, VDDD and EN rise from zero together in 10 ns through the bond wires and the run has no operating point. The clock runs from the start. The run is coarse until POR_N is released, and from the next clock edge on it follows the calibration deck's phases, with the FFT window in Gear. The figures are those of `cal`, with the search cycles counted from the rise of POR_N. Each fine phase ends at the first time point past its end, read from a timer node that rises at 1 V per us, so that no phase end is a breakpoint, and the decision phases run at reltol 1e-3. Its rows hold tt and ss_hot in CI (the `.ci/run` at 63e39f0). The other three corners come from `signoff sim` of the deck before its decision phases ran at reltol 1e-3, on the core before its collector rungs moved 10 nm away from the emitter stacks, and were not run again.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| release_ns | 233 | 366 | 290 | 183 | 169 |
| code (`cal` from the operating point) | 14 (15) | 21 (21) | 27 (28) | 3 (3) | 12 (11) |
| swing_signed_pct | -0.78 | -0.78 | -0.85 | 0.41 | 1.40 |
| p3_dbm | -5.32 | -6.36 | -8.36 | -4.50 | -2.93 |
| f3_ghz | 125.88 | 120.34 | 119.71 | 133.14 | 132.38 |
| cal_cycles | 7 | 7 | 7 | 7 | 7 |

On a slow ramp, `signoff sim signoff/goringtripler.toml power_up --at supply_ramp=1u` (VCC, VDDD and EN from zero in 1 us, extracted core) at tt and ss_cold released the logic at 1058 and 1190 ns, after VCC had passed 1.10 V and READY had risen, and found codes 15 and 21 with the swing 0.08 % and -0.78 % from its target and P3 at -4.90 and -6.36 dBm. These two runs used the deck before its phases ended on the timer node; the other three corners were not run on the slow ramp.

`benches/por_dip.sp` of the records configuration, not run in CI, runs two copies of gt_por, each loaded by the sg13g2_buf_1 of the POR_N pin. In one VDDD falls in 10 ns to 0.3 V for dip_length and returns in 10 ns, with READY tied to it. In the other VDDD stays up and READY, from 1 kohm, is low for 100 ns. dip_reset is 1 when POR_N falls below half of VDDD after VDDD has returned. Schematic, `signoff sim records/records.toml por_dip --at dip_length=100n,300n,2u` at each corner:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| dip_reset, 100 ns dip | 0 | 0 | 0 | 0 | 1 |
| dip_reset, 300 ns dip | 1 | 1 | 1 | 1 | 1 |
| dip_reset, 2 us dip | 1 | 1 | 1 | 1 | 1 |
| ready_fall_ns, POR_N low after READY falls | 1.4 | 1.8 | 1.8 | 1.1 | 1.1 |
| ready_release_ns, POR_N high after READY returns | 94 | 168 | 114 | 75 | 54 |

## Limits and caveats

- The threshold falls with temperature and with a fast process, from 0.92 V at ss_cold to 0.61 V at ff_hot. The lower limit of the project row (0.5 V) is our choice of a level above which the kit's flops are taken to hold their state. No run here measured that level.
- On a VDDD ramp slower than the delay, POR_N is released at the threshold once READY is high, so the search can start while VDDD is still below its final value (at ff_hot on the 5 us ramp, at 0.50 of it). READY holds the search until VCC is above 1.10 V, but nothing holds it for VDDD. Where VDDD can come up later than VCC, EN must be held low until VDDD is up.
- Icarus starts every flop unknown, and the d_cosim bridge compares EN's buffer output with a fixed VDDD/2 of the corner's supply. While VDDD is below that level the simulated logic is therefore held in reset by EN as well, and the random start of real flops cannot be seen in these runs. The power_on figures show the reset held until the release and the code and DONE at that instant, which is what the power-on reset must guarantee.
