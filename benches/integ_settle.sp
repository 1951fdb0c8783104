* integ_settle: settling of the integrator core in phi2 (tran), driven as in use:
* lt_phases from the clock pin (1 MHz through 1 kOhm, 20 ns edges), lt_bias for vbp,
* vcm and vcm_s, lt_bjt for vbe1 and vbe2. The bit, cal and rst_int come from sources
* timed as the comparator and the logic time them: cal and rst_int change on CLK's
* fall (lt_phases latches them on the rise), bs 20 ns after CLK's rise. The clock
* starts high, so that the operating point is phi1 with C_I under reset (the OTA in
* unity feedback); started low, vg floats at the operating point, the OTA rails, and
* the first reset kicked vcm by 9 mV, which then crept back through its 2.9 us filter
* and moved every later transfer by (C_V + C_A)/C_I times its drift.
* After three idle cycles under reset, six cycles make each kind of step:
*   cycle 0: reset (rs in its phi1), conversion, bs = 1: -VBE on C_V (vint rises VBE/8)
*   cycle 1: conversion, bs = 0: +alpha dVBE on C_A (vint falls 22/16 dVBE)
*   cycle 2: calibration, bs = 0: +VBE (vint falls VBE/8)
*   cycle 3: calibration, bs = 1: -VBE (vint rises VBE/8)
*   cycle 4: conversion, bs = 1: -VBE;  cycle 5: conversion, bs = 0: +alpha dVBE
* Settling of cycle k: from the rise of its phi2 until the integrator's state
* x = vint - vcm stays within 0.1 % of the step of its final value, the value 8 ns
* before phi2 falls (phi2e opens the top plates 3 to 5 ns before that). x, not vint, is
* the state: the OTA's + input is vcm, so a slow common drift of vcm (its 0.4 MOhm and
* 7.2 pF filter, settling for tens of microseconds after power-up) moves vint and vg
* alike and no charge. settle_ns is the worst of the six; each step's size and time are
* printed too (step_mv_c<k>, settle_ns_c<k>). vint carries 50 fF for the comparator.
* A cycle whose phi2 or step is not what the sequence makes prints an ERROR line and
* 1e6 ns, so that a broken run fails the row instead of passing it.
.include ../spice/letherm_afe.spice
* The 0.1 % band is 60-100 uV: reltol 1e-4 (the integrator core's own settling runs agreed
* within 0.1 ns with reltol 1e-5, trapezoidal), gear.
.option reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear

vdd vdd 0 {vdd}
vclk clks 0 pulse({vdd} 0 0.5u 20n 20n 480n 1u)
rclk clks clk_in 1k
* cycle k's CLK rises at (4 + k) us; its preceding fall is at (3.5 + k) us; the clock starts high,
* so cycle k's phi2 is the (5 + k)-th rise of phi2
vrst rst_int 0 pwl(0 {vdd} 3.5u {vdd} 3.52u {vdd} 4.5u {vdd} 4.52u 0)
vcal cal 0 pwl(0 0 5.5u 0 5.52u {vdd} 7.5u {vdd} 7.52u 0)
vbs bs 0 pwl(0 {vdd} 5.02u {vdd} 5.04u 0 7.02u 0 7.04u {vdd} 9.02u {vdd} 9.04u 0)
xbias vdd 0 vbp vbn vcm vcm_s lt_bias
xbjt vdd 0 vbp vbe1 vbe2 lt_bjt
xph vdd 0 clk_in cal rst_int bs phi1 phi2 t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb lt_phases
xdut vdd 0 vbp vcm vcm_s vbe1 vbe2 vint t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb integ_core
ccomp vint 0 50f

.control
* noopiter: the transient's operating point goes straight to gmin stepping. From ngspice's start,
* Newton fails on this deck anyway, after the itl1 = 5000 iterations of signoff's options, and the
* flip-flops and latches are held by their .ic through it (idd's operating point: 1.8 s against
* 29 s of CPU, the same start; build/optest2).
option noopiter
set num_threads=1
save v(vint) v(vcm) v(phi2) v(vbe1) v(vbe2) v(vdd)
tran 0.1n 10.1u 0 0.2n
let half = v(vdd)[0]/2
let x = v(vint) - v(vcm)
let worst = 0
foreach k 0 1 2 3 4 5
  let cyc = 5 + $k
  meas tran tr$k when v(phi2)=half rise=$&cyc
  let trk = tr$k
  meas tran tf$k when v(phi2)=half fall=1 td=$&trk
  let tpre = tr$k - 5e-9
  let tend = tf$k - 8e-9
  meas tran vini$k find x at=$&tpre
  meas tran vfin$k find x at=$&tend
  let step = vfin$k - vini$k
  let band = 1e-3*abs(step)
  let outside = (time ge tr$k) * (time le tend) * (abs(x - vfin$k) gt band)
  let tlast = vecmax(outside*time)
  let st = (tlast - tr$k)*1e9
  if tend - tr$k < 400e-9
    echo "ERROR: integ_settle: cycle $k's phi2 is $&tr$k to $&tf$k s, too short to judge"
    let st = 1e6
  end
  if abs(step) < 20e-3
    echo "ERROR: integ_settle: cycle $k's step is $&step V, not one of the steps this bench makes"
    let st = 1e6
  end
  let stepmv = abs(step)*1e3
  echo "step_mv_c$k = $&stepmv"
  echo "settle_ns_c$k = $&st"
  let worst = (worst + st + abs(worst - st))/2
end
echo "settle_ns = $&worst"
.endc
.end
