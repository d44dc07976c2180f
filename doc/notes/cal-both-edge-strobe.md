# Comparator strobed at both clock edges

We tried to end the search in half the time by strobing the comparator at every CLK edge. A kit XNOR of the buffered clock and a copy delayed by sg13g2_dlygate4sd3_1 cells gave a low pulse after each edge; the StrongARM evaluated during the pulse, and the logic registered CMP on the pulse's rising edge. That leaves 5 ns a bit for the DAC, the ring, the detector and the decision together, and would have cut the `cal` run from 71.5 ns to about 36 ns.

Cause of the failure. The StrongARM as sized for offset (eight 4/0.5 um units a side, 2 um tail, cross-coupled devices at L = 0.4 and 0.6 um) needs 1.3 to 1.7 ns from the strobe to CMP at tt, so it does not fit a short pulse:

| Strobe | Comparator | Result (comparator bench, `signoff sim`, schematic, no mismatch) |
|---|---|---|
| 2 delay gates, 0.66 to 0.81 ns (cosim_smoke, ff_hot to ss_cold) | as drawn | tt: CMP never changed over the ramp |
| 4 delay gates, 1.44 ns at tt | as drawn | tt: CMP changed 1.66 ns after the strobe for 3.4 mV, during the next reset |
| 4 delay gates | 8 um tail | tt: 1.33 to 1.64 ns, one hold glitch |
| 4 delay gates | 8 um tail, cross-coupled pairs at L = 0.13 um | tt: 0.82 to 0.94 ns, offset -3.6 mV, no glitch; ss_cold: the operating point failed |
| 3 delay gates, 0.79 (ff_cold) to 1.50 ns (ss_hot) | as the last row | ss_cold: 1.32 ns against a 1.24 ns strobe, one hold glitch; ss_hot: 1.30 against 1.50 ns |

With four delay gates and the XNOR, ngspice's operating point failed at ss_cold ("trouble with node xb.net1" in the input buffer, after gmin and source stepping), while three gates and the XNOR, or four gates alone, solved. A strobe long enough for the slow corners also leaves too little of the 5 ns for the DAC (tau 0.52 ns at ss_hot) and the detector.

Fix. None kept: the comparator decides once a clock cycle at the falling edge, as before, and the run time is cut by the other means in the note on the calibration run time. A faster search needs a faster comparator first, sized again for offset and kickback, and a strobe generator that solves at every corner.
