goringtripler ring started in the counter-rotating mode, then released
.include sg13g2_stdcell.spice
.include ../spice/gt_coils.spice
.include ../spice/gt_enable.spice
.param vdd=1.2 vddd=1.2
.param code=16
.param drive=1 fdrive=32.4g release=2n
.include static_circuit.inc

* the code is static, so the DAC has settled at the operating point and enable comes at 0.5 ns
ven en_pin board pwl(0 0 0.475n 0 0.525n {vddd})
ren en_pin en 50

* COUNTER-ROTATING DRIVE
* A sine in series with each base feed, stage 2 lagging stage 1 by 120 degrees, holds the ring in the counter-rotating
* mode from enable on. Its envelope falls to zero over the last 0.2 ns before the release, after which each source
* is a short and the ring runs free from that state.
bdrive1 b1 a1 v = {drive} * min(1, max(0, (time - 0.5n) / 0.3n)) * min(1, max(0, ({release} - time) / 0.2n))
+ * sin(2 * pi * {fdrive} * time)
bdrive2 b2 a2 v = {drive} * min(1, max(0, (time - 0.5n) / 0.3n)) * min(1, max(0, ({release} - time) / 0.2n))
+ * sin(2 * pi * {fdrive} * time - 2 * pi / 3)
bdrive3 b3 a3 v = {drive} * min(1, max(0, (time - 0.5n) / 0.3n)) * min(1, max(0, ({release} - time) / 0.2n))
+ * sin(2 * pi * {fdrive} * time - 4 * pi / 3)

.save v(c1) v(c2) v(c3)
* trapezoidal at reltol 1e-3 and 1 ps steps: the figures are shares of the fundamental swing, not a frequency
.option method=trap reltol=1e-3
.tran 1p 4.55n 0 1p

.control
run
write mode_start.raw v(c1) v(c2) v(c3)
.endc
.end
