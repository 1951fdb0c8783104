* dvbe: VBE and dVBE of lt_bjt biased by lt_bias, at the ports vbe1/vbe2 (op)
*
* signoff runs this deck at -40, 25 and 85 C at each corner (.temp is its own).
* kT/q is taken at the simulation temperature from ngspice's temper (a B-source),
* not from a constant: err_pct = |dVBE - (kT/q) ln 8| / ((kT/q) ln 8) * 100,
* dVBE = v(vbe2) - v(vbe1), vbe1 being Q1's emitter node above R_c.
* Prints:
*   err_pct   the row's figure (magnitude)
*   err_signed_pct, vbe_mv (= v(vbe1)), dvbe_mv, ideal_mv ((kT/q) ln 8)
*   i_ua      Q1's current, read as the drop on R_c over R_c's value; R_c's value
*             is measured at the same corner and temperature on a replica
*             res_high_po of R_c's size (W=2.85 L=6.6, as drawn in xschem/lt_bjt.sch)
*   ibjt_ua   lt_bjt's whole supply current (Q1 + Q2, nine equal mirror units),
*             and i_ratio = ibjt/(9 i_ua), a check of the Q1 figure (~1)
*   iu_ua     the unit bias current I_u: a unit pfet_01v8 W=2 L=2 copy of vbp,
*             drain held at 0.6 V
*   ibias_ua  lt_bias's supply current
* Bad states are reported, not hidden: an operating point with vbe1 outside
* 0.3..1.0 V or I_u below 0.1 uA prints an ERROR line and err_pct = 100.
.include ../build/xschem/letherm_leaves.spice

vddb vddb 0 {vdd}
vddq vddq 0 {vdd}
xbias vddb 0 vbp vbn vcm vcm_s lt_bias
xbjt vddq 0 vbp vbe1 vbe2 lt_bjt

* unit pfet probe of vbp (I_u), on its own supply so it is not in ibias
vddp vddp 0 {vdd}
xmu pu vbp vddp vddp sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vpu pu 0 0.6

* replica of R_c (res_high_po W=2.85 L=6.6) driven by 1 uA: its value at this corner and temperature
irc 0 nrc 1u
xrc nrc 0 0 sky130_fd_pr__res_high_po W=2.85 L=6.6 mult=1 m=1

* kT/q at the simulation temperature
bvt vt 0 v = 1.380649e-23*(temper + 273.15)/1.602176634e-19

.control
set num_threads=1
op
let ideal = v(vt)*ln(8)
let dv = v(vbe2) - v(vbe1)
let errs = (dv - ideal)/ideal*100
let erra = abs(errs)
let rc = v(nrc)/1e-6
let i1 = (v(vbe1) - v(xbjt.e1))/rc
let ibjt = -i(vddq)
let iu = i(vpu)
let ibias = -i(vddb)
let ratio = ibjt/(9*i1)
let vbe_mv = v(vbe1)*1000
let dvbe_mv = dv*1000
let ideal_mv = ideal*1000
let i_ua = i1*1e6
let ibjt_ua = ibjt*1e6
let iu_ua = iu*1e6
let ibias_ua = ibias*1e6
let temp_c = v(vt)*1.602176634e-19/1.380649e-23 - 273.15
let bad = 0
if v(vbe1) < 0.3
  let bad = 1
end
if v(vbe1) > 1.0
  let bad = 1
end
if iu < 1e-7
  let bad = 1
end
if bad > 0
  echo "ERROR: dvbe: operating point out of range (vbe1 = $&v(vbe1) V, I_u = $&iu A): bias or BJT not running"
  let erra = 100
end
echo "temp_c = $&temp_c"
echo "err_pct = $&erra"
echo "err_signed_pct = $&errs"
echo "vbe_mv = $&vbe_mv"
echo "dvbe_mv = $&dvbe_mv"
echo "ideal_mv = $&ideal_mv"
echo "i_ua = $&i_ua"
echo "ibjt_ua = $&ibjt_ua"
echo "i_ratio = $&ratio"
echo "iu_ua = $&iu_ua"
echo "ibias_ua = $&ibias_ua"
.endc
.end
