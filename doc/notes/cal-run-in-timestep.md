# A shorter run-in stopped one calibration run at a strobe

Cause. With the detector's VD line stiff, the run-in before each strobe was cut from 2.5 to 2.0 ns to save Newton iterations. In the next `.ci/run` (fresh clone at a653f06) the fourth mismatch sample at tt stopped with "Timestep too small" at 25.975 ns, on the falling clock edge of the second strobe, in a core npn13G2 (q.xdut.xcore.x235). The other twelve runs completed. The phase ends move the breakpoints that ngspice places, so a different phase table gives Gear a different step sequence into the clock edge, and the npn13G2 model has stopped Gear at strobes before (see the note on "timestep too small").

Fix. The run-in is back at 2.5 ns, the table with which all 13 runs of the `.ci/run` at 613fa16 completed. Any later change of the phase ends must pass a whole `.ci/run`, mismatch samples included, before it is kept.
