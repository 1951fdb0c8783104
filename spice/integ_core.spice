* integ_core: the Letherm integrator core, drawn by layout/integ_core.tcl (make layout).
* signoff/letherm.toml simulates its extracted netlist (capacitance only) in every bench;
* this schematic is what LVS matches the layout against (signoff/integ_core.toml).
* OTA (lt_ota), unit-capacitor array (lt_caps: C_V = 2 Cu, C_A = 22 Cu, C_I = 16 Cu,
* Cu = 50 fF) and transmission-gate switches (lt_tg), wired per the fixed interfaces:
*   t1: top plates -> vcm_s          t2: top plates -> vg (OTA - input)
*   v1: C_V bottom -> vbe1           v0: C_V bottom -> VSS
*   a1: C_A bottom -> vbe1           a2: C_A bottom -> vbe2
*   rs: short across C_I (reset)
* Each enable x has its complement xb (en = 1 closes). Internal nets: vg (OTA - input,
* C_I top plate), top (C_V and C_A top plates), cvb and cab (bottom plates).
*
* Switch sizes (lt_tg: nfet_01v8_lvt Wn, pfet_01v8 Wp, common L). The node voltages
* are 0 V (VSS), vcm ~0.55 V and vbe1/vbe2 up to 0.81/0.85 V (pnp at -40 C). The
* pfet_01v8 (|VT| ~0.9-1 V) never conducts below ~0.9 V, so the lvt NMOS carries
* every switch; the PMOS is kept small and, in the top-plate switches, as wide as
* the NMOS so that its overlap feedthrough (enb rises) offsets the NMOS's (en falls).
* R_on below is the NMOS at ss_cold (1.62 V, -40 C), the worst corner.
*
* t1, t2 (top plates, source ~0.55 V): Wn = Wp = 2, L = 0.15, identical.
*   R_on ~1.0 kOhm at ss_cold; (R_t1 + R_a1) * 1.2 pF = 4 ns in phi1 (>100 tau in a
*   480 ns phase); R_t2 * 1.2 pF = 1.2 ns in phi2, a pole far above the loop's
*   ~20 MHz crossover. Channel charge W L Cox (VGS - VT) ~ 1.5 fC (ss) to 2.8 fC (ff).
*   t1 off puts ~half of its charge on top (transferred in phi2); t2 on takes its
*   channel from vg/top and t2 off returns ~half to vg: Q_inj ~ 0.5 (Q_t1 - Q_t2),
*   which cancels to first order with equal sizes and equal (vcm ~ vcm_s) levels.
*   Both top-plate switches act in every cycle in both modes: bit-independent,
*   calibrated with the OTA offset (architecture, "Principle and signs").
*   Simulated (integ_settle, calibration pair +VBE/-VBE): the net charge into C_I per
*   cycle, OTA offset included, is -0.14 fC at tt (-1.4 mV referred to C_V), ~0 at
*   ss_cold, -0.29 fC at ff_hot (-3.4 mV); at tt it moves by 0.25 mV (C_V-referred)
*   from -40 to 85 C.
* v1 (C_V bottom to vbe1 ~0.81 V at ss_cold): Wn = 2, L = 0.35, Wp = 0.42.
*   The lvt NMOS has its lowest VT near L = 0.35 (halo); R_on ~9 kOhm at 0.81 V,
*   ss_cold: R C_V = 0.9 ns.
* v0 (C_V bottom to VSS): Wn = 1, L = 0.15, Wp = 0.42: R_on ~0.8 kOhm, R C_V = 0.08 ns.
* a1, a2 (C_A bottom to vbe1 / vbe2, 1.1 pF): Wn = 12, L = 0.35, Wp = 0.42.
*   R_on ~1.4 kOhm at 0.81 V and ~3 kOhm at 0.85 V (ss_cold); R C_A = 1.5-3.3 ns,
*   small beside the loop's tau ~10 ns, so the C_A transfer settles within phi2.
*   Channel charge W L Cox (VGS - VT) ~35 fC at ff_hot; what a bottom-plate switch
*   injects as it opens lands on a bottom plate whose top plate opened 3-5 ns earlier:
*   the top node's charge, which alone is transferred, does not change.
* rs (vg to vint): Wn = Wp = 1, L = 0.15: R_on ~2 kOhm; with ~0.2 pF on vg the pole
*   is ~400 MHz, outside the reset loop; C_I (0.8 pF) discharges in ~2 ns. Its
*   one-time injection at the end of the reset (~0.5 fC, ~0.6 mV on vint) is part
*   of vint(after reset), which the residue is measured from.
.include ../build/xschem/letherm_leaves.spice

.subckt integ_core VDD VSS vbp vcm vcm_s vbe1 vbe2 vint t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb
* OTA: + input on the quiet vcm, - input on vg, output vint
xota VDD VSS vcm vg vint vbp lt_ota
* capacitor array: C_V and C_A top plates on top, C_I top plate on vg, bottom on vint
xcaps top cvb top cab vg vint VSS lt_caps
* top-plate switches (matched)
xt1 top vcm_s t1 t1b VDD VSS lt_tg Wn=2 Wp=2 L=0.15
xt2 top vg t2 t2b VDD VSS lt_tg Wn=2 Wp=2 L=0.15
* C_V bottom-plate switches
xv1 cvb vbe1 v1 v1b VDD VSS lt_tg Wn=2 Wp=0.42 L=0.35
xv0 cvb VSS v0 v0b VDD VSS lt_tg Wn=1 Wp=0.42 L=0.15
* C_A bottom-plate switches
xa1 cab vbe1 a1 a1b VDD VSS lt_tg Wn=12 Wp=0.42 L=0.35
xa2 cab vbe2 a2 a2b VDD VSS lt_tg Wn=12 Wp=0.42 L=0.35
* reset switch across C_I
xrs vg vint rs rsb VDD VSS lt_tg Wn=1 Wp=1 L=0.15
.ends integ_core
