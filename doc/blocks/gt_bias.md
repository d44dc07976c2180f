# gt_bias

gt_bias turns the bench reference VREF (0.600 V through 1 kohm) into the reference current I0 = VREF / R1 = 50 uA and hands out copies of it. An OTA drives the gate line OG of a PMOS mirror, and one unit of that mirror feeds R1. The OTA holds the top of R1 (node F) at VREF. The other PMOS units source IBUF and IDET, and an NMOS mirror sinks IDAC and the current of the swing target. The swing target V_T = VR - VD is 10 I0 across R_T. R1 is three rppd units of 4 kohm and R_T is ten parallel pairs of the same units (800 ohm), so V_T = 2 VREF / 3 = 0.400 V at every resistor corner. VBB is a PMOS switch from VCC, on while EN is high.

## Ports

| Port | Direction | Notes |
|---|---|---|
| VCC, VSS | supply | 1.14 to 1.26 V |
| VREF | in | 0.600 V, 1 kohm source, drives one OTA gate |
| EN | in | CMOS at VDDD, high turns VBB on |
| IDAC | out | sinks I0 from the DAC reference diode (0.5 to 0.71 V) |
| IBUF | out | sources 2 I0 into the NMOS reference diode of gt_buffer |
| IDET | out | sources I0 into the detector reference diode (near 0.5 V) |
| VR | out | VCC through 8 ohm, replica bases |
| VD | out | VR - V_T on 800 ohm, detector base bias |
| VBB | out | VCC through the enable switch, VSS while EN is low |

## Design

- The OTA is a five-transistor stage with an NMOS pair, because its inputs sit at 0.6 V. Its tail is biased from VCC through a 177 kohm rhigh into an NMOS diode, never from I0, so there is no state in which the loop is dead once the supply is up. This resistor is the start-up path.
- A PMOS pass device replaces the NMOS follower of the plan, which has no headroom at ss_cold (see the note on follower headroom).
- Mirror units are PMOS W/L = 80/2 um and NMOS 20/4 um, each a separate instance. The V_T sink is ten NMOS units wide (200/4 um) and cascoded from a stacked reference diode, and a 5 kohm rppd lifts the pass drain to the level of the PMOS copy. Together these hold V_T within about 1 % of its value (see the note on the V_T mirror error).
- R_T carries ten times I0 so that VD sits on 800 ohm. The detector's base currents move with the collector peaks, and on the 8 kohm of the first cut they moved VD for about 5 ns after every change of the ring amplitude (see the note on VD settling).
- A 1.35 pF MIM from VCC to OG sets the dominant pole together with the mirror gates. The second pole is at F (R1 with the pass drain). The loop has 43 to 47 dB of gain at DC.
- A 0.6 pF MIM across R_T holds V_T against kickback from the detector bases.
- VBB is the output of an inverter whose PMOS (200/0.13 um) is the switch and whose NMOS pulls VBB to VSS. A three-stage chain from EN drives it.

## Testbenches

Both decks load each output with a stand-in for its next stage: a PMOS diode (20/1 um) at IDAC, the NMOS diode of gt_buffer (8/2 um) at IBUF, an NMOS diode (10/1 um) at IDET, a 10 kohm rppd into an npn13G2 follower at VD and at VR, and a 1.2 kohm rppd at VBB, which draws 1 mA.

`benches/bias_loop.sp` runs an .ac analysis with VREF as the input. The loop is a unity-gain follower from VREF to F, so the loop gain is T = H / (1 - H) with H = v(F) / v(VREF), and the cell stays as it is. A run on a copy of the cell with the OTA input broken by 1 GH and fed through 1 F gave a phase margin within 1 deg of this method at tt and ff_cold.

`benches/bias_startup.sp` ramps VCC and VREF from 0 in 1 us through 1 ohm and 1 kohm, with uic, so no operating point can supply the live state. EN rises at 2 us. I0 is read at 2.9 to 3 us as v(F) divided by R1, with R1 taken from a replica rppd pair in the testbench that shares the corner. The supply current is taken at 1.9 to 2 us, before EN, and includes IBUF and IDET but not IDAC, which flows from the DAC supply.

The IBUF source also feeds `benches/buffer_bias.sp`, whose ibuf_margin_mv is the saturation margin of XMP1 and XMP2 with the real buffer load (282 mV or more at the five corners, see the gt_buffer notes).

## Start-up fault

The fault bias_tail_from_loop (`tests/faults/bias_tail_from_loop.patch`) replaces XRB by a PMOS copy of OG (8/2 um, about 5 uA at tt) into the tail diode, so the OTA tail follows I0. The loop then has a second state in which no current flows anywhere. An operating point from zero starts with OG low and every PMOS on, so it finds the working state, while a supply ramp with no initial conditions stays in the dead one. On a copy of the project with the patch applied (`signoff sim` of both decks at the five corners, schematic), bias_startup read 0.00002 to 0.057 uA at the five corners and bias_loop kept a phase margin of 69.3 to 76.5 deg. Only the ramp catches the slip, and signoff's fault check runs it on bias_startup.

## Results

Schematic, from `make bias` (`signoff sim` of bias_loop and bias_startup at the five corners).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| phase_margin_deg | 76.6 | 76.0 | 79.7 | 72.0 | 76.7 |
| unity_gain_mhz | 7.4 | 7.3 | 5.0 | 11.7 | 7.9 |
| i0_ua | 50.09 | 45.93 | 45.03 | 56.18 | 55.15 |
| vt_mv | 401.1 | 395.5 | 399.4 | 402.6 | 403.8 |
| idac_ua | 51.9 | 46.1 | 45.7 | 59.8 | 58.2 |
| ibuf_ua | 102.0 | 94.1 | 91.7 | 114.6 | 111.9 |
| idet_ua | 51.4 | 47.4 | 46.3 | 57.7 | 56.4 |
| vr_drop_mv | 4.2 | 4.1 | 4.0 | 4.3 | 4.2 |
| vbb_drop_mv | 10.4 | 10.3 | 11.7 | 8.6 | 9.6 |
| supply_ua | 770 | 697 | 690 | 867 | 856 |

I0 follows the rppd sheet resistance (plus or minus 10 % at wcs and bcs), as it must. With IDAC the block draws 822 uA at tt against the 0.4 mA budget, because R_T now carries 10 I0 (454 uA more than with 8 kohm). That stands in `signoff/pending`.
