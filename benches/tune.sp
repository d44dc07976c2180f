gt_tune admittance at one collector at 42 GHz over the bands and VTUNE
.include sg13g2_stdcell.spice
.include ../spice/gt_tune.spice
.param vdd=1.2 vddd=1.2

* SUPPLIES AND REFERENCE
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vref_src vref_pin 0 0.6
rvref vref_pin vref 1k

* COLLECTORS
* the collectors sit at VCC through their coils; C1 carries the probe, C2 and C3 are held at the same level
vc1 c1 0 dc {vdd} ac 1
vc2 c2 0 dc {vdd}
vc3 c3 0 dc {vdd}

* VTUNE FROM THE LOOP FILTER
.param vtune=0.6
vtune_src vtune_pin 0 {vtune}
rvtune vtune_pin vtune 1k
cvtune vtune 0 10p

* BAND PINS AND HOLD
.param band1=0 band0=1
vband1 band1_pin 0 {band1*vddd}
rband1 band1_pin band1 50
vband0 band0_pin 0 {band0*vddd}
rband0 band0_pin band0 50
vhold hold_pin 0 0
rhold hold_pin hold 50

xtune vcc vddd 0 c1 c2 c3 vtune vref hold band1 band0 gt_tune

.control
set wr_singlescale
let c_ff = vector(9)
let g_ms = vector(9)
let k = 0
foreach band 0 1 2
  foreach vt 0.2 0.6 1.0
    if $band = 0
      alterparam band1=0
      alterparam band0=0
    end
    if $band = 1
      alterparam band1=0
      alterparam band0=1
    end
    if $band = 2
      alterparam band1=1
      alterparam band0=0
    end
    alterparam vtune=$vt
    reset
    ac lin 1 42g 42g
    let y = -i(vc1)
    let c_ff[k] = imag(y) / (2 * pi * 42e9) * 1e15
    let g_ms[k] = real(y) * 1e3
    let k = k + 1
  end
end
setplot const

* FIGURES
* index 3 band + VTUNE step: band 0 at 0.2, 0.6, 1.0 V, then band 1, then band 2
let step_low_ff = c_ff[1] - c_ff[4]
let step_high_ff = c_ff[4] - c_ff[7]
let vtune_low_ff = c_ff[4] - c_ff[3]
let vtune_high_ff = c_ff[5] - c_ff[4]
let c_reset_ff = c_ff[4]
let g_reset_ms = g_ms[4]
let g_max_ms = vecmax(g_ms)
print step_low_ff step_high_ff vtune_low_ff vtune_high_ff c_reset_ff g_reset_ms g_max_ms
.endc
.end
