* startup: bias start-up after a 10 us supply ramp (tran), the whole front end
*
* VDD ramps 0 -> {vdd} in 10 us from t = 0. The whole front end runs as at power-up:
* the clock pin is driven from t = 0 (1 MHz through 1 kOhm, 20 ns edges, its swing
* following VDD as an MCU clock on the same supply would), the logic is in its wait
* (rst_int high, cal low, both following VDD), so C_I is reset each phi1 and the
* capacitors load vbe1, vbe2, vcm_s and vcm as in use. The run lasts 60 us; every final
* value is the one at its end (t = 59.5 us). The architecture's wait is 64 cycles.
* The bias current is read on a unit pfet_01v8 W=2 L=2 copy of vbp (the interface's
* unit, drain at 0 V, on the ramped supply): t90 is the time from the ramp's start
* until that current reaches 90 % of its final value for the last time (it stays
* above from then on). vcm_settle_us: the last time |vcm - vcm_final| is 1 mV or more.
* Prints:
*   t90_us          the row's figure (unit pfet copy of vbp)
*   vcm_settle_us   vcm within 1 mV of its final value from then on, read once a cycle
*                   10 ns before CLK rises (the comparator kicks it at each decision)
*   vcms_settle_us  the same for vcm_s (the top plates kick it at each phi1)
*   iu_final_ua, vcm_final_v, vcm_s_final_v, vbe_final_mv
*   x_final_mv      the start-up node x at the end: ~0 means the injector (gate x) is off
* A measure that fails leaves its preset -1: the bench then prints ERROR and the
* figure as 1000 us, never a value computed on a stale measure.
.include ../spice/letherm_afe.spice

vdd vdd 0 pwl(0 0 10u {vdd})
* clock, rst_int and cal follow the ramped supply
vck ck01 0 pulse(0 1 1u 20n 20n 480n 1u)
bclk clks 0 v = v(vdd)*v(ck01)
rclk clks clk_in 1k
brst rst_int 0 v = v(vdd)
vcal cal 0 0
xafe vdd 0 clk_in cal rst_int bs phi1 phi2 vint vcm vcm_s vbe1 vbe2 vbp letherm_afe

* unit pfet probe of vbp
xmu pu vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vpu pu 0 0
.save v(vcm) v(vcm_s) v(xafe.xbias.x) v(vbe1) vpu#branch

.control
set num_threads=1
tran 10n 60u 0 10n uic
let iu = i(vpu)
let t90 = -1
let tvcm = -1
let tvcms = -1
let iuf = -1
let vcmf = -1
let vcmsf = -1
let xf = -1
meas tran iuf find iu at=59.5u
meas tran vcmf find v(vcm) at=58.99u
meas tran vcmsf find v(vcm_s) at=58.99u
meas tran xf find v(xafe.xbias.x) at=59.5u
meas tran vbef find v(vbe1) at=59.5u
let bad = 0
if iuf < 1e-7
  echo "ERROR: startup: the bias did not start (final I_u = $&iuf A)"
  let bad = 1
end
if bad < 1
  let thr = 0.9*iuf
  meas tran t90 when iu=thr cross=last
  * vcm carries a kick at each decision (the comparator's input) and vcm_s one at each
  * phi1 (the top plates): both are read once a cycle, 10 ns before CLK rises, when
  * they have recovered; the settling time is the last such sample 1 mV or more away
  let tvcm = 0
  let tvcms = 0
  let k = 1
  while k < 59
    let tk = k*1e-6 - 10e-9
    meas tran vcmk find v(vcm) at=$&tk
    meas tran vcmsk find v(vcm_s) at=$&tk
    if abs(vcmk - vcmf) >= 1m
      let tvcm = tk
    end
    if abs(vcmsk - vcmsf) >= 1m
      let tvcms = tk
    end
    let k = k + 1
  end
end
if t90 < 0
  echo "ERROR: startup: t90 not found (bias current never crossed 90 % of its final value)"
  let t90 = 1e-3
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
let tvcm_us = tvcm*1e6
let tvcms_us = tvcms*1e6
let iuf_ua = iuf*1e6
let xf_mv = xf*1000
echo "t90_us = $&t90_us"
echo "vcm_settle_us = $&tvcm_us"
echo "vcms_settle_us = $&tvcms_us"
echo "iu_final_ua = $&iuf_ua"
echo "vcm_final_v = $&vcmf"
echo "vcm_s_final_v = $&vcmsf"
echo "x_final_mv = $&xf_mv"
let vbef_mv = vbef*1000
echo "vbe_final_mv = $&vbef_mv"
.endc
.end
