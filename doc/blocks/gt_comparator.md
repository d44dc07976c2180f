# gt_comparator

gt_comparator decides, once per clock cycle, whether the averaged detector holds (DET at INP) lie above the replica (REP at INN). It is a StrongARM latch with a PMOS input pair, because the inputs sit between 0.1 and 0.55 V, followed by a NOR SR latch. CLK high resets the StrongARM and the latch holds the last decision. The decision is made on the CLK falling edge, and CMP = 1 when V(INP) > V(INN).

## Ports

| Port | Direction | Notes |
|---|---|---|
| VDDD, VSS | supply | 1.14 to 1.26 V |
| INP | in | DET, 3.3 kohm and 0.3 pF source |
| INN | in | REP, same source |
| CLK | in | 100 MHz from a kit standard cell, high is reset and hold |
| CMP | out | drives one sg13g2_buf_1 input |

## Design

- During reset the internal nodes X1, X2, DN and DP are pulled to VSS. Both StrongARM outputs (DN, DP) are then low, which is the hold state of the NOR latch. A NAND latch would see its forbidden input here and lose the decision at the rising edge.
- Two inverters buffer CLK, so the bench cell sees a small load.
- The kit draws threshold mismatch per instance scaled by area, but a length error of 2 nm per instance whatever its size. A 2 nm longer input device moved the trip point by 1.2 mV, and a 2 nm longer PMOS cross-coupled device by 1.1 mV. The input pair is therefore built from eight separate 4/0.5 um devices a side, and the PMOS cross-coupled pair from four 2/0.4 um devices a side.
- The NMOS latch pair is 2/0.6 um. A 10 mV threshold shift of one of them moves the trip point by about 2 mV. Longer devices slow the regeneration too much (see the note on offset and speed).
- The tail is 2/0.13 um, so the slowest decision near the trip point stays well inside the 5 ns low phase.

## Testbench

`benches/comparator.sp` feeds each input from a hold MIM of 0.3 pF behind a 3.3 kohm rppd, the Thevenin source of DET and REP. A 10 kohm rppd from the bench source stands in for the followers that charge the holds, so kickback stays on the hold for about 3 ns. The common mode is the parameter `vcm` (0.3 V, the tt balance point). CLK comes from a 50 ohm source with 50 ps edges through an sg13g2_buf_1, and CMP drives an sg13g2_buf_1. The bench cells run from their own supply.

The differential input ramps from -15 to +15 mV over 60 cycles (0.5 mV a cycle). `scripts/comparator_offset.py` reads the waveforms the deck writes and takes, for each cycle after the first two, the hold difference at the CLK falling edge and the CMP level just before the next rising edge. The offset is the threshold that misclassifies the fewest decisions, because kickback left on the holds can make one decision next to the trip point disagree with its neighbours. The script also counts CMP crossings during every CLK-high phase and reports the longest delay from a falling edge to the CMP change it caused. It fails when a column is missing or garbled, when fewer than four cycles are complete, or when the trip point is not inside the window.

| Figure | Meaning |
|---|---|
| offset_mv | input-referred trip point, signed, at the holds |
| cmp_glitches | CMP changes while CLK is high |
| decision_ns | slowest CLK fall to CMP change in the window |
| comparator_ua | mean VDDD current at 100 MHz |

## Results

Schematic. The offset sigma is over the 30 fixed-seed mismatch samples at tt (`signoff sim` with `--samples 30`). The other corners come from `make comparator-hold` (ff_cold and ss_hot at 0.3 V) and `make comparator-cm` (ss_cold at 0.20 V and ff_hot at 0.45 V, the detector balance points there).

| Figure | tt, 30 samples | ss_cold, 0.20 V | ss_hot, 0.30 V | ff_cold, 0.30 V | ff_hot, 0.45 V |
|---|---|---|---|---|---|
| offset_mv | 2.31 sigma, -0.64 mean | 0.02 | -0.20 | -0.09 | -0.17 |
| cmp_glitches | 0 in every sample | 0 | 0 | 0 | 0 |
| decision_ns | 2.13 to 2.56 | 2.55 | 3.08 | 1.60 | 1.97 |
| comparator_ua | 35.6 to 35.9 | 31.7 | 31.4 | 40.9 | 39.6 |

The corner runs have no mismatch, so their offset is the systematic part, mostly kickback left on the holds. The offset limit is the specification's comparator offset row (sigma of at most 5 mV before trim). Every run holds CMP through every CLK-high phase of its window. The current stays below a third of the 0.1 mA allowed at 100 MHz.
