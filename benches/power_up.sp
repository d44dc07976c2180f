goringtripler power-up with EN tied high, whole circuit with the search logic
.include cal_circuit.inc
.csparam runin_kind=2
.csparam supply={vdd}
.csparam level={vddd}
.param supply_ramp=10n
.csparam ramp={supply_ramp}

* The calibration deck's circuit, but VCC, VDDD and EN rise from zero together in supply_ramp and the run
* has no operating point, so only the circuit itself can hold the search until its bias and swing target
* are up.
* EN follows VDDD, as a pin tied to it would; VREF stays at 0.600 V through 1 kohm and the clock runs from
* the start. The run is coarse until the power-on reset lets go, and from the first clock edge after that
* the calibration deck's phases follow, moved to that edge. tmax stays at 2 ps for the whole run, because
* at 20 ps the coarse phases left the ring dead at every decision.
* TIMER
* reads the time at 1 V per us, so that a stop on it sets no breakpoint
vtimer timer 0 pwl(0 0 2u 2)
rtimer timer 0 1meg
.save v(xdut.xio.power_pin) v(xdut.xio.clock_pin) v(timer)
.option method=gear reltol=1e-2
.tran 2p 2u 0 2p uic

.control
alter @vcc_src[pwl] = [ 0 0 $&ramp $&supply ]
alter @vddd_src[pwl] = [ 0 0 $&ramp $&level ]
alter @ven[pwl] = [ 0 0 $&ramp $&level ]
let half = level / 2
set xtrtol=7

* RELEASE OF THE RESET
stop when v(xdut.xio.power_pin) > $&half
run
let reached = time[length(time) - 1]
if reached > 1.9e-6
  echo "power_up: the power-on reset was not released within 1.9 us"
  quit 1
end
let release_ns = reached * 1e9
echo "release_ns = $&release_ns"
delete all

* FIRST CLOCK EDGE AFTER IT
stop when v(xdut.xio.clock_pin) < $&half
resume
delete all
stop when v(xdut.xio.clock_pin) > $&half
resume
delete all
* the bench clock's rising edges lie at 1 ns + k 10 ns, and the clock tree delays them by about 0.15 ns
let edge = time[length(time) - 1]
let origin = 1e-8 * floor((edge - 1e-9) / 1e-8 + 0.5)
set resumed

* Every fine phase here must end without a breakpoint. The first step past one, with the order back at
* one, failed to converge in a core npn13G2 now and then: the trapezoidal FFT
* window of the calibration deck stopped with "timestep too small" at its end at tt, and ran through once
* the ramp was 10 ps longer, and a Gear window did the same at ff_hot. So the window is Gear, and each phase
* ends at the first time point past its end, read from the timer node.
set gear_window
set timer_stops
* The decision phases run at reltol 1e-3: at 3e-3 Gear stopped on the fourth strobe's clock edge at ss_hot
* with "timestep too small" in a core npn13G2, and at 1e-3 it crossed.
set fine_decisions
.endc

.include cal_phases.inc
.end
