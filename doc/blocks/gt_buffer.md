# gt_buffer

gt_buffer amplifies the third harmonic at the combiner node X and drives it into the 50 ohm load. Five npn13G2 units (Nx = 1) in parallel form one common-emitter stage. Their base BQ takes X through a DC-blocking MIM, their collector CO sits on the coil L_o to VCC, and a series MIM with the shunt coil L_m at the pad matches CO to 50 ohm. The coils are in gt_coils.

The base is biased through L_x from VBX, the collector of a diode-connected reference unit of the same size. The reference unit takes its current from IBUF through two mirrors, so the gain units run at a set current density of 1.4 mA a unit, 7 mA in all at tt.

## Ports

| Port | Direction | Notes |
|---|---|---|
| VCC, VSS | supply | 1.14 to 1.26 V |
| X | in | combiner node, through a 0.18 pF MIM |
| IBUF | in | NMOS reference diode, gt_bias sources 2 I0 (100 uA at tt) |
| BQ | inout | base of the gain units, L_x to VBX |
| VBX | inout | reference unit and 1.35 pF decoupling MIM, the cold end of L_x |
| CO | inout | collector of the gain units, L_o to VCC |
| RFO | out | through a 0.04 pF series MIM to the pad and L_m |

## Bias

| Device | Size | Current at tt | Role |
|---|---|---|---|
| xmn1 | NMOS 8/2 um, 2 fingers | 100 uA | diode on IBUF |
| xmn2 | NMOS 8/2 um, 2 fingers | 100 uA | 1:1 copy into the PMOS diode |
| xmp1 | PMOS 180/0.5 um, 18 fingers | 100 uA | diode |
| xmp2 | PMOS 2400/0.5 um, 240 fingers | 1.33 mA | source of the reference unit |
| xqr | npn13G2, Nx = 1 | 1.33 mA | reference unit, sets VBX |

- xmp2 works between VCC and VBX, which is one V_BE of the reference unit. At ss_cold that leaves 0.18 V, so xmp2 runs in weak inversion, where its V_DSAT is about 0.1 V. The design is in the note on bias headroom.
- The NMOS mirror is 1:1, so the PMOS diode carries 100 uA and the mirror overhead is about 1.4 mA.
- The PMOS ratio is 13.3, not 14. The gain units sit at VCC and the reference unit at V_BE, and at the higher V_CE the units draw about 5 % more than the reference unit at tt (3 % at ss_cold and 9 % at ff_hot, from collector currents printed in exploratory runs of the buffer_bias deck).

## Testbench

`benches/buffer_bias.sp` feeds gt_buffer from gt_bias through IBUF, as in the circuit. The other outputs of gt_bias see the stand-ins of the bias testbenches. The base is fed through L_x, the collector through L_o, and RFO carries L_m, the pad and the 50 ohm load. X is held near its DC level through a low rppd, because the buffer sees it only through its DC block. VCC and VREF ramp from zero over 1 us with no initial conditions, and the figures are read at 3.9 to 4 us, so the idle point comes from a transient.

| Figure | Meaning |
|---|---|
| buffer_ma | current of the five gain units, through L_o |
| mirror_ma | the rest of the buffer's VCC current (PMOS diode and reference unit) |
| mirror_margin_mv | smallest V_DS - V_DSAT of xmn1, xmn2, xmp1, xmp2 and the two IBUF units of gt_bias |
| xmp2_margin_mv, xmn2_margin_mv, ibuf_margin_mv | the same margin for single devices |
| vbx_mv | VBX |

V_DS comes from the terminal nodes and V_DSAT from the device's own `vdss` in the PSP model.

The project rows buffer_mirror_margin (at least 50 mV) and buffer_current (5.5 to 9.0 mA) use this bench at every corner. The current follows I0 = VREF / R1, which moves by -10 % to +12 % with the rppd corner, and the V_DS differences above add -10 % (ss_cold) to +9 % (ff_hot) against tt. The limits hold that spread around 7 mA at tt.

## Results

Schematic, from `make buffer-bias` (`signoff sim` of buffer_bias at the five corners).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| buffer_ma | 7.08 | 5.86 | 6.05 | 8.43 | 8.45 |
| mirror_ma | 1.46 | 1.25 | 1.29 | 1.68 | 1.68 |
| mirror_margin_mv | 172 | 84 | 130 | 213 | 190 |
| xmp2_margin_mv | 172 | 84 | 130 | 213 | 262 |
| xmn2_margin_mv | 452 | 389 | 341 | 574 | 520 |
| ibuf_margin_mv | 412 | 380 | 282 | 549 | 440 |
| vbx_mv | 895 | 950 | 859 | 934 | 842 |

xmp2 sets the smallest margin at every corner but ff_hot, where the PMOS diode does. The earlier bias (xmn2 56/1 um, xmp1 and xmp2 40/0.5 um) gave, in the same testbench at tt, 4.90 mA in the gain units with xmp2 158 mV and xmn2 104 mV inside the linear region.

The `ring` testbench (schematic, `signoff sim` of ring at the code that the search picks at each corner) gives this third-harmonic power with the earlier and the present bias, with every other block as in the previous release of the circuit.

| Corner, code | P3 before (dBm) | P3 now (dBm) | Supply power before and now (mW) |
|---|---|---|---|
| tt, 7 | -10.28 | -8.80 | 37.1, 38.9 |
| ss_cold, 13 | -12.54 | -11.00 | 32.7, 34.5 |
| ss_hot, 18 | -11.88 | -9.84 | 35.0, 37.5 |
| ff_cold, 0 | -8.83 | -7.76 | 41.0, 42.1 |
| ff_hot, 3 | -8.21 | -6.82 | 42.3, 44.1 |

f3 and the core swing moved by less than 0.02 GHz and 0.3 mV.
