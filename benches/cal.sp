goringtripler calibration run, whole circuit with the search logic
.include cal_circuit.inc
.csparam runin_kind=2

* The comparator strobes at the falling edges at 16, 26, 36, 46 and 56 ns, and DONE rises after the seventh
* edge at 61 ns. The FFT window ends 0.1 ns before the falling edge at 66 ns, 3.6 ns after the last code step,
* and the run crosses that edge, so a search that has not ended by then shows.
* tmax cannot change inside a run, so the run is phased by its tolerances and its method alone (ngspice reads them
* again at every resume):
*   coarse    Gear, reltol 1e-2, trtol 7, at the 2 ps step limit: from enable to the first decision, between
*             decisions, and across the last clock edge. ngspice sets trtol to 1 whenever an XSPICE device is
*             present, and xtrtol puts it back.
*   decision  Gear, reltol 3e-3, trtol 1: from the run-in before each strobe, which DET needs to climb back from
*             the coarse phase, until the latch has taken the decision.
*   window    trapezoidal, reltol 2e-5, trtol 1: from 64.45 to 65.95 ns, over the 1 ns FFT window and the 0.45 ns
*             the ring needs to regrow from the coarse phase; no clock edge falls in it.
* Every clock edge is crossed in Gear, because the npn13G2 model stopped trapezoidal runs, and Gear runs at small
* steps, with "timestep too small" at strobes and code steps. Gear's damping shrinks the ring in the coarse phases,
* and it regrows within 0.3 ns of each decision or window phase.
* Each Gear phase ends at the first time point past its end, read from a timer node at 1 V per us, and not on
* a breakpoint there: the first step past a breakpoint, with the order back at one, stopped the run at ss_hot
* at the end of the fourth decision phase with "timestep too small" in a core npn13G2.
vtimer timer 0 pwl(0 0 2u 2)
rtimer timer 0 1meg
.save v(timer)
.option method=gear reltol=1e-2
.tran 2p 66.5n 0 2p

.control
set timer_stops
.endc

.include cal_phases.inc
.end
