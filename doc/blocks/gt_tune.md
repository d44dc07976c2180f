# gt_tune

gt_tune holds the parts that tune the ring: on each collector two band MIMs switched to ground, and a
varactor group whose capacitance follows VTUNE. The three stages are alike. BAND[1:0] from the calibration
logic selects the band, and HOLD puts the varactor wells on VREF while the logic counts the ring frequency.
The block is designed and characterised on its schematic. It is not yet in the whole circuit or in the drawn
core (`signoff/pending`, `tuned_tank`).

## Ports

| Port | Dir | Notes |
|---|---|---|
| C1, C2, C3 | inout | the ring collectors |
| VTUNE | in | 0.2 to 1.0 V from the loop filter, through 1 kohm and 10 pF on the bench |
| VREF | in | 0.6 V reference, the wells' level during the band count |
| HOLD | in | high while the band count runs |
| BAND1, BAND0 | in | band in use: 0 has the most capacitance, 1 is the reset band, 2 the least |
| VCC, VDDD, VSS | supply | VDDD feeds the decode and the switch drives |

## Design

- Band MIMs: 10.2 um x 10.2 um, each with a 360 um NMOS switch to ground (about 2 ohm on and 270 fF off at tt).
  Band 0 switches both in, band 1 one, band 2 none. An off switch's drain is held at VDDD through rhigh by
  the complement of its gate, so its junctions stay reverse biased under the collector swing.
- Varactors: 72 PMOS of 2 um x 0.13 um a stage, source, drain and n-well on the tuning node VW, gates
  coupled through a 1.35 pF MIM and biased at VGP through about 22 kohm. VGP is one V_SG of a PMOS diode
  below VREF, so the C-V step tracks |V_TP| and sits near VTUNE = 0.6 V. The choice against the kit's
  SVaricap is in the note on the tuned tank's varactor.
- VW carries the three stages' varactor current to a 1.8 pF MIM, where the ring mode's currents cancel.
- The hold is two transmission gates, VTUNE to VW and VREF to VW.

## Results

`tune` bench of `signoff/goringtripler.toml` (`signoff sim ... tune`, schematic): admittance at C1 at 42 GHz,
VTUNE through 1 kohm and 10 pF, C2 and C3 held at VCC.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| band 0 less band 1 (fF) | 68.3 | 77.5 | 75.6 | 60.0 | 58.8 |
| band 1 less band 2 (fF) | 68.3 | 77.5 | 75.6 | 60.0 | 58.8 |
| VTUNE 0.2 to 0.6 V, band 1 (fF) | 34.0 | 11.0 | 28.3 | 36.3 | 45.9 |
| VTUNE 0.6 to 1.0 V, band 1 (fF) | 31.5 | 56.5 | 37.0 | 28.6 | 17.1 |
| C at band 1, VTUNE 0.6 V (fF) | 470 | 469 | 484 | 451 | 459 |
| G at band 1, VTUNE 0.6 V (mS) | 9.02 | 7.65 | 10.13 | 8.20 | 8.10 |
| largest G (mS) | 11.8 | 11.8 | 14.2 | 10.1 | 10.5 |

The two band steps read alike because the MIMs and switches are equal. The span of the varactors splits
unevenly at ss_cold and ff_hot, where the bias diode's tracking is weakest.

The ring's own figures with the block on its collectors (the `modes` deck with the schematic core, the core's
tank MIM at 4 um and L_d at 25 pH, in a working copy that is not committed) are in the note on the tuned
tank's varactor.
