# gt_comparator

gt_comparator decides, once per clock cycle, whether the averaged detector holds (DET at INP) lie above the replica (REP at INN). It is a StrongARM latch with a PMOS input pair, because the inputs sit between 0.1 and 0.55 V, followed by a NOR SR latch. CLK high resets the StrongARM and the latch holds the last decision. The decision is made on the CLK falling edge, and CMP = 1 when V(INP) > V(INN).

## Ports

| Port | Direction | Notes |
|---|---|---|
| VDDD, VSS | supply | 1.14 to 1.26 V |
| INP | in | DET, 3.3 kohm from 0.3 pF of holds with three 15 uA sinks |
| INN | in | REP, 3.3 kohm from 0.3 pF of holds with three 80 uA sinks |
| CLK | in | 100 MHz from a kit standard cell, high is reset and hold |
| CMP | out | drives one sg13g2_buf_1 input |

## Design

- During reset the internal nodes X1, X2, DN and DP are pulled to VSS. Both StrongARM outputs (DN, DP) are then low, which is the hold state of the NOR latch. A NAND latch would see its forbidden input here and lose the decision at the rising edge.
- Two inverters buffer CLK, so the bench cell sees a small load.
- The kit draws threshold mismatch per instance scaled by area, but a length error of 2 nm per instance whatever its size. A 2 nm longer input device moved the trip point by 1.2 mV, and a 2 nm longer PMOS cross-coupled device by 1.1 mV. The input pair is therefore built from eight separate 4/0.5 um devices a side, and the PMOS cross-coupled pair from four 1/0.2 um devices a side.
- The NMOS latch pair is 2/0.25 um. A threshold shift of one of them reaches the input divided by about five.
- The tail is 8/0.13 um. With the short cross-coupled pairs the slowest decision near the trip point takes 0.70 to 1.38 ns, where the first cut (2 um tail, pairs at 0.4 and 0.6 um) took 1.65 to 3.5 ns. The evaluation is shorter, so less of its kickback is left on the holds at the next strobe, and the systematic offset fell from 7 to 10 mV to 3.4 to 4.9 mV, inside the 2 % of V_T budgeted for offset and kickback. The sigma rose from 1.68 to 2.08 mV.

## Testbench

`benches/comparator.sp` drives the comparator from the circuit's own detector. gt_bias, fed with VREF through 1 kohm, makes VR and IDET, and the replica followers of gt_detector make REP from VR at INN, so the common mode is the replica's own at every corner and mismatch sample. The detector followers see no swing, so their base line is driven from the bench through an rppd instead of from VD. Before the transient, two operating points move that drive until DET sits on REP. DET at INP then ramps against REP from -15 to +5 mV over 30 cycles (0.67 mV a cycle). The transient runs at a 100 ps step limit, and ngspice cuts its steps at every clock edge. Against a 20 ps limit, the offsets without mismatch in the sign-off moved by up to 0.7 mV (ss_hot and ff_hot), about one step of the ramp, and the sigma over 30 samples by less than 0.01 mV. The window lies below zero because of the kickback described in the note on detector kickback. Both inputs see the detector's own followers, holds and averaging resistors (Thevenin 3.3 kohm and 0.3 pF). CLK comes from a 50 ohm source with 50 ps edges through an sg13g2_buf_1, and CMP drives an sg13g2_buf_1. The bench cells run from their own supply.

`benches/post/comparator_offset.py` reads the waveforms the deck writes and takes, for each cycle after the first two, DET - REP at the pins at the CLK falling edge and the CMP level just before the next rising edge. The offset is the threshold that misclassifies the fewest decisions, because kickback left on the holds can make one decision next to the trip point disagree with its neighbours. The common mode is interpolated at the trip point. The script also counts CMP crossings during every CLK-high phase and reports the longest delay from a falling edge to the CMP change it caused. It fails when a column is missing or garbled, when fewer than four cycles are complete, or when the trip point is not inside the window.

| Figure | Meaning |
|---|---|
| offset_mv | input-referred trip point, signed, DET - REP at the pins |
| vcm_mv | input common mode at the trip point |
| cmp_glitches | CMP changes while CLK is high |
| decision_ns | slowest CLK fall to CMP change in the window |
| comparator_ua | mean VDDD current at 100 MHz |

## Results

Schematic. The offset sigma is over the 30 fixed-seed mismatch samples at tt, and the five corners are runs without mismatch (`signoff sim` of comparator at its rows' corners and samples).

| Figure | tt, 30 samples | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| vcm_mv | 365.0 to 373.2 | 370.7 | 245.3 | 364.4 | 368.1 | 492.0 |
| offset_mv | 2.08 sigma, -7.77 to -0.52 | -4.48 | -3.40 | -4.20 | -3.52 | -4.91 |
| cmp_glitches | 0 in every sample | 0 | 0 | 0 | 0 | 0 |
| decision_ns | 0.98 to 1.11 | 1.12 | 1.35 | 1.38 | 0.70 | 0.86 |
| comparator_ua | 32.0 to 32.4 | 32.1 | 30.4 | 28.3 | 36.9 | 34.7 |

The corner runs have no mismatch, so their offset is the systematic part, which is mostly the kickback of the evaluation held longer on DET than on REP. The offset limit is the specification's comparator offset row (sigma of at most 5 mV before trim). Every run holds CMP through every CLK-high phase of its window. The current stays below half of the 0.1 mA allowed at 100 MHz.
