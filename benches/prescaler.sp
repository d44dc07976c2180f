gt_tap and gt_prescaler, division ratio and supply currents at the input frequency fin
.param fin=42e9
.param amp=0.34
.param tramp=0.2n
.param w0={6.283185307*fin}
.param tstop={1.2n + 6.3*64/fin}

* SUPPLIES
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vm_tap vcc vcc_tap 0
vm_pre vcc vcc_pre 0
vm_digital vddd vddd_pre 0

* RING COLLECTORS
* three 120-degree waveforms at VCC, each through about the tank's impedance; the amplitude grows over
* tramp so that the operating point sees every collector at VCC
bs1 s1 0 v = vdd + amp*min(time/tramp,1)*sin(w0*time)
bs2 s2 0 v = vdd + amp*min(time/tramp,1)*sin(w0*time-2.094395102)
bs3 s3 0 v = vdd + amp*min(time/tramp,1)*sin(w0*time-4.188790205)
rs1 s1 c1 100
rs2 s2 c2 100
rs3 s3 c3 100

* TAP AND PRESCALER
xtap vcc_tap 0 c1 c2 c3 tap gt_tap
xpre vcc_pre vddd_pre 0 tap divout gt_prescaler

* DIVOUT LOAD
xload load_out divout vddd 0 sg13g2_inv_1
cload divout 0 5f

* START-UP STATE
* A symmetric divider stays at its balanced point in a simulation without mismatch, so each stage
* starts from a set state, as mismatch would give it in silicon.
.ic v(xpre.m1)={vdd-0.25} v(xpre.m2)={vdd-0.25} v(xpre.m3)={vdd-0.25} v(xpre.m4)={vdd-0.25} v(xpre.m5)={vdd-0.25}

.save v(divout) i(vm_tap) i(vm_pre) i(vm_digital)
.csparam fin={fin}
.csparam tstop={tstop}
.csparam level={vddd}

.control
* HBT latches at 46 GHz need a step of about 0.4 ps
tran 0.4p $&tstop 0 0.4p

* DIVISION RATIO
* input cycles in each of three DIVOUT periods after start-up; a locked divider gives the same whole
* number three times, otherwise the mean is printed as it is. The count starts at the third rising
* edge because at ff_cold the second comes at about 2 ns, before the stages settle from their
* initial conditions, and that first period read up to 0.12 input cycles long.
let half = level / 2
meas tran edge3 when v(divout)=half rise=3
meas tran edge4 when v(divout)=half rise=4
meas tran edge5 when v(divout)=half rise=5
meas tran edge6 when v(divout)=half rise=6
let cycles1 = (edge4 - edge3) * fin
let cycles2 = (edge5 - edge4) * fin
let cycles3 = (edge6 - edge5) * fin
let mean_cycles = (cycles1 + cycles2 + cycles3) / 3
let whole = floor(mean_cycles + 0.5)
let spread = abs(cycles1 - whole) + abs(cycles2 - whole) + abs(cycles3 - whole)
let ratio = mean_cycles
if spread < 0.05
  let ratio = whole
end
echo "ratio = $&ratio"
echo "ratio_raw = $&mean_cycles"

* CURRENTS
* averaged over the same three DIVOUT periods
meas tran ipre avg i(vm_pre) from=$&edge3 to=$&edge6
meas tran itap avg i(vm_tap) from=$&edge3 to=$&edge6
meas tran idigital avg i(vm_digital) from=$&edge3 to=$&edge6
let prescaler_ma = ipre * 1e3
let tap_ma = itap * 1e3
let digital_ma = idigital * 1e3
echo "prescaler_ma = $&prescaler_ma"
echo "tap_ma = $&tap_ma"
echo "digital_ma = $&digital_ma"
.endc
.end
