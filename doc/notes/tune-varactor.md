# Tuned tank: the varactor

## What failed

The plan tuned each collector with the kit's SVaricap (sg13_hv_svaricap), its gates coupled through a MIM and
biased at VSS, its well at VTUNE. Two things stopped it.

- The SVaricap's substrate diode (`dsubw`, vj = 0.1 V) has a junction potential that the simulator's
  temperature update drives below zero above about 55 C. The diode then returns NaN, and any circuit in which
  the well is not an ideal source fails its operating point at ss_hot and ff_hot. A single cell with a 1 ohm
  resistor in series with its well reads NaN at 60, 70 and 85 C and fine at 27 and 50 C.
- Its C-V step is shallow and lossy at 42 GHz. With the gates at VSS and the well swept from 0.2 to 1.0 V, one
  3.74 um x 0.3 um cell goes from 5.21 to 3.82 fF with Q of 9 to 12. Longer cells and more fingers lose Q fast
  (Nx = 4 reads Q of 3), because the model's well resistance grows with the finger count.

## What we tried next

- A thin-oxide NMOS with source and drain on the well node and the gate coupled in. With the kit's default
  model it reads Q of 20 to 60, but that model is quasi-static and leaves out the channel's resistance. With
  `rfmode=1` (the kit's non-quasi-static model with gate resistance) Q falls to 7 to 15. Its step sits one
  threshold above the gate, so the gate would need about 1.15 V above VREF's level to centre the step on
  VTUNE = 0.6 V, which VCC at 1.14 V does not leave.
- The kit's `rfmode=1` model puts one gate resistance (`rgo`) on each instance, whatever its finger count. A
  40-finger instance read about 9 mS of loss at one collector, so the varactors are 2 um devices in parallel,
  simulated as one instance with `m` (the same C and Q as sixteen separate instances at 0.2, 0.6 and 1.0 V).
- The band steps were tried as varactors switched by their source-drain level. With `rfmode=1` a 65 fF step
  costs about 5 mS in its high state, against 2.75 mS for a switched MIM, so the bands stay on switched MIMs.

## What we use

A PMOS in its own n-well, with source, drain and well on the tuning node (the well at VTUNE, as the plan's
SVaricap had it), the gate coupled through a 1.35 pF MIM and biased through rhigh at VGP. VGP is one V_SG of a
PMOS diode below VREF, so the step follows |V_TP| over process and temperature and sits near VTUNE = 0.6 V at
every corner. 144 instances a stage give 88 fF of span at one collector over VTUNE 0.2 to 1.0 V (`tune` bench,
tt, schematic), at 11.4 mS of loss with the reset band's MIM switched in.

The loss is large. It is carried by the tank only because L_d drops from 26.8 to about 25 pH and the core's
tank MIM shrinks to about 4 um a side, which the whole circuit and the drawn core do not have yet
(`signoff/pending`, `tuned_tank`).

## Ring runs with the block on the collectors

In a working copy (not committed) the block was put on the schematic core's collectors with the core's tank
MIM at 4 um and L_d at 25 pH, and the `modes` deck was run at code 16 with `.option rshunt=1e9`, which its
operating point needed once the earlier SVaricap sizing was in. The table gives the wanted ring mode's
zero-phase frequency (GHz) and return ratio; these are small-signal figures of the schematic, not the
frequency of a transient run.

| Band, VTUNE | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1, 0.6 V | 42.62, 3.18 | 42.31, 3.13 | 41.62, 2.39 | 43.82, 4.40 | 43.26, 3.55 |
| 0, 0.6 V | 41.09, 2.70 | 40.65, 2.56 | 40.02, 2.02 | 42.42, 3.73 | 41.96, 3.04 |
| 2, 0.6 V | 44.28, 3.80 | 44.24, 3.86 | 43.35, 2.87 | 45.33, 5.30 | 44.66, 4.22 |
| 1, 0.2 V | 43.40, 3.86 | 42.56, 3.37 | 42.25, 2.76 | 44.64, 5.63 | 44.54, 4.40 |
| 1, 1.0 V | 41.48, 3.16 | 40.67, 2.76 | 40.44, 2.35 | 42.65, 4.37 | 42.55, 3.60 |

- The band steps read -3.0 to -3.9 % and +3.2 to +4.6 % about band 1.
- VTUNE moves f by +1.8 and -2.7 % at tt, so the +2 % side is short, and by +0.6 and -3.9 % at ss_cold.
- The spread of band 1 over the corners (-2.4 to +2.8 % about tt) is narrower than the core's own without the
  block (-4.2 to +4.8 %, the same deck on the committed core), because the MIM's share of the tank is smaller.
- The wanted mode's return ratio falls below 3 at ss_hot in every band and at ss_cold in band 0. The
  counter-rotating mode's ratio reads 0.57 to 1.95, lower than without the block (0.82 to 2.57).

With the earlier SVaricap sizing, the runs at VTUNE = 0.6 V did not finish (the operating point reported a
NaN in the npn13G2 self-heating, and the run stalled); with the PMOS group as one instance of 72 devices each
run takes about 30 s.

## Toward the whole circuit

On a working branch (not landed) the block was put in the whole circuit at the reset band with VTUNE at 0.6 V
through 1 kohm and 10 pF. The core's tank MIM went from 17.6 um to 4 um a side under the C port, with the
collector's TopMetal1 carried up to the port; DRC, LVS and the symmetry rows still passed, and Palace read the
tank loop at 2.52 pH and the collector path at 13.6 pH (from 1.91 and 10.7 pH). L_d went to 25 pH.

- The `ring` bench of `signoff/gt_core.toml` at code 16 read f3 of 125.2 (tt), 123.0 (ss_cold), 121.9 (ss_hot),
  129.2 (ff_cold) and 128.3 GHz (ff_hot), a spread of 6.0 % against 10.1 % without the block, with the tails
  at 2.7 times the DAC master. The coverage rows met their limits, and f3 at VTUNE = 0.2 V at tt read
  128.15 GHz, short of 2 % above 126 GHz.
- The `cal` bench with the tails at 2.7 times the master ended at code 27 at tt (f3 124.2 GHz, 63.5 mW),
  code 9 at ff_cold (129.9 GHz) and code 31 at ss_hot, with the swing 10.8 % short there. The code range the
  corners need is then about 2.4 to 1 in current, against 2.5 to 1 between codes 2 and 29, so the DAC's scale
  leaves almost no room.
- The wanted mode's return ratio on the extracted core read 2.15 to 3.95 in band 0 and 2.93 to 5.52 in band 2,
  and the in-phase loop gain stayed at or below 0.79 in both.

The loss the block adds, about 9 mS a collector, is what costs the current; a varactor with less loss per
femtofarad of span, or a narrower VTUNE span, would give the DAC its range back.
