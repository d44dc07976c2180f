# Swing target

Cause. The plan started from a 0.30 V core swing. In the `ring` sweeps (`make sweep`) the swing at code 0 is already 0.26 V at ss_cold and ss_hot and 0.41 V at ff_cold, and P3 at ss_hot is -32 dBm at 0.26 V and -19 dBm at 0.34 V. A 0.30 V target would have put ss_hot near -25 dBm, below the specification's -20 dBm, and ff_cold outside the DAC's range.

Fix. The target is 0.40 V. R1 is three 4 kohm rppd units and R_T two of the same units, so V_T = 2 VREF / 3 at every resistor corner. At 0.40 V, P3 at ss_hot lies between -12.8 dBm (code 16, 384 mV) and -9.8 dBm (code 24, 413 mV) in `make sweep`. The detector's replica shift was lengthened to match (trip within 1.3 % of V_T at the five corners). At ff_cold the swing at code 0 is 0.41 V, so the search ends at code 0 with a swing 3 to 4 % above target, well inside the 15 % row.
