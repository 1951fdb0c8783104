* startup: bias start-up after a 10 us supply ramp (tran), lt_bias + lt_bjt
*
* VDD ramps 0 -> {vdd} in 10 us from t = 0; the run lasts 60 us and every final
* value is the one at its end (t = 59.5 us, the circuit settled by then).
* The bias current is read on a unit pfet_01v8 W=2 L=2 copy of vbp (the interface's
* unit, drain at 0 V, on the ramped supply): t90 is the time from the ramp's start
* until that current reaches 90 % of its final value for the last time (it stays
* above from then on). vcm_settle_us: the last time |vcm - vcm_final| is 1 mV or more.
* vcm_s carries 1.2 pF (the top plates of C_V and C_A).
* Prints:
*   t90_us          the row's figure (unit pfet copy of vbp)
*   t90_bjt_us      the same for lt_bjt's current (Q1 + Q2)
*   vcm_settle_us   vcm within 1 mV of its final value from then on
*   vcms_settle_us  the same for vcm_s
*   iu_final_ua, ibjt_final_ua, vcm_final_v, vcm_s_final_v
*   x_final_mv      the start-up node x at the end: ~0 means the injector (gate x) is off
* A measure that fails leaves its preset -1: the bench then prints ERROR and the
* figure as 1000 us, never a value computed on a stale measure.
.include ../build/xschem/letherm_leaves.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vddb vddb vdd 0
vddq vddq vdd 0
xbias vddb 0 vbp vbn vcm vcm_s lt_bias
xbjt vddq 0 vbp vbe1 vbe2 lt_bjt
cvcms vcm_s 0 1.2p

* unit pfet probe of vbp
xmu pu vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vpu pu 0 0

.save v(vcm) v(vcm_s) v(xbias.x) vpu#branch vddq#branch

.control
set num_threads=1
tran 10n 60u 0 10n uic
let iu = i(vpu)
let ibjt = -i(vddq)
let t90 = -1
let t90b = -1
let tvcm = -1
let tvcms = -1
let iuf = -1
let ibf = -1
let vcmf = -1
let vcmsf = -1
let xf = -1
meas tran iuf find iu at=59.5u
meas tran ibf find ibjt at=59.5u
meas tran vcmf find v(vcm) at=59.5u
meas tran vcmsf find v(vcm_s) at=59.5u
meas tran xf find v(xbias.x) at=59.5u
let bad = 0
if iuf < 1e-7
  echo "ERROR: startup: the bias did not start (final I_u = $&iuf A)"
  let bad = 1
end
if bad < 1
  let thr = 0.9*iuf
  let thrb = 0.9*ibf
  meas tran t90 when iu=thr cross=last
  meas tran t90b when ibjt=thrb cross=last
  let evcm = abs(v(vcm) - vcmf)
  let evcms = abs(v(vcm_s) - vcmsf)
  meas tran tvcm when evcm=1m cross=last
  meas tran tvcms when evcms=1m cross=last
end
if t90 < 0
  echo "ERROR: startup: t90 not found (bias current never crossed 90 % of its final value)"
  let t90 = 1e-3
end
if t90b < 0
  echo "ERROR: startup: t90_bjt not found"
  let t90b = 1e-3
end
if tvcm < 0
  echo "ERROR: startup: vcm settling time not found"
  let tvcm = 1e-3
end
if tvcms < 0
  echo "ERROR: startup: vcm_s settling time not found"
  let tvcms = 1e-3
end
let t90_us = t90*1e6
let t90b_us = t90b*1e6
let tvcm_us = tvcm*1e6
let tvcms_us = tvcms*1e6
let iuf_ua = iuf*1e6
let ibf_ua = ibf*1e6
let xf_mv = xf*1000
echo "t90_us = $&t90_us"
echo "t90_bjt_us = $&t90b_us"
echo "vcm_settle_us = $&tvcm_us"
echo "vcms_settle_us = $&tvcms_us"
echo "iu_final_ua = $&iuf_ua"
echo "ibjt_final_ua = $&ibf_ua"
echo "vcm_final_v = $&vcmf"
echo "vcm_s_final_v = $&vcmsf"
echo "x_final_mv = $&xf_mv"
.endc
.end
