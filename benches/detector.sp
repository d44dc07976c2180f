* gt_detector trip amplitude against V_T with three 120-degree collector waveforms
.param amp=0.43
.param skew=0
.param dstep=0
.param f0=42g
.param tstep=6n
.param tramp=0.2n
.param trise=1n
.param w0={6.283185307*f0}

* COLLECTOR HARMONICS
* The sources carry the collectors' own harmonics (wave = 1), as ratios to the fundamental and phases against
* it; wave = 0 gives pure sines. The pin values come from the decision_phase bench at tt, code 18, trapezoidal
* phase (fine = 1), 23.5 to 24.5 ns, extracted core: 0.0414 at 2.729 rad, 0.0241 at -0.190 rad and 0.0083 at
* 2.358 rad. The sources are scaled back through the 50 ohm and 46 fF at the pin, and pin_h2_ratio to
* pin_p4_rad read the pin values back.
.param wave=1
.param h2={wave*0.0556} p2=2.521
.param h3={wave*0.0427} p3=-0.756
.param h4={wave*0.0186} p4=1.36

* SUPPLIES
vvcc vcc 0 {vdd}

* VR, VD AND IDET
* gt_bias makes the target and the sink current; its other outputs see stand-ins of their loads
vref_src vref_pin 0 0.6
rvref vref_pin vref 1k
xbias vcc 0 vref vcc idac ibuf idet vd vr vbb ready gt_bias
cready ready 0 3f                                  ; gt_por's NAND input
xdac_ref idac idac vcc vcc sg13_lv_pmos w=12u l=0.5u ng=8 as=2.2p ad=2.2p ps=18u pd=18u
xbuf_ref ibuf ibuf 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.2p ad=0.7p ps=8u pd=5u
cvbb vbb 0 0.2p

* COLLECTOR SOURCES
* stage amplitudes (1+skew, 1, 1-skew) x amp, envelope steps by dstep at tstep
* The swing grows from zero over trise, so that the operating point sees every collector at VCC
* and the coupling MIMs start with the charge they hold in the circuit.
bs1 s1 0 v = vdd + amp*min(time/trise,1)*(1+skew)*(1+dstep*min(max((time-tstep)/tramp,0),1))
+ *(sin(w0*time) + h2*sin(2*w0*time+p2) + h3*sin(3*w0*time+p3) + h4*sin(4*w0*time+p4))
bs2 s2 0 v = vdd + amp*min(time/trise,1)*1*(1+dstep*min(max((time-tstep)/tramp,0),1))
+ *(sin((w0*time-2.094395102)) + h2*sin(2*(w0*time-2.094395102)+p2) + h3*sin(3*(w0*time-2.094395102)+p3) + h4*sin(4*(w0*time-2.094395102)+p4))
bs3 s3 0 v = vdd + amp*min(time/trise,1)*(1-skew)*(1+dstep*min(max((time-tstep)/tramp,0),1))
+ *(sin((w0*time-4.188790205)) + h2*sin(2*(w0*time-4.188790205)+p2) + h3*sin(3*(w0*time-4.188790205)+p3) + h4*sin(4*(w0*time-4.188790205)+p4))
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
let settles = vector(2)
let harmonic = vector(4)
let phase = vector(4)

* TRIP SEARCH
* three runs a case: two brackets, then one at the secant estimate
* The pin amplitude is the mean fundamental of C1 to C3 over the last 42 periods, so harmonics do not count.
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
    let w = 6.283185307 * 42e9
    let total = 0
    foreach pin c1 c2 c3
      let sine = v($pin) * sin(w * time)
      let cosine = v($pin) * cos(w * time)
      meas tran fs integ sine from=7n to=8n
      meas tran fc integ cosine from=7n to=8n
      let total = total + 2e9 * sqrt(fs^2 + fc^2)
    end
    meas tran dmean avg diff from=7n to=8n
    meas tran detmean avg v(det) from=7n to=8n
    meas tran vtmean avg vt from=7n to=8n
    let const.pp[const.k] = total / 3
    let const.dd[const.k] = dmean
    let const.cm[const.k] = detmean
    let const.vtnow = vtmean
    let const.k = const.k + 1
  end
  if $sk = 0
    let n = 1
    while n < 5
      let sine = v(c1) * sin(n * w * time)
      let cosine = v(c1) * cos(n * w * time)
      meas tran hs integ sine from=7n to=8n
      meas tran hc integ cosine from=7n to=8n
      let const.harmonic[n - 1] = 2e9 * sqrt(hs^2 + hc^2)
      let const.phase[n - 1] = cph(hs + j(hc))
      let n = n + 1
    end
  end
  setplot const
  let near = 0
  if abs(dd[1]) < abs(dd[0])
    let near = 1
  end
  let ptrip = pp[2] - dd[2] * (pp[near] - pp[2]) / (dd[near] - dd[2])
  let trips[ncase] = ptrip
  let errors[ncase] = 100 * (ptrip - vtnow) / vtnow
  let balance[ncase] = cm[2]
  let vts[ncase] = vtnow
  let ncase = ncase + 1
end

* SETTLING
* the ring amplitude falls from 1.1 to 0.9 of the trip at tstep, then rises from 0.9 to 1.1; DET - REP is
* timed to within 0.5 mV of its level over the last nanosecond
let ncase = 0
foreach ratio 1.1 0.9
  setplot const
  let astep = aa[2] * $ratio
  let dsize = 2 / $ratio - 2
  alterparam skew = 0
  alterparam amp = $&astep
  alterparam dstep = $&dsize
  reset
  save det rep
  tran 0.5p 18n 0 0.5p
  let diff = v(det) - v(rep)
  meas tran dend avg diff from=17n to=18n
  let miss = abs(diff - dend)
  meas tran tlast when miss=0.5e-3 cross=last
  let const.settles[const.ncase] = tlast - 6.2e-9
  if $ratio = 1.1
    meas tran dstart avg v(det) from=5n to=6n
    meas tran detend avg v(det) from=17n to=18n
    let level1 = detend + 0.3679 * (dstart - detend)
    let level5 = detend + 0.05 * (dstart - detend)
    meas tran t37 when v(det)=level1 fall=last
    meas tran t5 when v(det)=level5 fall=last
    let const.tau = t37 - 6.1e-9
    let const.settle = t5 - 6.1e-9
  end
  setplot const
  let ncase = ncase + 1
end

setplot const
let trip_mv = trips[0] * 1e3
let trip_error_pct = errors[0]
let vt_mv = vts[0] * 1e3
let trip_error_pct_105_95 = errors[1]
let trip_error_pct_95_105 = errors[2]
let balance_v = balance[0]
let det_tau_ns = tau * 1e9
let det_settle_ns = settle * 1e9
let det_rep_settle_fall_ns = settles[0] * 1e9
let det_rep_settle_rise_ns = settles[1] * 1e9
let pin_h2_ratio = harmonic[1] / harmonic[0]
let pin_h3_ratio = harmonic[2] / harmonic[0]
let pin_h4_ratio = harmonic[3] / harmonic[0]
let pin_p2_rad = phase[1] - 2 * phase[0]
let pin_p3_rad = phase[2] - 3 * phase[0]
let pin_p4_rad = phase[3] - 4 * phase[0]
print trip_mv vt_mv trip_error_pct trip_error_pct_105_95 trip_error_pct_95_105
print balance_v det_tau_ns det_settle_ns det_rep_settle_fall_ns det_rep_settle_rise_ns
print pin_h2_ratio pin_h3_ratio pin_h4_ratio pin_p2_rad pin_p3_rad pin_p4_rad
.endc
.end
