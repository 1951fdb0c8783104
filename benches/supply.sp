* supply: the offsets that the calibration sees 12 times, against the supply (op).
* lt_bias makes vcm and vcm_s; integ_core is held in its reset phase (rs and t1 on, C_V and
* C_A bottoms on vbe1), so the OTA is a unity-gain follower of vcm: vint - vcm is its
* offset. Prints ota_os_uv (OTA), buf_os_uv (vcm_s - vcm, the buffer) and vcm_mv. Run it at
* several supplies: signoff sim signoff/letherm.toml supply --corner tt --at vdd=1.62,1.8,1.98
* (second review of the plan, case 2: a supply change after calibration).
.include ../spice/integ_core.spice
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn vcm vcm_s lt_bias
vb1 vbe1 0 0.69
vb2 vbe2 0 0.743
xcore vdd 0 vbp vcm vcm_s vbe1 vbe2 vint t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb integ_core
* reset phase: rs and t1 on, C_V bottom on vbe1, C_A bottom on vbe1
vrs rs 0 {vdd}
vrsb rsb 0 0
vt1 t1 0 {vdd}
vt1b t1b 0 0
vt2 t2 0 0
vt2b t2b 0 {vdd}
vv1 v1 0 {vdd}
vv1b v1b 0 0
vv0 v0 0 0
vv0b v0b 0 {vdd}
va1 a1 0 {vdd}
va1b a1b 0 0
va2 a2 0 0
va2b a2b 0 {vdd}
.control
set num_threads=1
op
let osota = (v(vint) - v(vcm))*1e6
let osbuf = (v(vcm_s) - v(vcm))*1e6
let vcm_mv = v(vcm)*1e3
echo "ota_os_uv = $&osota"
echo "buf_os_uv = $&osbuf"
echo "vcm_mv = $&vcm_mv"
.endc
.end
