# FFT window read f3 0.057 % low

Cause. The specification's figures are read in an FFT window that must hold f3 within 0.05 % and P3 within 0.1 dB of a trapezoidal run at 0.1 ps fixed steps. With the extracted core and the bond-wire supplies, the `ring` window in Gear at reltol 5e-5 read f3 0.057 % low at tt, and Gear at 0.1 ps fixed steps read it 0.074 % low, so no Gear setting within reach met the limit. The history before the window made no difference; all of these runs settle with the tail node about 4.7 mV above the reference. Trapezoidal windows at reltol 5e-5 and 1e-4 missed too, by 0.056 % and 0.105 %. The runs are exploratory copies of the `ring` deck of `gt_core` (`doc/review-runs.md`, R13).

Fix. The windows of `ring` and `cal` run trapezoidal at reltol 2e-5 and trtol 1, which puts f3 within 0.010 % and P3 within 0.087 dB of the reference, with the tail node within 0.6 mV. The window is 1 ns, because a 1 ns and a 2 ns window of the same run agree within 0.001 GHz and 0.02 dB, so the trapezoidal phase is 1.5 ns long. It starts after the last edge that Gear must cross and stops on its own breakpoint (`doc/notes/cal-trap-timestep.md`).
