gt_bias READY on a fast supply ramp

.include bias_loads.inc

* SUPPLY RAMP
* VCC, the loads' supply and EN rise from zero in 10 ns with VREF already up, as at a power-up with EN tied
* high, and the run starts with uic. READY must not rise before the swing target is nearly up.
vsup vsup 0 pwl(0 0 10n {vdd})
rsup vsup vcc 1
vref vref_src 0 0.6
rref vref_src vref 1k
ren vsup en 1k
rload vsup vload 1
xdut vcc 0 vref en idac ibuf idet vd vr vbb ready gt_bias
cready ready 0 3f                                  ; gt_por's NAND input
xloads vload idac ibuf idet vd vr vbb bias_loads

* R1 REPLICA
* Same geometry and corner as R1, so v(F) / R1 can be read without knowing rsh.
vr1 r1_top 0 0.6
xr1a r1_top r1_mid 0 rppd w=2u l=46u
xr1b r1_mid 0 0 rppd w=2u l=46u

.control
tran 1n 1u uic
let i0 = -v(xdut.f) / 0.6 * i(vr1)
let vt = v(vr) - v(vd)
meas tran i0_end avg i0 from=0.9u to=1u
meas tran vt_end avg vt from=0.9u to=1u

* FIRST RISE OF READY
let ready_margin = v(ready) - v(vcc) / 2
meas tran ready_time when ready_margin=0 rise=1
meas tran vt_at_ready find vt at=$&ready_time
let ready_ns = ready_time * 1e9
let vt_at_ready_pct = vt_at_ready / vt_end * 100

* OVERSHOOT
* the peaks of I0 and V_T over their final values, and V_T within 1 % for good, after READY's rise
meas tran i0_peak max i0
meas tran vt_peak max vt
let i0_peak_pct = i0_peak / i0_end * 100
let vt_peak_pct = vt_peak / vt_end * 100
let vt_error = abs(vt / vt_end - 1)
meas tran vt_settle when vt_error=0.01 fall=last
let vt_settle_ns = (vt_settle - ready_time) * 1e9

echo "ready_ns = $&ready_ns"
echo "vt_at_ready_pct = $&vt_at_ready_pct"
echo "i0_peak_pct = $&i0_peak_pct"
echo "vt_peak_pct = $&vt_peak_pct"
echo "vt_settle_ns = $&vt_settle_ns"
.endc
.end
