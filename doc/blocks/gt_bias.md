# gt_bias

gt_bias turns the bench reference VREF (0.600 V through 1 kohm) into the reference current I0 = VREF / R1 = 50 uA and hands out copies of it. An OTA drives the gate line OG of a PMOS mirror, and one unit of that mirror feeds R1. The OTA holds the top of R1 (node F) at VREF. The other PMOS units source IBUF and IDET, and an NMOS mirror sinks IDAC and the current of the swing target. The swing target V_T = VR - VD is 10 I0 across R_T. R1 is three rppd units of 4 kohm and R_T is ten parallel pairs of the same units (800 ohm), so V_T = 2 VREF / 3 = 0.400 V at every resistor corner. VBB is a PMOS switch from VCC, on while EN is high. READY tells gt_por that I0, the NMOS mirrors and so the swing target are up, and gt_por holds the search until then.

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
| READY | out | CMOS at VCC, high once VCC is above 1.10 V, the OTA is in balance and the NMOS mirrors carry three quarters of I0; drives one NAND input of gt_por |

## Design

- The OTA is a five-transistor stage with an NMOS pair, because its inputs sit at 0.6 V. Its tail is biased from VCC through a 177 kohm rhigh into an NMOS diode, never from I0, so there is no state in which the loop is dead once the supply is up. This resistor is the start-up path.
- A PMOS pass device replaces the NMOS follower of the plan, which has no headroom at ss_cold (see the note on follower headroom).
- Mirror units are PMOS W/L = 80/2 um and NMOS 20/4 um, each a separate instance. The V_T sink is ten NMOS units wide (200/4 um) and cascoded from a stacked reference diode, and a 5 kohm rppd lifts the pass drain to the level of the PMOS copy. Together these hold V_T within about 1 % of its value (see the note on the V_T mirror error).
- R_T carries ten times I0 so that VD sits on 800 ohm. The detector's base currents move with the collector peaks, and on the 8 kohm of the first cut they moved VD for about 5 ns after every change of the ring amplitude (see the note on VD settling).
- A 1.35 pF MIM from VCC to OG sets the dominant pole together with the mirror gates. The second pole is at F (R1 with the pass drain). The loop has 43 to 47 dB of gain at DC.
- A 0.6 pF MIM across R_T holds V_T against kickback from the detector bases.
- VBB is the output of an inverter whose PMOS (200/0.13 um) is the switch and whose NMOS pulls VBB to VSS. A three-stage chain from EN drives it.
- READY is the AND of two current comparisons, each a copy of one loop current against a fraction of another, drawn as fingers of the devices they copy. BAL rises once half of XMA's current (one finger of XML1 on OD) exceeds a quarter of an XMB unit (a stack of four), that is, once the pair is in balance and F is within about 40 mV of VREF. LAG falls once a third of an NMOS mirror finger on NR exceeds one PMOS mirror finger on OG, that is, once the NMOS mirrors, which feed IDAC and the V_T sink, carry three quarters of I0. Neither check has a threshold of its own, so both track the loop over the corners. A third check, LOW, compares six elevenths of VCC, from eleven equal rppd units, with VREF in a small NMOS pair, and holds READY low until VCC is above 1.10 V. Below about 1.05 V the detector's bias pulls VD away from VR - V_T (by 30 % at 1.0 V on a 1 us ramp of the whole circuit), so the search must not run there. A MIM on each of the three nodes holds it where it reads not ready until its devices conduct on a fast ramp.
- From a dead supply the OTA's 8 uA slews OG through about 3.5 pF of gate and MIM. On that alone, I0 comes within 10 % of its value only 185 (ff_hot) to 526 ns (ss_cold) after a 10 ns ramp, and NR trails by another 26 to 53 ns, because it charges 10 pF of mirror gates from I0 alone (the block without READY and the boosts on the ramp of `bias_ready`, schematic). Two boosts, both off in the steady state, shorten this. While BAL is low a short device (8/1 um) adds 9 to 13 tail units to the OTA. While LAG is high half a PMOS unit adds I0 / 2 into the NC diode, which cannot lift the NMOS mirrors past 1.5 I0 however late it ends.

## Testbenches

The decks load each output with a stand-in for its next stage (benches/bias_loads.inc in the two ramp decks): a PMOS diode (20/1 um) at IDAC, the NMOS diode of gt_buffer (8/2 um) at IBUF, an NMOS diode (10/1 um) at IDET, a 10 kohm rppd into an npn13G2 follower at VD and at VR, and a 1.2 kohm rppd at VBB, which draws 1 mA.

`benches/bias_loop.sp` runs an .ac analysis with VREF as the input. The loop is a unity-gain follower from VREF to F, so the loop gain is T = H / (1 - H) with H = v(F) / v(VREF), and the cell stays as it is. A run on a copy of the cell with the OTA input broken by 1 GH and fed through 1 F gave a phase margin within 1 deg of this method at tt and ff_cold.

`benches/bias_startup.sp` ramps VCC and VREF from 0 in 1 us through 1 ohm and 1 kohm, with uic, so no operating point can supply the live state. EN rises at 2 us. I0 is read at 2.9 to 3 us as v(F) divided by R1, with R1 taken from a replica rppd pair in the testbench that shares the corner. The supply current is taken at 1.9 to 2 us, before EN, and includes IBUF and IDET but not IDAC, which flows from the DAC supply. ready_low is the lowest READY over VCC at 2.9 to 3 us.

`benches/bias_ready_supply.sp` sweeps VCC, the loads' supply and EN together from 0.95 to 1.27 V, each point an operating point. ready_supply_v is the VCC at which READY rises through VCC / 2, and vt_trip_pct is V_T there against its value at the corner's supply.

`benches/bias_ready.sp` ramps VCC, the loads' supply and EN from zero in 10 ns with VREF already up, as at a power-up with EN tied high, again with uic. ready_ns is the first rise of READY through VCC / 2, and vt_at_ready_pct is V_T at that instant against its value at 0.9 to 1 us. i0_peak_pct and vt_peak_pct are the peaks of I0 and V_T against those values, and vt_settle_ns is the time from READY's rise until V_T stays within 1 % of its value.

The IBUF source also feeds `benches/buffer_bias.sp`, whose ibuf_margin_mv is the saturation margin of XMP1 and XMP2 with the real buffer load (282 mV or more at the five corners, see the gt_buffer notes).

## Start-up fault

The fault bias_tail_from_loop (`tests/faults/bias_tail_from_loop.patch`) replaces XRB by a PMOS copy of OG (8/2 um, about 5 uA at tt) into the tail diode, so the OTA tail follows I0. The loop then has a second state in which no current flows anywhere. An operating point from zero starts with OG low and every PMOS on, so it finds the working state, while a supply ramp with no initial conditions stays in the dead one. On a copy of the project with the patch applied (`signoff sim` of both decks at the five corners, schematic), bias_startup read 0.00003 to 0.0033 uA at tt, ss_cold, ss_hot and ff_cold and bias_loop kept a phase margin of 69.2 to 76.0 deg. At ff_hot the faulted loop comes up within 2 us and bias_startup reads 55.1 uA, so the slip shows at four corners. The leakage of the short boost device XMBT into the faulted tail is the likely path, which was not looked into further. Only the ramp catches it, and signoff's fault check runs it on bias_startup.

The fault bias_ready_one_finger (`tests/faults/bias_ready_one_finger.patch`) sizes the LAG check with one NMOS finger instead of a stack of three, so LAG falls once the NMOS mirrors carry a quarter of I0. On a patched copy, bias_ready read vt_at_ready_pct of 52 to 72 % at the five corners (`signoff sim`, schematic, and signoff's fault check in the `.ci/run` at 9ba58dc), against at least 90 % in its row.

## Results

Schematic, from `make bias` (`signoff sim` of bias_loop, bias_startup, bias_ready_supply and bias_ready at the five corners).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| phase_margin_deg | 76.1 | 75.4 | 79.2 | 71.8 | 76.4 |
| unity_gain_mhz | 6.6 | 6.5 | 4.5 | 10.3 | 7.0 |
| i0_ua | 50.09 | 45.93 | 45.02 | 56.18 | 55.15 |
| vt_mv | 401.1 | 395.5 | 399.4 | 402.6 | 403.9 |
| idac_ua | 51.9 | 46.1 | 45.7 | 59.8 | 58.2 |
| ibuf_ua | 102.0 | 94.1 | 91.7 | 114.6 | 111.9 |
| idet_ua | 51.4 | 47.4 | 46.3 | 57.7 | 56.4 |
| vr_drop_mv | 4.2 | 4.1 | 4.0 | 4.3 | 4.2 |
| vbb_drop_mv | 10.4 | 10.3 | 11.7 | 8.6 | 9.6 |
| supply_ua | 784 | 708 | 702 | 883 | 877 |
| ready_low | 1.000 | 1.000 | 0.999 | 1.000 | 0.992 |
| ready_ns | 138 | 196 | 175 | 108 | 114 |
| vt_at_ready_pct | 122 | 127 | 121 | 123 | 119 |
| ready_supply_v | 1.104 | 1.101 | 1.103 | 1.104 | 1.106 |

I0 follows the rppd sheet resistance (plus or minus 10 % at wcs and bcs), as it must. With IDAC the block draws 836 uA at tt against the 0.4 mA budget, because R_T carries 10 I0 (454 uA more than with 8 kohm) and the READY monitor about 14 uA, most of it in the supply divider and its comparator. That stands in `signoff/pending`.

On the fast ramp the boosts overshoot: I0 peaks at 112 to 124 % of its value and V_T at 121 to 129 %, so READY rises while V_T is still high. V_T is within 1 % of its value for good 50 to 67 ns after READY rises, and gt_por's delay of 65 to 180 ns follows READY. The whole circuit's `power_up` run shows the search after that delay (see gt_por).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| i0_peak_pct | 118 | 113 | 112 | 124 | 118 |
| vt_peak_pct | 124 | 129 | 123 | 125 | 121 |
| vt_settle_ns | 59 | 50 | 64 | 54 | 67 |

Over 10 fixed-seed mismatch samples at ss_cold and at ff_hot (`signoff sim` of bias_startup and bias_ready with `--samples 10`, schematic), ready_low stayed at 0.989 or more, ready_ns lay within 193.0 to 202.2 ns and 113.7 to 114.7 ns, vt_at_ready_pct within 126.7 to 127.9 % and 118.5 to 119.9 %, and vt_settle_ns within 47.2 to 52.6 ns and 63.9 to 70.5 ns. ready_supply_v lay within 1.092 to 1.110 V over the same samples at ss_cold (sigma 5.8 mV), 30 mV below the lowest supply, and its row holds there.
