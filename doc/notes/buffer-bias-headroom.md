# gt_buffer: the bias mirror ran out of saturation

## What was seen

The first bias of the buffer multiplied IBUF by 14 in an NMOS mirror (xmn2, 56/1 um) into a PMOS diode, and a PMOS copy of 40/0.5 um (xmp2) fed the diode-connected reference unit. With those sizes `benches/buffer_bias.sp` (schematic, `signoff sim` at the five corners) gives 3.60 to 6.51 mA in the five gain units against 7 mA. xmp2 sits 116 to 192 mV inside the linear region, and xmn2 up to 187 mV, at every corner but ff_cold. Out of saturation, xmp2 passes changes of VCC on to the current, which was lowest at ss_hot, where P3 is budgeted.

## Cause

xmp2 works between VCC and VBX, one V_BE of an npn13G2 at 1.4 mA. That V_BE is 0.96 V at ss_cold (wcs, -40 C) and 0.87 V at ss_hot, so xmp2 has 0.18 V and 0.27 V of V_SD at the low supply. A 40/0.5 um device is in strong inversion at 1.4 mA, and its V_DSAT is far above either. xmn2 lost its headroom under the V_SG of the 1.4 mA PMOS diode.

## Fix

- xmp2 is 2400/0.5 um in 240 fingers and runs in weak inversion. Its V_DSAT is about 0.11 V at ss_cold, and the margin is 84 mV there. In exploratory operating-point runs of a lone PMOS pair at 1.4 mA (decks not kept), L = 0.13 um reached the same V_DSAT with less area, but at 0.15 V of V_SD it delivered 57 to 73 % of the diode current against 87 to 91 % at L = 0.5 um (800 and 1600 um wide, at ss_cold, ss_hot and ff_cold), through drain-induced barrier lowering.
- The NMOS mirror is now 1:1 (8/2 um), so the PMOS diode (180/0.5 um) carries 100 uA and xmn2 keeps more than 340 mV of margin. The mirror overhead falls from 2.8 mA to about 1.4 mA.
- The PMOS ratio is 13.3. The gain units sit at VCC and the reference unit at V_BE, and the units draw about 5 % more at tt, so they run at 1.4 mA.

The figures at the five corners are in the block notes. The current still follows I0, which moves with the rppd corner, but no longer follows VCC.
