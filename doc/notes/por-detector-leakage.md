# gt_por: detector pull-up lost to leakage at ff_hot

## What was seen

The first gt_por pulled the detector output up with a 0.15/10 um PMOS whose gate sat at VSS, about 50 nA at the nominal supply, against the 0.5/1 um NMOS of the detector. At ff_hot the detector never showed the supply as low. Its output stayed under half of VDDD from the start of the 5 us ramp, the trip measure found nothing, and POR_N was released by the delay alone at VDDD = 0.63 V, 0.50 of its final value (`signoff sim` of `por_ramp`, ff_hot, schematic). The other corners tripped at 0.69 V (ff_cold) to 0.91 V (ss_cold). The same version's 0.94 pF delay capacitor held the reset for 0.66 to 2.0 us, which made the whole-logic ramp bench too long to run.

## Cause

At low VDDD the PMOS diode of the detector leaks into its 1 Mohm load, which lifts the NMOS gate by some hundred millivolts. At ff_hot the NMOS's subthreshold current at that gate voltage is larger than the few nanoamps that the long PMOS gives near its own threshold, so the detector output never rises.

## Fix

- The pull-up is now 1 Mohm of rhigh. Its current grows linearly from zero volts and stays above the NMOS leakage until the NMOS gate reaches a threshold, and it costs about 1 uA once the supply is up.
- The NMOS was narrowed and the diode's length chosen so that the highest corner stays below 1.0 V. Trips now lie between 0.61 V (ff_hot) and 0.92 V (ss_cold), and every corner reads its supply as low from the start of the ramp (`signoff sim` of `por_ramp`, five corners, schematic).
- The delay capacitor is now 6 um square, which gives 65 to 180 ns from the start of a 20 ns ramp to the release. At 12 um square (175 to 532 ns) the ramp bench of the logic, with a 200 ns ramp, took 74 to 200 s of CPU a corner, because the running clock costs several hundred time points a cycle while the reset is held. At 6 um square, with the ramp shortened to 100 ns, it takes 33 to 54 s (`signoff sim` of `power_on`, five corners, schematic).
