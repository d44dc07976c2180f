goringtripler calibration run, whole circuit with the search logic
.include cal_circuit.inc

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
.option method=gear reltol=1e-2
.tran 2p 66.5n 0 2p

.control
* PHASES
* the end of each phase in ns, and its kind: 1 coarse, 2 decision, 3 window
let runin = 2.5
let settle = 1.5
compose strobes values 16 26 36 46 56
let ends = vector(13)
let kinds = vector(13)
let index = 0
while index < 5
  let ends[2 * index] = strobes[index] - runin
  let kinds[2 * index] = 1
  let ends[2 * index + 1] = strobes[index] + settle
  let kinds[2 * index + 1] = 2
  let index = index + 1
end
let ends[10] = 64.45
let kinds[10] = 1
let ends[11] = 65.95
let kinds[11] = 3
let ends[12] = 66.5
let kinds[12] = 1
let phase = 0
while phase < length(ends)
  let kind = kinds[phase]
  let until = ends[phase] * 1e-9
  if kind = 1
    set xtrtol=7
    option method=gear reltol=1e-2
  end
  if kind = 2
    set xtrtol=1
    option method=gear reltol=3e-3
  end
  if kind = 3
    set xtrtol=1
    option method=trap reltol=2e-5
  end

* ngspice puts a breakpoint at each stop time, and a "time >" stop comes one short step after it. The window
* stops on its breakpoint instead, so that short step falls to Gear: a trapezoidal step there once stopped
* with "timestep too small".
  let least = until + 1e-16
  if kind = 3
    stop when time ge $&until
    let least = until - 1e-16
  else
    stop when time > $&until
  end
  if phase = length(ends) - 1
    let least = until - 1e-16
  end
  if phase = 0
    run
  else
    resume
  end
  delete all

* A run that stops short has failed. Resuming it would start a new run from zero, so quit with an error.
  let reached = time[length(time) - 1]
  if reached < least
    echo "cal: phase $&phase stopped at $&reached s, short of $&until s"
    quit 1
  end
  let phase = phase + 1
end
rusage traniter
write cal.raw v(xdut.c1) v(xdut.c2) v(xdut.c3) v(load) v(xdut.vr) v(xdut.vd) v(xdut.det) v(xdut.rep) v(xdut.t) v(clk) v(en) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(vcc) v(vddd) i(vcc_src) i(vddd_src) @q.xdut.xbuf.xqa.qnpn13g2[ic] @q.xdut.xbuf.xqb.qnpn13g2[ic] @q.xdut.xbuf.xqc.qnpn13g2[ic] @q.xdut.xbuf.xqd.qnpn13g2[ic] @q.xdut.xbuf.xqe.qnpn13g2[ic]
.endc
.end
