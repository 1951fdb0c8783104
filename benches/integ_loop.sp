* integ_loop: loop gain of the integrator core in its three feedback configurations (ac)
*
* The loop (OTA -> C_I -> vg -> OTA) is all inside integ_core, so it is not cut: it is
* measured from the + input. The OTA has out = A (v+ - v-) and v- = vg = beta(s) out,
* so H = v(vg)/v(vcm) = T/(1 + T) with T = A beta the loop gain: T = H/(1 - H),
* exact for any feedback network hanging on vg and vint (the whole of integ_core's own
* wiring, schematic or extracted). The OTA's dc gain in the configuration is read
* directly: A0 = v(vint)/(v(vcm) - v(vg)) at 10 Hz, far below its dominant pole (~10 kHz).
*
* Configurations (static enables, en = vdd closes):
*   phi2  (transfer, the worst-driven one: bs = 0, C_A bottom on vbe2): t2, v0, a2 on;
*         beta ~0.35, load C_I in series with C_V + C_A.
*   hold  (phi1: only C_I around the OTA; top plates sampling): t1, v1, a1 on; beta ~0.85.
*   reset (rs on, top plates sampling): rs, t1, v1, a1 on; beta = 1.
* In phi2 and hold vg has no dc path, so the reset switch is held barely on, as a
* ~30 MOhm leak (its gate from a replica nfet_01v8_lvt carrying 1 nA: R = n kT/q / 1 nA
* at every corner). The leak sets vint = vg = vcm + V_os at dc, loads the OTA output by
* < 1 %, and its pole with C_I (~10 kHz) is three decades below the crossover.
* Bias as in use (design review of the first cut, FC1): vbp comes from lt_bias, so the
* OTA's tail and second stage run at the corner's own unit current (0.96 uA at ss_cold,
* 1.75 uA at ff_hot), and vbe1/vbe2 come from lt_bjt on that vbp, with their real output
* impedance on the bottom plates. The OTA's + input is the quiet vcm as lt_bias makes it,
* followed by an ideal unity-gain source that adds the ac drive; vcm_s is lt_bias's buffer.
* vint carries 50 fF for the comparator's input and its wire.
* Prints gain_db (worst A0 over the three, dB) and pm_deg (worst phase margin), and
* per configuration gain_<c>_db, pm_<c>_deg, ugf_<c>_mhz; iu_ua, the unit current I_u of
* this corner (a unit pfet copy of vbp).
.include ../spice/integ_core.spice

vdd vdd 0 {vdd}
* bias and VBE references as in use: vbp, vcm and vcm_s from lt_bias, vbe1 and vbe2 from lt_bjt
xbias vdd 0 vbp vbn vcm_q vcm_s lt_bias
xbjt vdd 0 vbp vbe1 vbe2 lt_bjt
* the OTA's + input: lt_bias's quiet vcm, followed by an ideal source that carries the ac drive
ecm vcm_f 0 vcm_q 0 1
vcm vcm vcm_f dc 0 ac 1
* unit pfet copy of vbp (the interface's W=2 L=2 unit, drain at 0.6 V, own supply): prints I_u
vddp vddp 0 {vdd}
xmu pu vbp vddp vddp sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vpu pu 0 0.6
* reset-switch leak gate: replica of the rs NMOS (Wn = 1, L = 0.15) at 1 nA, source on vcm's level
erep srep 0 vcm_q 0 1
irep vdd glk 1n
xmrep glk glk srep 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
* enables: each a 0/1 source scaled to vdd, complement = vdd - en
vt1 t1n 0 0
vt2 t2n 0 1
vv1 v1n 0 0
vv0 v0n 0 1
va1 a1n 0 0
va2 a2n 0 1
et1 t1 0 t1n 0 {vdd}
et2 t2 0 t2n 0 {vdd}
ev1 v1 0 v1n 0 {vdd}
ev0 v0 0 v0n 0 {vdd}
ea1 a1 0 a1n 0 {vdd}
ea2 a2 0 a2n 0 {vdd}
et1b t1b 0 vdd t1 1
et2b t2b 0 vdd t2 1
ev1b v1b 0 vdd v1 1
ev0b v0b 0 vdd v0 1
ea1b a1b 0 vdd a1 1
ea2b a2b 0 vdd a2 1
* rs: rsn = 1 closes it fully; rsn = 0 selects the leak gate
vrs rsn 0 0
brs rs 0 v = v(rsn) > 0.5 ? v(vdd) : v(glk)
brsb rsb 0 v = v(rsn) > 0.5 ? 0 : v(vdd)

xdut vdd 0 vbp vcm vcm_s vbe1 vbe2 vint t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb integ_core
ccomp vint 0 50f

.control
set num_threads=1
* ---- phi2: t2, v0, a2 on; rs leak
op
let vint_phi2 = v(vint)
echo "vint_op_phi2_v = $&vint_phi2"
let iu_ua = i(vpu)*1e6
echo "iu_ua = $&iu_ua"
ac dec 40 10 2e9
let h = v(xdut.vg)/v(vcm)
let tl = h/(1-h)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let a0 = v(vint)/(v(vcm)-v(xdut.vg))
let a0db = db(a0)
meas ac gain_phi2_db find a0db at=10
meas ac ugf_phi2_hz when tdb=0 fall=1
meas ac ph_phi2 find tph when tdb=0 fall=1
let pm_phi2_deg = 180 + ph_phi2
let ugf_phi2_mhz = ugf_phi2_hz/1e6
echo "gain_phi2_db = $&gain_phi2_db"
echo "pm_phi2_deg = $&pm_phi2_deg"
echo "ugf_phi2_mhz = $&ugf_phi2_mhz"
set g_phi2 = "$&gain_phi2_db"
set p_phi2 = "$&pm_phi2_deg"
* ---- hold: t1, v1, a1 on; rs leak
alter vt1 dc=1
alter vt2 dc=0
alter vv1 dc=1
alter vv0 dc=0
alter va1 dc=1
alter va2 dc=0
op
let vint_hold = v(vint)
echo "vint_op_hold_v = $&vint_hold"
ac dec 40 10 2e9
let h = v(xdut.vg)/v(vcm)
let tl = h/(1-h)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let a0 = v(vint)/(v(vcm)-v(xdut.vg))
let a0db = db(a0)
meas ac gain_hold_db find a0db at=10
meas ac ugf_hold_hz when tdb=0 fall=1
meas ac ph_hold find tph when tdb=0 fall=1
let pm_hold_deg = 180 + ph_hold
let ugf_hold_mhz = ugf_hold_hz/1e6
echo "gain_hold_db = $&gain_hold_db"
echo "pm_hold_deg = $&pm_hold_deg"
echo "ugf_hold_mhz = $&ugf_hold_mhz"
set g_hold = "$&gain_hold_db"
set p_hold = "$&pm_hold_deg"
* ---- reset: as hold, rs fully on
alter vrs dc=1
op
let vint_reset = v(vint)
echo "vint_op_reset_v = $&vint_reset"
ac dec 40 10 2e9
let h = v(xdut.vg)/v(vcm)
let tl = h/(1-h)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let a0 = v(vint)/(v(vcm)-v(xdut.vg))
let a0db = db(a0)
meas ac gain_reset_db find a0db at=10
meas ac ugf_reset_hz when tdb=0 fall=1
meas ac ph_reset find tph when tdb=0 fall=1
let pm_reset_deg = 180 + ph_reset
let ugf_reset_mhz = ugf_reset_hz/1e6
echo "gain_reset_db = $&gain_reset_db"
echo "pm_reset_deg = $&pm_reset_deg"
echo "ugf_reset_mhz = $&ugf_reset_mhz"
set g_reset = "$&gain_reset_db"
set p_reset = "$&pm_reset_deg"
* ---- figures (results of earlier plots are carried in variables)
* min(a, b) = (a + b - |a - b|)/2
let gmin1 = ($g_phi2 + $g_hold - abs($g_phi2 - $g_hold))/2
let gain_db = (gmin1 + $g_reset - abs(gmin1 - $g_reset))/2
let pmin1 = ($p_phi2 + $p_hold - abs($p_phi2 - $p_hold))/2
let pm_deg = (pmin1 + $p_reset - abs(pmin1 - $p_reset))/2
echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"
.endc
.end
