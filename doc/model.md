# Steady-state model

The model (`model/`, numpy and scipy) describes the oscillator in its steady state: the harmonic powers at the 50 ohm load, the fundamental that leaks to the load when the stages are unequal, and the calibration search. Nothing in it is fitted to a whole-circuit run. Every parameter comes from a block run that the model bench (`model/model_bench.py`) makes at the same corner, and the bench then checks the model against a whole-circuit run at the same code.

## Equations

### Stage current

Each stage (six npn13G2 units) is an exponential junction with a series resistance R, scaled by its relative area w:

    i_k = I_s w_k exp((v_k - v_X - R i_k / w_k) / (n U_T))

It is solved in closed form with the Wright omega function. The base drives are v_k = V_b cos(w t - 2 pi k / 3 - phi_k). With X free and a stiff tail, v_X is set at every instant so that the three currents sum to I_T. With R = 0 this gives the familiar i_k = I_T w_k exp(v_k / U_T) / sum_j w_j exp(v_j / U_T).

### Amplitude and frequency

The ring-mode loop gain T(f) of the operating point holds the stage's transconductance g_m = 1 / (R + 3 n U_T / I_T) and its transit time, the collector tank and the base coupling. In the steady state the fundamental transconductance of the stage falls until the loop gain is one:

    G_m1(V_b) / g_m = 1 / |T(f0)|,   arg T(f0) = 0

G_m1(V_b) is the fundamental of i_k over V_b with X free. The collector swing is V_b / |H_cb(f0)|, H_cb being V(B, next) / V(C) of the ring mode. T is the product of the stage's transconductance at f0, the collector tank impedance with the loop open (Z_C) and the base coupling H_cb, and the parts measured apart agree with it. At tt and code 16, 6 y21 Z_C H_cb (y21 of one unit at f0) is 4.21 at 117.8 degrees, against |T| = 4.30 and the ring's 120 degrees. The model takes |T| at every ring code, because the unit's y21 is measured at code 16 alone.

### Harmonics at the load

The emitters drive X as a Norton source. Its current I_X,n is harmonic n of the summed emitter current with X held at AC ground (scaled so that its mean is I_T), and its conductance G_X is the time average of the summed small-signal conductances of the three stages. With R = 0, I_X,3 = 2 I_3(x) / I_0(x) I_T (x = V_b / U_T) and G_X = I_T / U_T. Then

    V_X,n = I_X,n / (G_X + 1 / Z_L(n f0)),   V_load,n = H(n f0) V_X,n,   P_n = |V_load,n|^2 / (2 x 50 ohm)

Z_L is the load at X without the core (L_e to the tails, the buffer's input), and H is V(load) / V(X) through the buffer, its match, the pad and the 10 pF coupling.

### Leakage against mismatch

The kit draws each npn13G2 area with a sigma of 10 % (`qarea = agauss(1, 0.1, 1)` in the npn13G2 subcircuit of the kit's HBT mismatch library). A stage's area w_k is the mean of its six units, so its sigma is 4.1 %. The area scales the stage's share of the tail at a given drive (amplitude error), and it scales the units' share of the collector capacitance, which shifts the phase of the stage's collector network by

    d phi_k = 1/2 f0 |d arg T / df| (6 C_unit / C_tank) (w_k - 1)

with C_unit = Im y22 / omega0 of one unit at f0 and C_tank = 1 / (omega0^2 L_d). The ring closes at 360 degrees, so the mean shift goes into f0, and the rest accumulates from stage to stage. The fundamental at X follows from the same Norton source with unequal stages, and the rejection is P3 - P1 at the load. The records draw 10,000 sets of 18 unit areas with a fixed seed.

### Calibration search

The detector's DET - REP is taken as linear in the mean collector amplitude, k (V_c - V_trip), from two detector runs that bracket the trip. The comparator decides CMP = 1 when DET - REP exceeds its input offset. The search is exactly that of `rtl/gt_cal.sv`: the code starts at 16 and the bit under test at 16, every decision sets code = (CMP ? code & ~bit : code) | bit / 2, and done rises with the last bit. Two synchroniser edges come first, so the search ends on the seventh edge after enable. The swing at each code comes from the amplitude equations above, with T, H_cb and f0 interpolated between the ring codes and I_T taken at every code. The swing error is taken against 2 VREF / 3 = 0.400 V.

The offset sigma of the comparator comes from the kit's Pelgrom figures (2.2 mV um for sg13_lv_pmos and 3.9 mV um for sg13_lv_nmos threshold mismatch): the input pair (16 um^2 a side) and a fifth of the NMOS latch pair (1.2 um^2 a side) give 1.27 mV. The records add the detector followers' own area mismatch (three Nx = 1 units a side, 2.1 mV at 27 C).

## Parameters

| Parameter | Block run (deck) | What is measured |
|---|---|---|
| I_T against code | `tail_op` (`benches/model/tail_op.sp`) | current of L_e in the operating point of the whole circuit at each code 0 to 31, ring closed and enabled |
| VR - VD against code | `tail_op` | the on-chip target |
| T(f), ring mode | `ring_ac` (`benches/model/ring_ac.sp`) | Middlebrook's double injection at the three bases, 120 degrees apart, at codes 0, 4, ..., 28 and 31 |
| Z_C(f), H_cb(f) | `ring_ac` | collector injection in the same mode, Z_C = Z_closed (1 - T), and V(B2) / V(C1) |
| Z_L(f), H(f) | `combiner_ac` (`benches/model/combiner_ac.sp`) | series injection between the core's emitters and X at code 16, load side only, and V(load) / V(X) |
| n U_T, R | `unit_dc` (`benches/model/unit_dc.sp`) | I-V of one npn13G2 unit at the stage's V_CE, fitted over a twentieth to 2.5 times a sixth of the stage's current |
| Y of one unit | `unit_ac` (`benches/model/unit_ac.sp`) | y11, y21, y12, y22 at a sixth of the stage's current at code 16 |
| k, V_trip | `detector_tran` (`benches/model/detector_tran.sp`) | gt_detector from gt_bias, three 120-degree sines at f0 through 50 ohm with 40 fF, loaded by the comparator in reset, two amplitudes |
| L_d | `spice/gt_coils.spice` | the collector coil |

Each run is a plain ngspice deck on one thread, made from the template in `benches/model/` with the corner's header and the cells of the sign-off (gt_core from its extraction). The bench writes the figures to `model_parameters.json` in its run folder, and the model reads them from there. A missing or garbled parameter, or a file that does not parse, stops the bench.

## Agreement with the transistors

The bench runs the whole circuit of `benches/static_circuit.inc` with the run of `benches/ring_run.inc` at the code that the model's own search finds at the corner, with no comparator offset, and reads it with `ring_figures` of `benches/post/cal_post.py`. gt_core is its extracted layout and the other blocks are schematics. The figures below come from `make model-records`, which runs `signoff sim signoff/goringtripler.toml model --corner C` at each corner with every ngspice run on one thread, and `make model` gave the same tt figures.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| code found by the model | 20 | 30 | 31 | 9 | 11 |
| P3, model (dBm) | -2.56 | -5.29 | -7.90 | +1.08 | -0.92 |
| P3, transistors (dBm) | -3.43 | -3.73 | -7.76 | -0.68 | -3.50 |
| P3, model less transistors (dB) | +0.87 | -1.56 | -0.14 | +1.76 | +2.59 |
| f3, model (GHz) | 122.4 | 118.2 | 117.2 | 128.3 | 127.8 |
| f3, transistors (GHz) | 125.6 | 119.8 | 119.7 | 132.8 | 132.2 |
| core swing, model (mV) | 396 | 388 | 378 | 389 | 389 |
| core swing, transistors (mV) | 417 | 413 | 412 | 416 | 404 |
| rejection, model, 1st percentile of 10,000 draws (dB) | 60.8 | 56.6 | 56.3 | 64.4 | 64.7 |
| rejection, transistors, no mismatch (dB) | 74.9 | 78.0 | 79.0 | 75.2 | 77.7 |

The specification's row compares P3 at tt and allows 2 dB, and the model meets it with 0.87 dB. At ff_hot the model reads 2.59 dB high, so `signoff sim` of the model bench at ff_hot reports the row as missed there, although the row judges tt alone. The model's f3 lies 1.3 to 3.4 % below the transistors' at every corner. The matched model has no fundamental, so the bench prints as its P1 the P3 less the median rejection of the draws.

`make model` took 5 min 53 s of wall time at tt. The whole-circuit run is the bulk of the bench's time (261 s of 346 s, with other work on the machine beside it), and the block runs take about 85 s, two at a time. The whole-circuit run is held to the 9 ns of the `ring` bench.

## Records

`make model-records` runs the model bench at the five corners (`signoff sim` of the model bench, one corner at a time) and writes the records in `doc/model/` from the parameter files of those runs. It is not run in CI.

| Record | File | Result |
|---|---|---|
| rejection at tt over npn13G2 area mismatch, code 20 | `rejection.csv`, `rejection_histogram.csv`, `rejection.png` | 10,000 draws (seed 1): median 69.0 dB, 1st percentile 60.8 dB, every draw above 25 dB |
| calibration search at the five corners, nominal and 200 offset draws each | `calibration.csv`, `calibration.png` | 7 cycles in every sample; swing error at most 3.1 % (tt), 4.6 % (ss_cold), 5.5 % (ss_hot), 5.6 % (ff_cold) and 2.7 % (ff_hot) |
| model against transistors | `agreement.csv` | the table above |

The search draws the comparator's input offset (1.27 mV sigma) together with the detector followers' own area mismatch (2.1 mV sigma at 27 C), so each corner's codes spread by one or two codes: 19 to 20 at tt, 29 to 31 at ss_cold, 31 at ss_hot, 8 to 9 at ff_cold and 11 to 12 at ff_hot. The transistor search of the sign-off ended at 18, 25, 31, 5 and 16. The model's swing rises faster with code than the transistors', which moves its codes 2 to 5 codes from theirs at every corner but ss_hot.

The rejection plot marks the eight transistor samples of the sign-off (57.2 to 81.9 dB, `cal` bench at tt, in the `.ci/run` at commit aa6acb7), beside the model's draws. The model's draws lie between 56 and 110 dB, with a median of 69.0 dB against 64.2 dB for the eight transistor samples, so the two agree in range, but the model's is the area mismatch of the core alone.

## Planted circuit fault

The `[[fault]]` entry `buffer_mirror_half` draws the NMOS copy of IBUF in gt_buffer as one 4 um finger instead of two, so the buffer runs at about half its current. The sign-off catches it on the `buffer_current` row of the short `buffer_bias` bench (3.0 to 4.2 mA at tt, ss_cold and ff_hot against 5.5 to 9.0 mA, `signoff sim` of `buffer_bias` on a copy of the project with the patch applied, schematic). The slip moves the model too, because the model takes the buffer's transfer from its own `combiner_ac` run. One run of `signoff sim signoff/goringtripler.toml model --corner tt` on the patched copy gave:

| Figure | clean | with the slip |
|---|---|---|
| code found by the model | 20 | 19 |
| P3, model (dBm) | -2.56 | -4.38 |
| P3, transistors (dBm) | -3.43 | -5.84 |
| model less transistors (dB) | +0.87 | +1.46 |

The clean figures are those of the agreement table above. The model follows the slip within 0.6 dB, and the agreement row still holds, so the fault is aimed at the transistor row that guards the buffer's bias.

## What the model leaves out

- I_T is the operating point's. In the transistors the tail current rises by about 10 % once the ring swings, because the mean of X rises and the tails gain V_DS (21.9 mA at the operating point against 24.1 mA in the run at tt, code 16).
- f0 comes from the operating point's loop gain, in which each base is loaded by the full diffusion capacitance of its stage. In the steady state that charge follows the compressed current, so the transistors run 1.3 to 3.4 % faster than the model.
- The collector swing has no voltage limit. The transistors' swing flattens at high codes as the base-collector junctions start to conduct, so the model's swing rises faster with code than the transistors' (the sweep against code, `make sweep`), and its search can end at another code.
- Harmonics beyond the third, the second harmonic at the collectors, and the buffer's compression are not modelled. In an exploratory copy of the `ring` deck at tt and code 16 that also saved X, V(load) / V(X) at 3 f0 agreed with the small-signal transfer within 0.2 dB.
- The leakage model holds npn13G2 area mismatch of the core alone. Its resistors, MIMs, coils, tails and the buffer are matched.
- The comparator's systematic offset (kickback, -6 mV in the comparator bench) is not modelled.
