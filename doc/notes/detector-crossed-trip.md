# gt_detector: trip outside 2 % where the MIM and npn13G2 corners part

## What was seen

At the crossed corners of `doc/crossed.md` (`signoff sim crossed/crossed.toml detector`, schematic, with the detector as committed in abd9152), the trip left the 2 % budget wherever the passive corners run against the devices:

| Crossing | trip_error_pct | 105_95 | 95_105 |
|---|---|---|---|
| ss_cold_rcfast (ss, res and cap bcs, 1.14 V, -40 C) | +2.90 | +2.73 | +2.97 |
| ff_cold_rcslow (ff, res and cap wcs, 1.26 V, -40 C) | -1.77 | -2.01 | -1.62 |
| ff_hot_rcslow (ff, res and cap wcs, 1.26 V, 85 C) | -2.91 | -3.17 | -2.74 |

The same corners with the passives following the process (the locked ones) stayed within -1.3 % and +1.0 %. The testbench then started its sines at full amplitude (see `doc/notes/detector-settling-budget.md`). That moved the two unequal-stage cases apart, but it left the equal-stage trip at ss_hot within 0.01 %.

## Cause

Two capacitive dividers set how much of the collector swing reaches the follower's base-emitter junction, and both are ratios of npn13G2 capacitance to MIM:

- C_s (100 fF) against the follower input (about 6 fF), which took 6 % of the swing;
- the hold MIM (0.1 pF) against the base-emitter capacitance, which lifts the hold with the base and takes a few percent more.

With the locked corners the MIM and the npn13G2 move together and the ratios hold. At ss_cold we ran the cap corner and the res corner apart from each other (`signoff sim` of the detector bench with extra corners in a scratch configuration): with C_s at 300 fF, the MIM corner alone moved the trip by +1.0 % and the rppd corner alone by +0.2 %. The rest of the spread came from U_T ln 8.5, which left the cold corners about 0.7 % high and the hot corners about 0.7 % low, so the cold and hot ends of each crossing added up.

## Fix

- C_s is 300 fF, so the first divider takes 2 % of the swing and its corner spread falls to a third.
- The replica runs at 5.3 times the detector current density instead of 8.5, which leaves the peak shortfall stationary in temperature near 0.4 V.
- The replica base shift resistor is 5 um instead of 5.4 um, which centres the trip between the two ends.

The hold divider stays as it is, because a larger hold would undo the settling fix (see `doc/notes/detector-settling-budget.md`). After the change the trip lies within -0.7 % and +0.7 % at the five locked corners (`make detector`) and within -1.7 % and +1.8 % at the six crossings (`make crossed`), both schematic, with the unequal-stage cases within 0.03 % of the equal one.
