* vcms_kick: the vcm_s buffer's recovery from one top-plate kick within phi1 (tran;
* design review FC5)
*
* The front end as in use, but for the bit: lt_bias, lt_bjt, integ_core, lt_comp (inp =
* vcm_s, inn = vint, clk = phi1) and lt_phases from the clock pin (benches/clock.py's source in
* its deck form: freq, duty, tedge and rclk are .params, 1 MHz, 50 %, 20 ns through 1 kOhm unless
* signoff's --at sets them), with cal and bs from sources held through the run, so that every phi1
* brings the same kick: at t1's closing the top plates arrive from vg, the comparator
* decides, and the bottom plates switch in the phase's window. Three kicks, one run each:
*   conv_vbe   conversion, bs = 1: C_V's bottom plate VSS -> vbe1 (40 ns into phi1)
*   conv_dvbe  conversion, bs = 0: C_A's bottom plate vbe2 -> vbe1 (3 ns after t1 closes)
*   cal_vbe    calibration, bs = 0: C_V's bottom plate vbe1 -> VSS (40 ns into phi1)
* The .param kick selects them: 0 (a deck run by hand) runs all three in turn; 1, 2 or 3 runs that
* one alone, so that signoff's rows (at = {kick = [1, 2, 3]}) run the three in parallel, and take the
* worst of them. A kick that was not run counts 0 in the worst-of figures (t1_on_ns: its largest).
* Timeline (CLK starts high: the operating point is phi1 with C_I under reset): CLK rises
* at 1, 2, 3 and 4 periods; the phi1 that starts at 4 periods is stretched by 4 us to tk (the
* kicked phase), then one phi2 of the normal low time. rst_int is high, so C_I is reset in every phi1 and
* every transfer starts from the same state (the top plates do not see the reset).
* The buffer's error is e = vcm_s - vcm (a follower's output less its input): vcm, the
* quiet node behind its 0.4 MOhm and 7.2 pF, drifts by some 10 uV over the stretched
* phase (it sits off its dc value under the kicks of every phase, which reach it through
* MI1), and that drift moves vint and vg as much as vcm_s (the OTA's + input is vcm), so
* it moves no charge. e_final = e at tfin = tk - 50 ns, 3.9 us after the kick.
* t_open: the instant t1 opens in a phase of normal length, t1's closing in the kicked
* phase plus t1's on-time in cycle 3 (same clock, same delays).
* Prints, each the worst of the three kicks (and per kick, _<kick>):
*   residue_uv        |e(t_open) - e_final|: how far the buffer is from its final value when the
*                     top plates open (the row's figure)
*   abs_residue_uv    |vcm_s(t_open) - vcm_s(tfin)|, vcm_s alone, vcm's drift included
*   settle_ns         from t1's closing until |e - e_final| stays within 10 uV
*   t1_on_ns          t1's on-time in a normal phase: the time the buffer has
*   peak_mv           the largest |vcm_s - vcm_s(tfin)| in the kicked phase
*   vbe1_residue_uv   |vbe1(t_open) - vbe1(tfin)|, printed beside: lt_bjt's recovery, and a slow
*                     (about 1 us) offset of some 20 uV that vbe1 carries under the periodic
*                     kicks and that the stretched phase lets relax
*   transfer_err_uv   the phase's cost on the transfer: the step of x = vint - vcm in the phi2
*                     after the kicked (stretched) phi1 less its step in the phi2 after cycle
*                     3's normal phi1 (same kick, same bit), each from C_I's reset, x read 10 ns
*                     before t1 opens and 5 ns before t2 opens; x C_I/C_V = 8 refers it to C_V.
*                     It holds all that the 4 us phase lets settle: the buffer, vbe1's recovery
*                     and vbe1's slow offset (lt_bjt), which dominates it at tt and ff_hot.
* A phase or step that is not what the timeline makes prints an ERROR line and 1e6, so a
* broken run fails the row. reltol 1e-5 here (signoff's 1e-4 is about 55 uV on vcm_s): at
* ss_cold, conv_vbe, commit cef294b, reltol 1e-4 / 1e-5 / 1e-6 read the residue 4.25 /
* 4.36 / 4.23 uV and the transfer error 10.6 / 9.9 / 11.3 uV (the run folder's deck, rerun).
* Writes vcms_kick_<kick>.txt in the run folder (time, e and vbe1 against their values at
* tfin, t1), for the datasheet's plot (docs/vcms_plots.py).
.include ../spice/integ_core.spice

vdd vdd 0 {vdd}
.param rclk=1k tedge=20n duty=0.5 freq=1meg
.param per={1/freq} hi={duty/freq} lo={(1-duty)/freq} tk={4/freq+4u}
* for the .control section: cycles 3 and 4's rises, the kicked phase's end and its phi2's, e_final's
* instant, the stop
.csparam p3={3/freq} p4={4/freq} tend={4/freq+4u} tend2={4/freq+4u+(1-duty)/freq} tfin={4/freq+4u-50n}
.csparam tstop={4/freq+4u+(1-duty)/freq+0.2u}
.param kick=0
.csparam ksel={kick}
vclk clks 0 pwl(0 {vdd} {hi} {vdd} {hi+tedge} 0 {per} 0 {per+tedge} {vdd}
+ {per+hi} {vdd} {per+hi+tedge} 0 {2*per} 0 {2*per+tedge} {vdd}
+ {2*per+hi} {vdd} {2*per+hi+tedge} 0 {3*per} 0 {3*per+tedge} {vdd}
+ {3*per+hi} {vdd} {3*per+hi+tedge} 0 {4*per} 0 {4*per+tedge} {vdd}
+ {tk} {vdd} {tk+tedge} 0 {tk+lo} 0 {tk+lo+tedge} {vdd} {tk+lo+0.5u} {vdd})
rclk clks clk_in {rclk}
vrst rst_int 0 {vdd}
* cal and bs: 0/1 controls scaled to vdd
vcalc calc 0 0
vbsc bsc 0 1
bcal cal 0 v = v(calc)*v(vdd)
bbs bs 0 v = v(bsc)*v(vdd)
xbias vdd 0 vbp vbn vcm vcm_s lt_bias
xbjt vdd 0 vbp vbe1 vbe2 lt_bjt
xph vdd 0 clk_in cal rst_int bs phi1 phi2 t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb lt_phases
xcore vdd 0 vbp vcm vcm_s vbe1 vbe2 vint t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb integ_core
xcmp vdd 0 vcm_s vint phi1 q lt_comp
.save v(vcm) v(vcm_s) v(vint) v(vbe1) v(t1) v(t2) v(vdd)

.control
* noopiter: the transient's operating point goes straight to gmin stepping. From ngspice's start,
* Newton fails on this deck anyway, after the itl1 = 5000 iterations of signoff's options, and the
* flip-flops and latches are held by their .ic through it (idd's operating point: 1.8 s against
* 29 s of CPU, the same start; build/optest2).
option noopiter
set num_threads=1
option reltol=1e-5
* results of each run are carried in variables (a vector lives in its own run's plot)
let kbad = (ksel lt 0) | (ksel gt 3) | (ksel ne floor(ksel))
let res0 = 0
if kbad
  echo "ERROR: vcms_kick: kick = $&ksel is not 0 (all three) or 1, 2, 3"
  let res0 = 1e6
end
foreach i 1 2 3
  set res_$i = "$&res0"
  set abs_$i = 0
  set set_$i = 0
  set pk_$i = 0
  set vb_$i = 0
  set tr_$i = 0
  set on_$i = 1e9
end
set k = 0
foreach kick conv_vbe conv_dvbe cal_vbe
  * kick 1: cal 0, bs 1; kick 2: cal 0, bs 0; kick 3: cal 1, bs 0
  let kn = $k + 1
  set k = "$&kn"
  let skip = kbad | ((ksel gt 0) & (ksel ne kn))
  if skip
    continue
  end
  let calk = floor(kn/3)
  let bsk = floor(1/kn)
  alter vcalc dc = $&calk
  alter vbsc dc = $&bsk
  tran 0.5n $&tstop 0 1n
  let half = v(vdd)[0]/2
  let e = v(vcm_s) - v(vcm)
  let x = v(vint) - v(vcm)
  let bad = 0
  * t1 is high at t = 0 (phi1); its rises follow CLK's at 1, 2, 3, 4 periods
  meas tran tc3 when v(t1)=half rise=3
  meas tran to3 when v(t1)=half fall=4
  meas tran tc4 when v(t1)=half rise=4
  meas tran to4 when v(t1)=half fall=5
  let t1on = to3 - tc3
  let topen = tc4 + t1on
  if (tc3 < p3 - 0.1e-6) | (tc3 > p3 + 0.1e-6) | (tc4 < p4 - 0.1e-6) | (tc4 > p4 + 0.1e-6) | (to4 < tfin + 10e-9)
    echo "ERROR: vcms_kick $kick: t1 closes at $&tc3 and $&tc4 s and opens at $&to4 s, not as the timeline makes"
    let bad = 1
  end
  * 45 % at 1.04 MHz leaves t1 about 420 ns, 55 % at 0.96 MHz about 560 ns
  if (t1on < 350e-9) | (t1on > 600e-9)
    echo "ERROR: vcms_kick $kick: t1 is on for $&t1on s in a normal phase"
    let bad = 1
  end
  * a measure keeps about seven digits: each residue is read on a vector that is already
  * referred to (about) its final value, and then against that vector's own final value
  meas tran e_fin0 find e at=$&tfin
  meas tran s_fin0 find v(vcm_s) at=$&tfin
  meas tran b_fin0 find v(vbe1) at=$&tfin
  let de = e - e_fin0
  let ds = v(vcm_s) - s_fin0
  let db1 = v(vbe1) - b_fin0
  set wr_singlescale
  set wr_vecnames
  wrdata vcms_kick_{$kick}.txt de db1 v(t1)
  meas tran de_open find de at=$&topen
  meas tran de_fin find de at=$&tfin
  meas tran ds_open find ds at=$&topen
  meas tran ds_fin find ds at=$&tfin
  meas tran db_open find db1 at=$&topen
  meas tran db_fin find db1 at=$&tfin
  let res = abs(de_open - de_fin)*1e6
  let resabs = abs(ds_open - ds_fin)*1e6
  let resb = abs(db_open - db_fin)*1e6
  let win = (time ge tc4) * (time le tfin)
  let outside = win * (abs(de - de_fin) gt 10e-6)
  let settle = (vecmax(outside*time) - tc4)*1e9
  let peak = vecmax(win * abs(ds - ds_fin))*1e3
  * transfers: C_I is reset in every phi1 (rst_int high), so each step starts from the same
  * state; x is read 10 ns before t1 opens (reset on, comparator settled) and 5 ns before t2
  * opens. A is cycle 3's phi2 (after a normal phi1), B the phi2 after the kicked phase.
  meas tran ta2f when v(t2)=half fall=4
  meas tran tb2f when v(t2)=half fall=5
  if (ta2f < p4 - 0.1e-6) | (ta2f > p4 + 0.1e-6) | (tb2f < tend2 - 0.1e-6) | (tb2f > tend2 + 0.1e-6)
    echo "ERROR: vcms_kick $kick: phi2 after cycle 3 ends at $&ta2f s and after the kicked phase at $&tb2f s, not as the timeline makes"
    let bad = 1
  end
  let ta0 = to3 - 10e-9
  let ta1 = ta2f - 5e-9
  let tb0 = to4 - 10e-9
  let tb1 = tb2f - 5e-9
  meas tran xa0 find x at=$&ta0
  meas tran xa1 find x at=$&ta1
  meas tran xb0 find x at=$&tb0
  meas tran xb1 find x at=$&tb1
  let stepa = xa1 - xa0
  let stepb = xb1 - xb0
  if (abs(stepa) < 20e-3) | (abs(stepb) < 20e-3)
    echo "ERROR: vcms_kick $kick: the steps $&stepa V and $&stepb V are not the transfers this bench makes"
    let bad = 1
  end
  let tr = abs(stepb - stepa)*1e6
  if bad > 0
    let res = 1e6
    let resabs = 1e6
    let settle = 1e6
    let tr = 1e6
  end
  let t1on_ns = t1on*1e9
  let stepmv = stepb*1e3
  echo "residue_uv_$kick = $&res"
  echo "abs_residue_uv_$kick = $&resabs"
  echo "settle_ns_$kick = $&settle"
  echo "peak_mv_$kick = $&peak"
  echo "vbe1_residue_uv_$kick = $&resb"
  echo "transfer_err_uv_$kick = $&tr"
  echo "step_mv_$kick = $&stepmv"
  echo "t1_on_ns_$kick = $&t1on_ns"
  set res_$k = "$&res"
  set abs_$k = "$&resabs"
  set set_$k = "$&settle"
  set pk_$k = "$&peak"
  set vb_$k = "$&resb"
  set tr_$k = "$&tr"
  set on_$k = "$&t1on_ns"
end
* the worst of the three: max(a, b) = (a + b + |a - b|)/2, min(a, b) = (a + b - |a - b|)/2
let m = ($res_1 + $res_2 + abs($res_1 - $res_2))/2
let residue_uv = (m + $res_3 + abs(m - $res_3))/2
let m = ($abs_1 + $abs_2 + abs($abs_1 - $abs_2))/2
let abs_residue_uv = (m + $abs_3 + abs(m - $abs_3))/2
let m = ($set_1 + $set_2 + abs($set_1 - $set_2))/2
let settle_ns = (m + $set_3 + abs(m - $set_3))/2
let m = ($pk_1 + $pk_2 + abs($pk_1 - $pk_2))/2
let peak_mv = (m + $pk_3 + abs(m - $pk_3))/2
let m = ($vb_1 + $vb_2 + abs($vb_1 - $vb_2))/2
let vbe1_residue_uv = (m + $vb_3 + abs(m - $vb_3))/2
let m = ($tr_1 + $tr_2 + abs($tr_1 - $tr_2))/2
let transfer_err_uv = (m + $tr_3 + abs(m - $tr_3))/2
let m = ($on_1 + $on_2 - abs($on_1 - $on_2))/2
let t1_on_ns = (m + $on_3 - abs(m - $on_3))/2
echo "residue_uv = $&residue_uv"
echo "abs_residue_uv = $&abs_residue_uv"
echo "settle_ns = $&settle_ns"
echo "t1_on_ns = $&t1_on_ns"
echo "peak_mv = $&peak_mv"
echo "vbe1_residue_uv = $&vbe1_residue_uv"
echo "transfer_err_uv = $&transfer_err_uv"
.endc
.end
