goringtripler calibration run with trapezoidal run-ins before each strobe, whole circuit with the search logic
.include cal_circuit.inc
.csparam runin_kind=4

* The calibration deck's phases, with the run-in before each strobe trapezoidal at the FFT window's settings.
* Gear at reltol 3e-3 holds the ring about 3 % below its swing, and DET - REP with it
* (doc/notes/detector-decision-gear.md). The run-in stops on its breakpoint 60 ps before the strobe, so that
* Gear crosses the clock edge: a run-in that ended 50 ps before it once stopped with "timestep too small" in a
* core npn13G2. A record of what the search finds without Gear's damping, not in CI.
.option method=gear reltol=1e-2
.tran 2p 66.5n 0 2p

.include cal_phases.inc
.end
