* integ_settle: settling of the integrator core in phi2 (tran, 6 cycles at 1 MHz)
*
* Enables from sources that mimic lt_phases: phi1 = [0, 480] ns and phi2 = [500, 980] ns
* of each 1 us cycle (20 ns non-overlap), phi1e (t1) and phi2e (t2) falling 4 ns before
* phi1 and phi2, 1 ns edges; bottom-plate enables on phi1/phi2 per the truth table of the
* fixed interfaces; rs in the phi1 of cycle 0, from 30 ns (past the comparator's decision)
* to 470 ns. The sequence makes each kind of step (made by build/wb/gen_settle.py):
*   cycle 0: conv, bs = 1: reset + -VBE on C_V (vint rises by VBE/8)
*   cycle 1: conv, bs = 0: +alpha dVBE on C_A (vint falls by 22/16 dVBE)
*   cycle 2: cal, bs = 0: calibration +VBE (vint falls by VBE/8)
*   cycle 3: cal, bs = 1: calibration -VBE (vint rises by VBE/8)
*   cycle 4: conv, bs = 1: -VBE (vint rises by VBE/8)
*   cycle 5: conv, bs = 0: +alpha dVBE (vint falls)
* Settling time of cycle k: from the start of its phi2 until vint stays within 0.1 % of
* the step (|v(end) - v(before)|) of its final value, the value at 975 ns, just before
* phi2e opens the top plates. settle_ns is the worst over the six steps; each step's
* size and time are printed too (step_mv_c<k>, settle_ns_c<k>).
* vbe1/vbe2: pnp_05v5 W3p40L3p40 at 1.2 uA / 9.6 uA, buffered by ideal unity-gain sources
* (0.81 / 0.85 V at ss_cold), until the lead puts lt_bjt here; vcm and vcm_s ideal 0.55 V;
* vint carries 50 fF for the comparator's input and its wire.
.include ../spice/integ_core.spice
* Tolerances: the 0.1 % band is 60-100 uV, so reltol is 1e-4 (60 uV on 0.6 V is a local
* truncation bound, far above the real error); these agree within 0.1 ns with reltol = 1e-5
* (trapezoidal), while gear with reltol = 1e-5 stopped on "timestep too small" at tt, -40 C.
.option reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear

vdd vdd 0 {vdd}
* unit bias: diode-connected unit PMOS fed by an ideal 1.25 uA sink (i_u: the unit current,
* a parameter so that a run can take lt_bias's corner spread, e.g. --at i_u=0.85u)
.param i_u=1.25u
iu vbp 0 {i_u}
xmb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vcm vcm 0 0.55
vcms vcm_s 0 0.55
* VBE references
ie1 vdd e1 1.2u
ie2 vdd e2 9.6u
xq1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
ebe1 vbe1 0 e1 0 1
ebe2 vbe2 0 e2 0 1
* enables: 0/1 waveforms scaled to vdd; complements = vdd - en
vt1n t1n 0 pwl(0n 1 476n 1 477n 0 1000n 0 1001n 1 1476n 1 1477n 0 2000n 0 2001n 1 2476n 1 2477n 0 3000n 0 3001n 1 3476n 1 3477n 0 4000n 0 4001n 1 4476n 1 4477n 0 5000n 0 5001n 1 5476n 1 5477n 0)
vt2n t2n 0 pwl(0n 0 500n 0 501n 1 976n 1 977n 0 1500n 0 1501n 1 1976n 1 1977n 0 2500n 0 2501n 1 2976n 1 2977n 0 3500n 0 3501n 1 3976n 1 3977n 0 4500n 0 4501n 1 4976n 1 4977n 0 5500n 0 5501n 1 5976n 1 5977n 0)
vv1n v1n 0 pwl(0n 1 480n 1 481n 0 2500n 0 2501n 1 2980n 1 2981n 0 3000n 0 3001n 1 3480n 1 3481n 0 4000n 0 4001n 1 4480n 1 4481n 0)
vv0n v0n 0 pwl(0n 0 500n 0 501n 1 980n 1 981n 0 1000n 0 1001n 1 1480n 1 1481n 0 1500n 0 1501n 1 1980n 1 1981n 0 2000n 0 2001n 1 2480n 1 2481n 0 3500n 0 3501n 1 3980n 1 3981n 0 4500n 0 4501n 1 4980n 1 4981n 0 5000n 0 5001n 1 5480n 1 5481n 0 5500n 0 5501n 1 5980n 1 5981n 0)
va1n a1n 0 pwl(0n 1 480n 1 481n 0 500n 0 501n 1 980n 1 981n 0 1000n 0 1001n 1 1480n 1 1481n 0 2000n 0 2001n 1 2480n 1 2481n 0 2500n 0 2501n 1 2980n 1 2981n 0 3000n 0 3001n 1 3480n 1 3481n 0 3500n 0 3501n 1 3980n 1 3981n 0 4000n 0 4001n 1 4480n 1 4481n 0 4500n 0 4501n 1 4980n 1 4981n 0 5000n 0 5001n 1 5480n 1 5481n 0)
va2n a2n 0 pwl(0n 0 1500n 0 1501n 1 1980n 1 1981n 0 5500n 0 5501n 1 5980n 1 5981n 0)
vrsn rsn 0 pwl(0n 0 30n 0 31n 1 470n 1 471n 0)
et1 t1 0 t1n 0 {vdd}
et2 t2 0 t2n 0 {vdd}
ev1 v1 0 v1n 0 {vdd}
ev0 v0 0 v0n 0 {vdd}
ea1 a1 0 a1n 0 {vdd}
ea2 a2 0 a2n 0 {vdd}
ers rs 0 rsn 0 {vdd}
et1b t1b 0 vdd t1 1
et2b t2b 0 vdd t2 1
ev1b v1b 0 vdd v1 1
ev0b v0b 0 vdd v0 1
ea1b a1b 0 vdd a1 1
ea2b a2b 0 vdd a2 1
ersb rsb 0 vdd rs 1

xdut vdd 0 vbp vcm vcm_s vbe1 vbe2 vint t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb integ_core
ccomp vint 0 50f

.control
set num_threads=1
save v(vint) v(xdut.vg) v(vbe1) v(vbe2)
tran 0.05n 6u 0 0.1n
let vb1 = v(vbe1)[0]
let vb2 = v(vbe2)[0]
echo "vbe1_v = $&vb1"
echo "vbe2_v = $&vb2"
let worst = 0
foreach k 0 1 2 3 4 5
  let t0 = $k*1e-6 + 500e-9
  let tpre = $k*1e-6 + 495e-9
  let tend = $k*1e-6 + 975e-9
  meas tran vini$k find v(vint) at=$&tpre
  meas tran vfin$k find v(vint) at=$&tend
  let step = vfin$k - vini$k
  let band = 1e-3*abs(step)
  let outside = (time ge t0) * (time le tend) * (abs(v(vint) - vfin$k) gt band)
  let tlast = vecmax(outside*time)
  let st = (tlast - t0)*1e9
  let stepmv = abs(step)*1e3
  echo "step_mv_c$k = $&stepmv"
  echo "settle_ns_c$k = $&st"
  let worst = (worst + st + abs(worst - st))/2
end
echo "settle_ns = $&worst"
.endc
.end
