* gt_detector trip amplitude against V_T with three 120-degree collector sines
.param amp=0.43
.param skew=0
.param dstep=0
.param f0=42g
.param tstep=6n
.param tramp=0.2n
.param trise=1n

* SUPPLIES
vvcc vcc 0 {vdd}

* VR, VD AND IDET
* gt_bias makes the target and the sink current; its other outputs see stand-ins of their loads
vref_src vref_pin 0 0.6
rvref vref_pin vref 1k
xbias vcc 0 vref vcc idac ibuf idet vd vr vbb gt_bias
xdac_ref idac idac vcc vcc sg13_lv_pmos w=12u l=0.5u ng=8 as=2.2p ad=2.2p ps=18u pd=18u
xbuf_ref ibuf ibuf 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.2p ad=0.7p ps=8u pd=5u
cvbb vbb 0 0.2p

* COLLECTOR SINES
* stage amplitudes (1+skew, 1, 1-skew) x amp, envelope steps by dstep at tstep
* The swing grows from zero over trise, so that the operating point sees every collector at VCC
* and the coupling MIMs start with the charge they hold in the circuit.
bs1 s1 0 v = vdd + amp*min(time/trise,1)*(1+skew)*(1+dstep*min(max((time-tstep)/tramp,0),1))*sin(6.283185307*f0*time)
bs2 s2 0 v = vdd + amp*min(time/trise,1)*(1+dstep*min(max((time-tstep)/tramp,0),1))*sin(6.283185307*f0*time-2.094395102)
bs3 s3 0 v = vdd + amp*min(time/trise,1)*(1-skew)*(1+dstep*min(max((time-tstep)/tramp,0),1))*sin(6.283185307*f0*time-4.188790205)
rs1 s1 c1 50
rs2 s2 c2 50
rs3 s3 c3 50
cc1 c1 0 40f
cc2 c2 0 40f
cc3 c3 0 40f

* DETECTOR
xdut vcc 0 c1 c2 c3 vd vr idet det rep gt_detector

* COMPARATOR INPUTS
cinp det 0 15f
cinn rep 0 15f

.control
set num_threads=1
setplot const
let trips = vector(3)
let errors = vector(3)
let balance = vector(3)
let vts = vector(3)
let ncase = 0
let vtnow = 0
let tau = 0
let settle = 0

* TRIP SEARCH
* three runs a case: two brackets, then one at the secant estimate
foreach sk 0 0.05 -0.05
  alterparam skew = $sk
  alterparam dstep = 0
  setplot const
  let aa = vector(3)
  let pp = vector(3)
  let dd = vector(3)
  let cm = vector(3)
  let aa[0] = 0.40
  let aa[1] = 0.47
  let k = 0
  while k < 3
    if k = 2
      let aa[2] = aa[0] - dd[0] * (aa[1] - aa[0]) / (dd[1] - dd[0])
    end
    let atry = aa[k]
    alterparam amp = $&atry
    reset
    save c1 c2 c3 det rep vr vd
    tran 0.5p 8n 0 0.5p
    let diff = v(det) - v(rep)
    let vt = v(vr) - v(vd)
    meas tran c1max max v(c1) from=7n to=8n
    meas tran c1min min v(c1) from=7n to=8n
    meas tran c2max max v(c2) from=7n to=8n
    meas tran c2min min v(c2) from=7n to=8n
    meas tran c3max max v(c3) from=7n to=8n
    meas tran c3min min v(c3) from=7n to=8n
    meas tran dmean avg diff from=7n to=8n
    meas tran detmean avg v(det) from=7n to=8n
    meas tran vtmean avg vt from=7n to=8n
    let const.pp[const.k] = (c1max - c1min + c2max - c2min + c3max - c3min) / 6
    let const.dd[const.k] = dmean
    let const.cm[const.k] = detmean
    let const.vtnow = vtmean
    let const.k = const.k + 1
  end
  setplot const
  let j = 0
  if abs(dd[1]) < abs(dd[0])
    let j = 1
  end
  let ptrip = pp[2] - dd[2] * (pp[j] - pp[2]) / (dd[j] - dd[2])
  let trips[ncase] = ptrip
  let errors[ncase] = 100 * (ptrip - vtnow) / vtnow
  let balance[ncase] = cm[2]
  let vts[ncase] = vtnow
  let ncase = ncase + 1
end

* SETTLING
* ring amplitude falls from 1.1 to 0.9 of the trip at tstep
setplot const
let astep = aa[2] * 1.1
alterparam skew = 0
alterparam amp = $&astep
alterparam dstep = -0.1818
reset
save det rep
tran 0.5p 11n 0 0.5p
meas tran dstart avg v(det) from=5n to=6n
meas tran dend avg v(det) from=10n to=11n
let level1 = dend + 0.3679 * (dstart - dend)
let level5 = dend + 0.05 * (dstart - dend)
meas tran t37 when v(det)=level1 fall=last
meas tran t5 when v(det)=level5 fall=last
let const.tau = t37 - 6.1e-9
let const.settle = t5 - 6.1e-9

setplot const
let trip_mv = trips[0] * 1e3
let trip_error_pct = errors[0]
let vt_mv = vts[0] * 1e3
let trip_error_pct_105_95 = errors[1]
let trip_error_pct_95_105 = errors[2]
let balance_v = balance[0]
let det_tau_ns = tau * 1e9
let det_settle_ns = settle * 1e9
print trip_mv vt_mv trip_error_pct trip_error_pct_105_95 trip_error_pct_95_105
print balance_v det_tau_ns det_settle_ns
.endc
.end
