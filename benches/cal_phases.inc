* PHASES OF THE CALIBRATION RUN
* Included after the deck's .tran. The deck sets the csparam runin_kind, the settings of the run-in before
* each strobe: 2 for the decision phase's Gear settings, or 4 for trapezoidal at the FFT window's settings,
* which stops 60 ps before the strobe so that Gear crosses the clock edge.
* The times below hold for a search whose first rising clock edge after the release of the logic's reset
* falls at 1 ns. A deck that has already run up to that release sets the variable resumed and the vector
* origin, the time of that edge less 1 ns, and the whole table moves by origin. A deck that sets the
* variable gear_window runs the FFT window in Gear at reltol 5e-5 (kind 5) instead of trapezoidal. A deck
* that sets the variable timer_stops, and saves a node timer that reads 1 V per us, ends its Gear phases at
* the first time point past their end instead of on a breakpoint there. A deck that sets the variable
* fine_decisions runs its decision phases at reltol 1e-3 instead of 3e-3.
.control
if $?resumed
  let shift = origin * 1e9
else
  let shift = 0
end
* the end of each phase in ns, and its kind: 1 coarse, 2 decision, 3 window, 4 trapezoidal run-in
let runin = 2.5
let settle = 1.5
let edge = 0.06
compose strobes values 16 26 36 46 56
let strobes = strobes + shift
let ends = vector(18)
let kinds = vector(18)
let count = 0
let index = 0
while index < 5
  let ends[count] = strobes[index] - runin
  let kinds[count] = 1
  let count = count + 1
  if runin_kind = 4
    let ends[count] = strobes[index] - edge
    let kinds[count] = 4
    let count = count + 1
  end
  let ends[count] = strobes[index] + settle
  let kinds[count] = 2
  let count = count + 1
  let index = index + 1
end
let ends[count] = 64.45 + shift
let kinds[count] = 1
let ends[count + 1] = 65.95 + shift
let kinds[count + 1] = 3
if $?gear_window
  let kinds[count + 1] = 5
end
let ends[count + 2] = 66.5 + shift
let kinds[count + 2] = 1
let count = count + 3

let phase = 0
while phase < count
  let kind = kinds[phase]
  let until = ends[phase] * 1e-9
  if kind = 1
    set xtrtol=7
    option method=gear reltol=1e-2
  end
  if kind = 2
    set xtrtol=1
    if $?fine_decisions
      option method=gear reltol=1e-3
    else
      option method=gear reltol=3e-3
    end
  end
  let trapezoidal = (kind eq 3) + (kind eq 4)
  if trapezoidal
    set xtrtol=1
    option method=trap reltol=2e-5
  end
  if kind = 5
    set xtrtol=1
    option method=gear reltol=5e-5
  end

* ngspice puts a breakpoint at each stop time, and a "time >" stop comes one short step after it. The
* trapezoidal phases stop on their breakpoint instead, so that short step falls to Gear: a trapezoidal step
* there once stopped with "timestep too small".
  let least = until + 1e-16
  if trapezoidal
    stop when time ge $&until
    let least = until - 1e-16
  else
    if $?timer_stops
      let timer_until = until * 1e6
      stop when v(timer) > $&timer_until
    else
      stop when time > $&until
    end
  end
  if phase = count - 1
    let least = until - 1e-16
  end
  if $?resumed
    resume
  else
    if phase = 0
      run
    else
      resume
    end
  end
  delete all

* A run that stops short has failed. Resuming it would start a new run from zero, so quit with an error.
* A phase that ends on the timer has reached its end when the timer has passed it: at the 2 ps step limit
* a time point can fall on the end itself, where the timer reads past it by rounding alone. The last phase
* may end at the run's stop time instead, so it keeps the check on time.
  let reached = time[length(time) - 1]
  let short = reached lt least
  if $?timer_stops
    if trapezoidal = 0
      if phase < count - 1
        let short = v(timer)[length(time) - 1] le timer_until
      end
    end
  end
  if short
    echo "cal: phase $&phase stopped at $&reached s, short of $&until s"
    quit 1
  end
  let phase = phase + 1
end
rusage traniter
write cal.raw v(xdut.por_n) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(load) v(xdut.vr) v(xdut.vd) v(xdut.det) v(xdut.rep) v(xdut.t) v(clk) v(en) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(vcc) v(vddd) i(vcc_src) i(vddd_src) @q.xdut.xbuf.xqa.qnpn13g2[ic] @q.xdut.xbuf.xqb.qnpn13g2[ic] @q.xdut.xbuf.xqc.qnpn13g2[ic] @q.xdut.xbuf.xqd.qnpn13g2[ic] @q.xdut.xbuf.xqe.qnpn13g2[ic]
.endc
