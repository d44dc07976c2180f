# gt_detector: the collectors' harmonics pulled the trip 2.7 % high

## What was seen

In the calibration runs the search ended with the swing 2.7 to 5.9 % above the 0.400 V target, and at ss_hot it pinned at code 31 with DET - REP still negative, while the detector testbench, driven with pure sines, tripped within 0.7 % of V_T. Two things were found, each about half of the gap. The calibration deck's Gear decision phases read the ring about 3 % small (see `doc/notes/detector-decision-gear.md`). The other half is the detector itself.

## Cause

Each follower charges its hold on the positive peak of its collector, while core swing is the fundamental. The collectors are not sines. At the working swing the base-collector junctions conduct for part of each cycle, and the collector carries harmonics of a few percent that flatten its positive peak. From the decision_phase bench, trapezoidal phase, extracted core, window 23.5 to 24.5 ns:

| Run | Fundamental (mV) | h2 | h3 | h4 | Positive peak below the fundamental |
|---|---|---|---|---|---|
| tt, code 18 | 411.2 | 4.1 % at 2.73 rad | 2.4 % at -0.19 rad | 0.8 % at 2.36 rad | 3.2 % |
| ss_hot, code 31 | 413.9 | 3.3 % at 2.56 rad | 2.1 % at -0.26 rad | 0.7 % at 2.14 rad | 3.1 % |

Ratios are to the fundamental at C1, and phases are against it in sine terms. The three collectors agree within 0.5 % of the ratio and 0.04 rad.

The detector testbench now has a `wave` parameter that adds the tt harmonics to its three sources, scaled back through the 50 ohm and 46 fF at each pin, and it reads the pin harmonics back (pin_h2_ratio to pin_p4_rad, within 0.001 and 0.03 rad of the ring's). Its trip is now the mean fundamental at the pins, taken by integration over the last 42 periods, not half the peak-to-peak. With the detector as it stood (`signoff sim` of `detector` at tt, schematic):

| Drive | trip_mv | vt_mv | trip_error_pct |
|---|---|---|---|
| pure sines (wave = 0) | 401.3 | 400.7 | +0.16 |
| the collectors' own waveform (wave = 1) | 411.6 | 400.7 | +2.72 |

So the detector needs 2.6 % more fundamental on the real collectors than on sines. The peak compression is the same within 0.1 % at ss_hot and code 31, so one correction serves both corners.

## Fix

The replica base shift (xrsh) is 6.1 um long instead of 5 um, which lowers REP by about 11 mV and brings the trip on the collectors' waveform back to V_T. With the new VD line of `doc/notes/detector-vd-settling.md` (`signoff sim` of `detector` at the five corners, schematic):

| Drive | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| the collectors' own waveform, trip_error_pct | +0.27 | +0.74 | +0.52 | -0.34 | -0.21 |
| pure sines, trip_error_pct | -2.30 | | -1.86 | | |

In the circuit, the static decision_phase run at tt and code 18 (trapezoidal, extracted core) reads DET - REP = +7.15 mV at a swing of 409.3 mV and V_T of 400.6 mV, so the detector trips there at about 402 mV, 0.4 % above V_T. Before the change the same run read -5.75 mV at 411.1 mV with V_T at 404.1 mV, a trip near 417 mV.

The shift is a mirrored I0 in an rppd, as before, so it follows V_T over the resistor corners. It does not follow the harmonic content, which moves with code and corner. Between tt at code 18 and ss_hot at code 31 the peak compression moved by 0.1 % of the swing. The model's detector runs (`benches/model/detector_tran.sp`) still drive pure sines, so the model now reads the detector about 2 % low.
