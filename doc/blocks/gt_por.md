# gt_por

gt_por holds the calibration logic in reset while VDDD comes up. Its output POR_N is low until VDDD has passed a level detector's threshold and a delay has run out, and gt_cal_io joins it with EN into the asynchronous reset of the SAR flops (reset_n = en & por_n). With EN tied high, or high before VDDD, the search therefore starts from code 10000 with DONE low.

## Ports

| Port | Direction | Notes |
|---|---|---|
| VDDD, VSS | supply | 1.14 to 1.26 V |
| POR_N | out | low in reset, from an sg13g2_inv_2, drives the sg13g2_buf_1 at the POR_N pin of gt_cal_io |

## Design

- The level detector is a PMOS diode (0.5/2 um) from VDDD into 1 Mohm of rhigh, whose top drives an NMOS (0.5/1 um) against another 1 Mohm of rhigh to VDDD. The NMOS takes over once VDDD exceeds about |V_GS,p| + V_GS,n, so the threshold is two gate voltages at well under a microamp.
- The pull-up is a resistor and not a long PMOS. A first version with a 0.15/10 um PMOS pull-up lost to the NMOS's leakage at ff_hot and read the supply as up from zero volts (see the note on the detector pull-up).
- Behind the detector a kit inverter charges about 60 fF of cap_cmim (6 um square) through 1 Mohm of rhigh. An NMOS across the capacitor, driven by the detector, empties it whenever VDDD is below the threshold, so the delay always starts from zero.
- The capacitor drives a six-transistor Schmitt trigger of kit MOS devices, so the slow RC edge cannot make POR_N chatter, and an sg13g2_inv_2 drives POR_N and its 10 fF wire.
- Every path runs forward from VDDD to POR_N, and the only feedback is inside the Schmitt trigger, whose input sits at a rail once VDDD is up. An operating point with VDDD at its full value therefore has one solution, with POR_N high.
- With VDDD up, the detector's two resistors carry the static current, 1.0 to 2.7 uA over the corners.

## Testbenches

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
| trip_v (V) | 0.765 | 0.918 | 0.806 | 0.723 | 0.606 |
| slow_delay_ns | 144 | 227 | 172 | 119 | 113 |
| fast_release_ns | 105 | 180 | 125 | 85 | 65 |
| fast_fraction | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| steady_fraction | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| supply_ua | 1.64 | 1.05 | 1.39 | 2.04 | 2.68 |

Over 10 fixed-seed mismatch samples (`signoff sim` of `por_ramp` with `--samples 10`), trip_v lies between 0.907 and 0.926 V at ss_cold (sigma 5.7 mV) and between 0.590 and 0.617 V at ff_hot (sigma 7.8 mV). The highest threshold therefore stays below 1.0 V by about 13 sigma.

Schematic, `signoff sim` of `power_on` at each corner, one run a corner, with the comparator strobed once a clock cycle:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| release_ns | 172 | 260 | 199 | 147 | 122 |
| release_fraction | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| release_code | 16 | 16 | 16 | 16 | 16 |
| done_at_release | 0 | 0 | 0 | 0 | 0 |
| search_cycles | 6.37 | 6.55 | 6.68 | 6.83 | 6.30 |
| final_code (0 expected) | 0 | 0 | 0 | 0 | 0 |
| strobe_ns | 5.01 | 5.01 | 5.01 | 5.01 | 5.01 |
| input_mv | 44.1 | 44.5 | 45.1 | 51.9 | 46.6 |

The reset holds the code at 10000 and DONE low until the release at every corner, and the search then clears every trial bit and raises DONE within seven cycles. An earlier version of this bench held INN at 0.30 of VDDD (0.34 V at ss_cold). There the StrongARM's outputs rose only to 0.46 V and never regenerated, so the search ended at code 31 at ss_cold alone. In the circuit the replica holds the comparator's input near 0.25 V at ss_cold, so the bench now sits there (see the note on the comparator's common mode at ss_cold).

On the 100 ns ramp the detector trips about 0.1 V higher than on the 5 us ramp, because its 1 Mohm nodes lag a supply that rises at 12 V/us. The project row on the threshold is taken on the 5 us ramp. Every cycle of the running clock costs several hundred time points in the strobe cells and the comparator, so the delay sets most of the run time of `power_on`.

With the block in place, `cosim_smoke` gives reset_code 16, cal_code 13 and switch_code 13 at all five corners (`signoff sim`, one run a corner), so the reset is released at the operating point of a bench with DC supplies.

## Limits and caveats

- The threshold falls with temperature and with a fast process, from 0.92 V at ss_cold to 0.61 V at ff_hot. The lower limit of the project row (0.5 V) is our choice of a level above which the kit's flops are taken to hold their state. No run here measured that level.
- On a ramp slower than the delay, POR_N is released at the threshold, so the search can start while VDDD is still below its final value (at ff_hot on the 5 us ramp, at 0.50 of it). The other blocks are then not yet at their working supply either. Where this matters, EN must be held low until the supplies are up.
- Icarus starts every flop unknown, and the d_cosim bridge compares EN's buffer output with a fixed VDDD/2 of the corner's supply. While VDDD is below that level the simulated logic is therefore held in reset by EN as well, and the random start of real flops cannot be seen in these runs. The power_on figures show the reset held until the release and the code and DONE at that instant, which is what the power-on reset must guarantee.
