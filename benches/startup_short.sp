* startup_short: the bias's start-up after a 10 us supply ramp, in 24 us (tran): the short
* bench of the start-up row over mismatch (design review FC3), where `startup` (60 us) also
* waits for vcm and vcm_s. The front end is as in `startup`: the whole of letherm_afe on the
* ramped supply, the clock pin driven from t = 0 (1 MHz through 1 kOhm, 20 ns edges, its swing
* following VDD), rst_int high and cal low (the logic's wait), the bias current read on a unit
* pfet_01v8 W=2 L=2 copy of vbp (the interface's unit, drain at 0 V).
* Its final current is read at 23.5 us; t90 is the time from the ramp's start until the current
* reaches 90 % of it for the last time. The nominal runs of `startup` reach 90 % at 11.5 to
* 14.2 us; the four samples at tt moved 0.01 to 0.36 % from 20 to 23.5 us and read t90 12.48 to
* 12.75 us, where `startup` read 12.74 us at worst over the same draws (build/ss_tt, and the
* review's FC3 row). A run whose current still moves by 1 % or more between 20 and 23.5 us has
* not settled in this window: it prints an ERROR line and t90 as 1000 us, so that the row fails
* rather than read a figure from a current still on its way.
* Prints t90_us, iu_final_ua, iu_drift_pct (20 to 23.5 us) and x_final_mv (the start-up node
* at the end: about 0 when the injector is off).
.include ../spice/letherm_afe.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vck ck01 0 pulse(0 1 1u 20n 20n 480n 1u)
bclk clks 0 v = v(vdd)*v(ck01)
rclk clks clk_in 1k
brst rst_int 0 v = v(vdd)
vcal cal 0 0
xafe vdd 0 clk_in cal rst_int bs phi1 phi2 vint vcm vcm_s vbe1 vbe2 vbp letherm_afe
xmu pu vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vpu pu 0 0
.save v(xafe.xbias.x) vpu#branch

.control
set num_threads=1
tran 10n 24u 0 10n uic
let iu = i(vpu)
let t90 = 1e-3
let iuf = -1
let iu20 = -1
let xf = -1
meas tran iuf find iu at=23.5u
meas tran iu20 find iu at=20u
meas tran xf find v(xafe.xbias.x) at=23.5u
if iuf < 1e-7
  echo "ERROR: startup_short: the bias did not start (I_u = $&iuf A at 23.5 us)"
  let drift = 100
else
  let drift = abs(iuf - iu20)/iuf*100
  if drift >= 1
    echo "ERROR: startup_short: I_u moved $&drift % from 20 to 23.5 us: not settled in this window"
  else
    let thr = 0.9*iuf
    meas tran t90 when iu=thr cross=last
  end
end
let t90_us = t90*1e6
let iuf_ua = iuf*1e6
let xf_mv = xf*1000
echo "t90_us = $&t90_us"
echo "iu_final_ua = $&iuf_ua"
echo "iu_drift_pct = $&drift"
echo "x_final_mv = $&xf_mv"
.endc
.end
