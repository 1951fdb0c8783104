* supply: the reading's shift when the supply moves after the trim and after calibration (op)
*
* Second review of the plan, case 2. A part is trimmed at 1.80 V and calibrated at power-up;
* the supply then moves to 1.62 or 1.98 V. The trim and the calibration hold what they saw at
* 1.80 V, so what moves the reading is:
*   VBE and dVBE (lt_bias's current follows the supply; lt_bjt's mirror VDS), and
*   e = (vcm_s - vcm) - V_os,OTA, which each cycle's top plates bring to vg: referred to C_V
*   it counts (C_V + C_A)/C_V = 12 times (the model's Integrator.transfer, charge_balance.py).
* From the charge balance (architecture, "Principle and signs"), with the offset in:
*   D/N = mu = (VBE - 12 e) / VREF,   VREF = VBE + alpha dVBE,  alpha = C_A/C_V = 11
* and the code slope T ~ A (1 - D/N) + B, A = 660 K (the plan's constant, 0.65 C a code), so
*   shift_c = A |mu(V) - mu(1.80 V)|, worst of V = 1.62 and 1.98 V.
* The corner gives process, temperature and resistor and capacitor corners; the bench sets
* its own three supplies (its corner's vdd is not used). integ_core is held in its reset
* phase (rs and t1 on, C_V and C_A bottoms on vbe1), so the OTA follows vcm and vint - vcm
* is its offset. The project's row supply_shift (at most 0.3 C, the plan's error budget's
* margin) reads shift_c.
* Prints: shift_c (the row's figure), and at the worst supply its parts: vbe_shift_mv,
* dvbe_shift_uv, e_shift_uv (each the move from 1.80 V, signed), and at 1.80 V: vbe_mv,
* dvbe_mv, ota_os_uv, buf_os_uv, i_ua (lt_bjt's unit current, from its supply).
* A bad operating point (vbe1 outside 0.3..1.0 V) prints an ERROR line and shift_c = 100.
.include ../build/xschem/letherm_leaves.spice
.include ../spice/integ_core.spice
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn vcm vcm_s lt_bias
vddq vddq 0 {vdd}
xbjt vddq 0 vbp vbe1 vbe2 lt_bjt
xcore vdd 0 vbp vcm vcm_s vbe1 vbe2 vint t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb integ_core
* reset phase: rs and t1 on, C_V bottom on vbe1, C_A bottom on vbe1; the high gates follow
* vdd (B-sources), so the loop below alters the two supplies alone
brs rs 0 v = v(vdd)
vrsb rsb 0 0
bt1 t1 0 v = v(vdd)
vt1b t1b 0 0
vt2 t2 0 0
bt2b t2b 0 v = v(vdd)
bv1 v1 0 v = v(vdd)
vv1b v1b 0 0
vv0 v0 0 0
bv0b v0b 0 v = v(vdd)
ba1 a1 0 v = v(vdd)
va1b a1b 0 0
va2 a2 0 0
ba2b a2b 0 v = v(vdd)
.control
set num_threads=1
let a_k = 660
let alpha = 11
let g_top = 12
let supplies = vector(3)
let supplies[0] = 1.8
let supplies[1] = 1.62
let supplies[2] = 1.98
let vbe = vector(3)
let dvbe = vector(3)
let ota = vector(3)
let buf = vector(3)
let iu = vector(3)
let bad = 0
let k = 0
while k < 3
  let vs = supplies[k]
  alter vdd dc = $&vs
  alter vddq dc = $&vs
  op
  let vbe[k] = v(vbe1)
  let dvbe[k] = v(vbe2) - v(vbe1)
  let ota[k] = v(vint) - v(vcm)
  let buf[k] = v(vcm_s) - v(vcm)
  let iu[k] = -i(vddq)/9
  if v(vbe1) < 0.3
    let bad = 1
  end
  if v(vbe1) > 1.0
    let bad = 1
  end
  destroy all
  let k = k + 1
end
let e = buf - ota
let mu = (vbe - g_top*e)/(vbe + alpha*dvbe)
let sh = a_k*(mu - mu[0])
let worst = 1
if abs(sh[2]) > abs(sh[1])
  let worst = 2
end
let shift_c = abs(sh[worst])
if bad > 0
  echo "ERROR: supply: operating point out of range (vbe1 = $&vbe V at 1.80, 1.62, 1.98 V): bias or BJT not running"
  let shift_c = 100
end
let vbe_shift_mv = (vbe[worst] - vbe[0])*1e3
let dvbe_shift_uv = (dvbe[worst] - dvbe[0])*1e6
let e_shift_uv = (e[worst] - e[0])*1e6
let worst_vdd = supplies[worst]
let vbe_mv = vbe[0]*1e3
let dvbe_mv = dvbe[0]*1e3
let ota_os_uv = ota[0]*1e6
let buf_os_uv = buf[0]*1e6
let i_ua = iu[0]*1e6
echo "shift_c = $&shift_c"
echo "worst_vdd = $&worst_vdd"
echo "vbe_shift_mv = $&vbe_shift_mv"
echo "dvbe_shift_uv = $&dvbe_shift_uv"
echo "e_shift_uv = $&e_shift_uv"
echo "vbe_mv = $&vbe_mv"
echo "dvbe_mv = $&dvbe_mv"
echo "ota_os_uv = $&ota_os_uv"
echo "buf_os_uv = $&buf_os_uv"
echo "i_ua = $&i_ua"
.endc
.end
