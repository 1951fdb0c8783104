# Design failures

Each failure met while designing Letherm: what failed, its cause, its fix, and
the run that showed it. A limit still missed is listed in `signoff/pending`
with its best figure; each attempt at it is recorded here.

## lt_bjt and lt_bias (first cut)

- **Bare ΔVBE too high.** Without R_c, ΔVBE read +1.6 to +2.3 % above (kT/q) ln 8 (the card's reverse Early effect and high injection, design review B1). Fix: R_c = res_high_po W=2.85 L=6.45 (~0.87 kΩ) in Q1's emitter, vbe1 taken above it. The card's excess rises faster than PTAT with temperature and current, which a single R_c cannot follow: ±0.49 % is the best it gives, centred by trimming L from 6.5 to 6.45 um (dvbe at tt, ss_cold, ff_hot and -40/25/85 C: worst 0.486 %).
- **Mirror current too low.** A pfet W=8 L=8 on vbp carried only ~0.6 of the W=2 L=2 unit's current (another model bin), which left Q1 at 0.49 uA at ss_cold, under the 0.8 uA of B3. Fix: W=14 L=8 (Q1 0.83 uA at ss_cold, -40 C).
- **Keeper length out of the kit's bins.** A start-up keeper pfet of L=50 um failed with "could not find a valid modelname" (pfet_01v8 bins stop at L=20 um). Fix: three L=20 devices in series.
- **vcm_s buffer offset moving with temperature.** With a PTAT vcm, a plain five-transistor buffer had a systematic offset of -1 to +2 mV that moved with temperature (its load diode falls while vcm rises). Fix: vcm made as a replica of the buffer's load (VGS of an lvt nfet plus I_u over 6 segments), and the load degenerated to match: systematic offset -12 to -36 uV.
- **Top-plate kicks coupled into vcm.** A 60 fC kick on vcm_s reached vcm through the buffer's input pair: about -230 uV, with 12 uV left at the end of phi1. Fix: 7.2 pF on vcm behind R_f ~0.4 MΩ, pair bulk at VDD, 1 pF on the tail: tail now ≤ 5 uV.
- **lvt pfet pair mismatch.** A 16/2 input pair gave σ = 2.4 mV of buffer offset (which the calibration sees 12 times). Fix: 32/4 (the L=4 bin matches better): σ = 1.3 mV over 30 seeds at tt.
- **Tail raised without scaling the loads.** 8 tail units over 3 load units a side left +0.39 mV of systematic offset. Fix: 4 load units a side with 1.5 degeneration segments.
- **Non-standard resistor widths.** res_high_po W=1 and W=2 are not the kit's widths. Fix: 0.69, 2.85 and 0.35 um.

## Integrator core: lt_ota, lt_tg, lt_caps, integ_core (first cut)

- **Regular pfet_01v8 input pair out of headroom.** The tail node sat at 1.61 V at tt (VSG 1.06 V), no headroom at 1.62 V. Fix: pfet_01v8_lvt pair.
- **Low gain at ff_hot.** With the lvt pair's bulk on its source, A0 was 69 dB at ff_hot (the pair's VSD only 0.23 V). Fix: pair bulk to VDD; A0 74-75 dB.
- **Offset too large.** σ = 2.1 mV with a W=40 pair (the lvt PMOS's A_VT is about twice the regular device's). Fix: W=120 (12 fingers): σ = 1.38 mV over 40 seeds at tt.
- **Systematic offset.** M6 at L=1 against a mirror at L=2 left a 25 mV drain imbalance (~0.6 mV of offset). Fix: L6 = 1.5, W6 matched: 0.04 mV.
- **Transmission-gate dead zone at ss_cold.** The pfet_01v8 is off from 0.55 to 0.85 V, and the lvt NMOS at L=0.15 measured 110 kΩ·um at 0.85 V (vbe2 at -40 C). It was hidden by flat 0.65/0.70 V sources in the bench. Fix: the benches take VBE from real pnp devices, and the switches on vbe1/vbe2 use L = 0.35 (35 kΩ·um), W = 12 for C_A.
- **Nulling resistor.** At 4.1 kΩ the reset-phase margin was 57° at ff_hot; at 6.1 kΩ the reset loop gain lay flat near 0 dB at ss_cold and mismatch took the margin to 63°. Fix: 5.6 kΩ.
- **GBW margin with the real bias.** A 16-unit tail gave 37.5 MHz at ss_cold with I_u = 0.89 uA. Fix: 20 units; M6 rescaled to W = 32 (keeping it gave a false 95-108 dB of "gain" from mirror imbalance).
- **No dc operating point in phi2 and hold.** vg had no dc path in integ_loop. Fix: the reset switch held barely on as a ~30 MΩ leak, its gate from a replica NMOS carrying 1 nA.
- **Solver stop.** integ_settle with gear and reltol 1e-5 stopped on "timestep too small" at tt, -40 C. Fix: reltol 1e-4, which agrees with reltol 1e-5 (trapezoidal) within 0.1 ns.

## Comparator, phases and logic: lt_comp, lt_phases, letherm_ctrl (first cut)

- **lt_comp's node Q shorted to its port q.** SPICE ignores case. Fix: the latch nodes renamed lq / lqb.
- **5 to 20 mV of state-dependent comparator offset.** A NOR latch hung directly on the StrongARM outputs loaded them unequally depending on its state. Fix: buffers on both outputs, then a NAND latch.
- **22 ns decision at ss_cold.** The PMOS StrongARM had too little tail current. Fix: tail W = 4, input pair L = 0.3: 1 mV decided in 5.4 ns at ss_cold.
- **Wrong 1 mV decisions at ff_hot with lvt cross-coupled NMOS.** Regeneration began before the input pair had built its difference. Fix: regular-threshold devices.
- **1 mV decisions and flip-flops numerically random at ngspice's default reltol.** At reltol = 1e-3 (about 1.8 mV of node tolerance) 3 to 4 of 14 decisions were wrong, and in the whole front end the rst_int flip-flop jumped state in one large time step while the Schmitt input switched, which made a spurious reset in mid-conversion (seen in conv64 at tt as 13 and 23 phi2 pulses between two resets, where the bench expects 64: the bench's own check caught it). Fix: reltol = 1e-4 for every simulation (signoff/letherm.toml, [spice]).
- **Latches metastable at the operating point.** Fix: .nodeset and .ic inside the subcircuits: q = 0, cal_l = 0, rst_l = 1 at the start.
- **lt_phases' operating point needed gmin stepping.** Fix: operating-point hints for the CLK-low state of the phase core.
- **Early-phase delay spread too wide with a MIM capacitor** (6.8 / 9.8 / 5.3 ns over corners). Fix: MOS-gate capacitance read on the RC node's rising edge (3.9 / 4.5 / 3.9 ns).
- **cal latched on CLK's rise could re-route the end of phi2.** Fix: cal and rst_int taken on the rise of phi1e.
- **The bit-dependent C_V enables of phi1 acted on a stale bit** and could briefly join vbe1 to VSS while the comparator decides. Fix: gated by phi1 delayed 40 ns (P1D).
- **rst_int low before the first CLK fall.** d_cosim evaluates the logic only on an input change. Fix: rst_int and cal gated combinationally by rst_n and the reset synchroniser.
- **vlnggen names its output after the first argument ending in .v.** Fix: the wrapper is linked in as letherm_cosim.v.

## Integration (whole front end)

- **Bottom plates switched while their top plates floated.** In integ_settle at tt with lt_phases, lt_bias and lt_bjt, vint took 425 ns to settle to 0.1 % (row: 250 ns). Cause, from the waveforms: the bottom-plate switches opened in the non-overlap gap after the top switch had opened, so the C_A pair floated; a1's channel charge (W = 12) threw the pair about 0.6 V down and vbe1 to 0.2 V, and when a1 closed again the C_A bottom drew ~0.7 pC back from vbe1, which Q1's 1.2 uA supplies in ~500 ns. Fix in lt_phases: bottom-plate windows B1, B2 that open a phase's bottom plates only after the other phase's top switch has closed, and a1 = B1 + m, which keeps C_A on vbe1 through both phases whenever it does not move.
- **vcm thrown at the first clock edge of a bench.** Started with the clock low, the operating point has vg floating and the OTA railed; the first reset then pulled vcm 9 mV down, and vcm crept back through its 2.9 us filter, moving vint by (C_V + C_A)/C_I times the drift, about 1.7 mV/us. This was still the tail of integ_settle after the fix above, and it would read as a false offset in conv64 and cal64. Fix in the benches: the clock starts high, so the operating point is phi1 with C_I under reset and the OTA in unity feedback.
- **C_A on vbe1 in calibration made the +VBE transfer settle slowly.** With the windows above, integ_settle at tt still read 259 ns on the calibration +VBE step (C_V's bottom from ground to vbe1 in phi2): C_A's 1.1 pF sat on vbe1 with its top plate on vg, so vint followed vbe1's recovery from C_V's 69 fC, which Q1's 1.2 uA slews. Fix in lt_phases: in calibration C_A's bottom plate rests on vbe2 (a2 on in both phases) instead of vbe1 as the plan first had it. It does not move either way, so its top plate behaves as in conversion; vbe2 carries 8I. integ_settle at tt: 118.6 ns worst step (run build/signoff/letherm.sim.integ_settle/, the six steps 65 to 119 ns).
- **The comparator's gate charge held vcm 1.6 mV high through phi1.** conv64 at tt read an estimate 18.4 mV under VBE (count 34 against the model's 35). Per-cycle steps from the run: -77.64 mV for bs = 0 and +81.88 mV for bs = 1 against -73.36 and +86.33 by the equations, a common -4.3 mV a cycle. The waveform showed vcm 1.56 mV higher from each decision (phi1's rise) to the comparator's reset (phi1's fall): the StrongARM's input gates move about 11 fC, and vcm's 2.9 us filter keeps it, so the top plates sampled vcm_s 1.56 mV above the vg they met in phi2. Fix in letherm_afe: the comparator's inp is vcm_s, whose buffer recovers within the phase; its offset only moves the residue's range.
- **cal64 missed by the whole calibration offset.** At commit cfca110 the model's prediction of the calibration run was the ideal integrator's, 0 mV, while the transistors read 8.0 to 57.5 mV over 4 mismatch samples at each corner (the OTA's and the vcm_s buffer's mismatch offsets, which the top plates see 12 times). Fix in the bench: the model takes the OTA's offset (vg - vcm with C_I under reset) and the buffer's (vcm_s - vcm) from the operating point of the same ngspice session, before the 64-cycle run, as design review O5 asks: worst error 0.233 / 0.257 / 0.275 mV at tt / ss_cold / ff_hot. The first try read vcm_s and vg after an .save that did not hold them, and ngspice said so ("no such variable"): the bench failed, as it should.
- **The plan's calibrated-offset budget assumed V_os up to 35 mV at the worst of 20 samples.** Four samples already reach 57 mV: the vcm_s buffer's offset (σ ≈ 1.3 mV) adds to the OTA's in the top plates' 12 times. Not yet a failure of a row (model_cal is not built), but O4's arithmetic must take the larger V_os.

## Supply rejection (second review of the plan, case 2)

- **The reading moved 0.40 C when the supply moved after trim and calibration.** Bench supply (VBE, ΔVBE and 12 times the offsets at 1.62 and 1.98 V against 1.80 V, turned into C with the plan's 660 K code slope), row supply_shift at most 0.3 C (the budget's margin), 4 mismatch samples at -40, 25 and 85 C: 0.38 C at ss_cold and 0.40 C at ff_hot (signoff sim supply at each corner, before the fix). Cause: the unit bias current moved 4 to 7 % over 1.62 to 1.98 V. The beta multiplier's MN2 had its drain on vbp, which follows VDD, and a weak-inversion nfet_01v8 moves its current 6.5 % at L = 1 and still 3.5 % at L = 8 for that drain step (drain-induced barrier lowering); the core divides it by ln 8. lt_bjt's L = 8 mirror added 1.9 % more from its own drain step. VBE moved ±0.7 mV, and every offset proportional to a bias current (the degenerated mirrors' resistor mismatch in the vcm_s buffer and the OTA) moved up to 33 µV, 12 times on C_V. Longer devices alone (MN L = 8, MP L = 8) left 3.4 %.
  Fix: lvt cascodes with their gates on the diode nodes, which need no new bias and no port. In lt_bias MC1 above MN1 and MC2 (8 × MC1, so its VGS is lower by n(kT/q) ln 8 = I·R) above MN2: MN2's VDS equals MN1's, whatever VDD. In lt_bjt MCA and MCB (8 × MCA), gates on vbp, hold each mirror unit's VSD. The core's R went from 4 × L = 28 to 4 × L = 27 to keep Q1's current at ss_cold, -40 C near 0.89 µA (B3), and R_c from L = 6.45 to 6.6 to recentre ΔVBE. Unit current now moves 0.4 to 1 % over the range; supply_shift worst 0.228 C (ss_cold, -40 C, the offsets' part), 0.095 C at tt; dvbe worst 0.532 % (ss_cold, -40 C) against 0.486 % before, because the cascoded mirror gives Q1 and Q2 equal VSD, which the old drains' 54 mV difference had partly offset (signoff sim dvbe and supply at each corner, build/signoff/letherm.sim.*).
- **The first cascodes doubled the start-up time.** With MC1 and MC2 at W = 20, L = 4 (720 µm² more gate on nb), startup read 18.0 / 24.9 / 14.5 µs at tt / ss_cold / ff_hot (row 20 µs). Fix: W = 10, L = 2 (180 µm²): 14.0 µs at ss_cold, at a line regulation of 0.5 to 1 % instead of 0.4 %.

## Integrator core layout

The core drawn by `layout/integ_core.tcl` (make layout) and judged by `signoff/integ_core.toml`
(drc, lvs, pex) and, through `signoff/letherm.toml`, simulated extracted (capacitance only).

- **Nulling resistor at a width the kit does not have.** R_z was res_high_po W=1 L=16; the kit draws and extracts res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 um. Fix: W=1.41 L=23, the same resistance (5.57 / 6.12 / 4.95 kOhm at tt / ss_cold / ff_hot against 5.57 / 6.11 / 4.96 kOhm, the kit's models in ngspice). integ_loop on the schematic before and after, on the bench then in main (ideal 1.25 uA bias): worst phase margin 74.1 / 82.2 / 62.4 deg with W=1, 74.0 / 81.8 / 62.3 deg with W=1.41 (signoff sim integ_loop at each corner, tree of commit 04c8da9 with the new R_z).
- **A via4 on a MIM's top contact.** The first array lifted each row's top-plate strap to metal5 with a via4 over the unit's top contact; Magic: "Can't overlap those layers" (MIM contacts do not stack). Fix: the row's metal4 strap runs on into the gap left of column c1 and the via4 sits there (Magic's full DRC in make layout).
- **751 DRC errors in the first OTA.** Magic's contact boxes carry only the minimum enclosure, so vias drawn as wide as their wires missed the one-sided enclosures (via.5a, met2.5, via2.4a, met3.4); the current-source rows, 50 um long with taps at their ends, broke the latch-up rule (LU.3, a p+ diffusion within 15 um of an n+ tap); the mirror's diode bridge left a metal1 notch. Fix: each via gets its own pads (metal1 0.32, metal2 0.4, metal3 0.5 um); n+ tap strips of local interconnect run under the combs between the current-source rows and between the pair's rows; a wider bridge.
- **Devices placed 0.16 to 0.18 um off.** With the gate contacted on one side only, the generator's origin lies 0.155 um (nfet) and 0.18 um (pfet) below the centre of the diffusion; the script had assumed the centre. DRC and LVS passed, the combs overlapping the strips anyway; seen in the positions of the strips in the GDS. Fix: `at` places by the diffusion's centre (dyoff).
- **n1 shorted to n1d.** LVS of the OTA against lt_ota (a part configuration in build/parts, signoff run --only lvs) found M3 and M4 merged and the pair's drains on one net. Cause: the pair's two rows shared their source/drain tracks; in a column where row 1 holds M2 (drain to n1, the upper track) and row 2 holds M1 (drain to n1d, the lower track), the two metal1 combs overlap between the tracks. DRC cannot see a short. Fix: each row has its own tracks, mirrored about the tap strip between the rows.
- **R_z extracted as a generic poly resistor.** LVS: res_generic_po in the layout, res_high_po in the schematic. Cause: Magic 8.3.629 left the resistor's RPM layer (86/20) out of the GDS once `drc style drc(full)` had been loaded, and also on a second `gds write` of the same cell (a test cell written twice: the first GDS had it, the second had not). Fix: the script writes one GDS, the whole core, before it runs Magic's DRC; the parts are that GDS's cells.
- **A port label off its metal.** When the right switch column's order changed, the label vbe1 stayed at its old height, beyond the riser that joins a1's and v1's tracks; LVS: port vbe1 lacks a1's terminals. Fix: the label sits on the riser.
- **C_V's wiring above C_A's per unit.** With every switch and bus left of the array, the top-plate lines of t1, t2 and rs crossed the buses of C_V and C_A; each crossing adds about 0.25 fF, the same to C_V (100 fF) as to C_A (1.1 pF). From the extraction: C_A/C_V = 10.93 with parasitics, 0.63 % low (layout/parasitics.py, commit bcb3285). Fix: C_A's and C_V's tracks, buses and switches (a1 a2 v1 v0) right of the array, vint, top and vg with t1 t2 rs on the left: no top-plate line crosses a bottom-plate bus of C_V or C_A. C_A/C_V = 10.997 (commit 00fedfb and after).
- **Phase margin of the extracted core in reset.** integ_loop (bench of main at df2c7eb, bias from lt_bias) on the extracted core, tree of commit e76c717 with letherm.toml's new layout key: worst phase margin 59.9 / 69.5 / 49.6 deg at tt / ss_cold / ff_hot, each in reset, against 74.2 / 82.7 / 63.9 on the schematic with the same bench (row 55 deg). Cause, from runs of the same deck with groups of extracted capacitors removed (ff_hot): the wiring on the output and C_I's bottom plates (about 100 fF more than the schematic's 50 fF load), on n1 and on n1d (about 50 fF each) each cost 3 to 4 deg; with no wiring capacitance at all the deck reads 61.9 deg. Attempt 1: tracks reordered so that n1 runs beside n1d nowhere (n1-n1d from 18 to 10 fF), VDD between the tail and the output tracks, vcm's gate tracks a track from vg's: 49.57 deg, no gain. Attempt 2 (the fix): C_c from 0.50 to 0.60 pF (17.2 um), with the extracted wiring: 69.5 / 77.9 / 59.8 deg (signoff sim integ_loop at each corner, commit 96bef99; 58.9 to 60.2 deg over 4 mismatch samples at ff_hot), 82.7 / 89.6 / 73.6 deg on the schematic; 0.55 pF gave 55.0 at ff_hot, 0.65 pF 64.2 deg at a lower phi2 crossover (ugf 24 against 30.6 MHz at ff_hot). Raising the second stage's current 25 % instead gave 52.6 deg.
- **Settling of the extracted core at ss_cold.** integ_settle at ss_cold on the extracted core with C_c = 0.50 pF and the reordered tracks (tree of e76c717 before commit 064cd22): 221 ns against 175 ns on the schematic (row 250 ns). Cause, from the waveforms: not the OTA, which is within 0.1 % 30 to 100 ns into phi2, but vbe1, which C_V's bottom plate pulls down to 0.22 V when it joins it (cycle 2, +VBE in calibration) and which lt_bjt's 0.9 uA then slews back, and in cycle 4 a slow tail through C_A, whose bottom plate rests on vbe1, after phi2's first kick. The bottom plate's wiring (about 27 fF on cvb, 10 fF of it to cab along the two buses) adds to the charge taken from vbe1. Fix: cvb's bus only as long as its tracks need (y 23.5 to 30.7 instead of 4.5 to 44), and C_c = 0.60 pF, better damped: 202.9 ns (cycle 2), cycle 4 from 221 to 111 ns (signoff sim integ_settle, commit 96bef99); 185.1 ns on the schematic with the same C_c.

## vcm_s buffer stability (FC5)

- **vcm_s still 57 uV from its final value when the top plates opened, at ss_cold.** Bench vcms_kick (`signoff sim signoff/letherm.toml vcms_kick --corner C` at commit e6ae8d9, lt_bias as at c9df382, schematic integ_core): after the kick of C_V's bottom plate going VSS → vbe1 40 ns into phi1 (conversion, bs = 1, every such cycle), the buffer's error e = vcm_s − vcm stood 57.4 uV from its final value at t1's opening at ss_cold (row vcms_residue: 10 uV), and took 600 ns to come within 10 uV where t1 is on for 490 ns; 4.3 uV at tt, 0.48 uV at ff_hot. vbe1 was 61 uV off at the same instant, and the transfer that followed was 187 uV larger on vint than after a phase long enough to settle (0.19 % of the 100 mV step, 1.5 mV referred to C_V, about 1.2 codes on each bs = 1 cycle). Cause: the follower's closed-loop output resistance 1/Gm, 18.5 kOhm at ss_cold (vcms_loop, zout_kohm: Gm 54 uS, the W = 32 L = 4 pair at 3.5 uA a side in moderate inversion), lies in series with vbe1's ~22 kOhm (Q1 at 0.89 uA, -40 C) under the top plates' 1.2 pF: vbe1 recovers from C_V's kick through the top plates and drags vcm_s along, a slow mode of about 66 ns where the buffer alone has 36 ns. Scratch runs at ss_cold (build/explore, the same circuit) located it: an ideal vcm_s source in the buffer's place left 14 uV on the transfer instead of 190 uV, and an ideal transconductance of 50 or 150 uS added at vcm_s left 32 or 0 uV. The loop's phase margin was not the problem (vcms_loop: 71.1 / 73.7 / 68.8 deg at tt / ss_cold / ff_hot, the worst with the top plates open).
  Attempts, each with its output resistance and residue at ss_cold. In scratch runs on the schematic core: a wider or shorter pair at the same 8-unit tail (W = 64 L = 2, W = 64 L = 4, W = 128 L = 4): 13.7, 15.4, 13.7 kOhm, too little, the pair stays near moderate inversion; tail 12 units with 6 load replicas a side and one degeneration segment: 14.1 kOhm with W = 32, 11.3 kOhm and 12 uV with W = 64; tail 16 with 8 replicas a side: 9.2 kOhm and 6.3 uV with W = 64, 7.7 kOhm and 4.2 uV with W = 128. The last was committed (dc1487b: residue 0.21 / 4.25 / 0.16 uV at tt / ss_cold / ff_hot on the schematic core). After the merge of the drawn core, whose extracted wiring slows vbe1's recovery, the same buffer left 9.30 uV at ss_cold (`signoff sim ... vcms_kick` at commit 1fca9cb), 7 % inside the row: too thin a margin for a figure that the top plates carry 12 times. (The first cut's buffer on the extracted core, in a scratch copy of that tree with lt_bias as at c9df382: 8.19 / 96.9 / 1.35 uV at tt / ss_cold / ff_hot.)
  Fix in lt_bias (commit cef294b): tail 24 units (was 8), 12 load replicas a side at one I_u each (was 4), degeneration half a segment a side (two segments in parallel, so 12 I_u × 0.5 R = I_u × 6 R, the replica's drop: da = vcm still), pair W = 128 (4 fingers) L = 4 (was W = 32). With the extracted core (`signoff sim signoff/letherm.toml vcms_kick` and `vcms_loop --corner tt,ss_cold,ff_hot` at cef294b): residue 0.42 / 4.36 / 0.37 uV, settling within 10 uV in 325 / 451 / 241 ns of the 490 ns; output resistance 5.3 / 5.7 / 4.8 kOhm; phase margin 63.0 / 66.3 / 60.5 deg (top plates open); closed-loop tau 13.8 / 16.4 / 11.7 ns into the phi1 load. The kick's cost on the next transfer (the step after the kicked phase less the step after a normal one) is now 9.9 uV on vint at ss_cold for C_V's kick (34 uV with the 16-unit buffer on the extracted core); the worst kick's at each corner, 29 / 24 / 29 uV, comes with vbe1, not the buffer (e's residue is under 0.5 uV there): vbe1 carries a slow offset of 15 to 27 uV under the periodic kicks, relaxing with a time constant of about 1 us during the stretched phase (lt_bjt; noted, not changed here). The cost is current: lt_bias draws 36.2 uA at tt, 25 C (dvbe bench, ibias_ua; 15.5 uA before), against the plan's 25 uA budget for it; the front end's idd is 120.9 uA at tt (`signoff sim ... idd --corner tt` at cef294b; row 220 uA). The buffer's offset sigma is 0.75 mV over 20 seeds at tt (scratch op runs; 1.4 mV before), systematic offset -15 / -36 / -12 uV. dvbe is unchanged (worst 0.532 %); supply_shift reads 0.125 / 0.211 / 0.127 C at tt / ss_cold / ff_hot (0.095 / 0.228 / 0.102 before, row 0.3 C).
  The numerics: the residue reads 4.25 / 4.36 / 4.23 uV at reltol 1e-4 / 1e-5 / 1e-6 on the fixed buffer (ss_cold, conv_vbe kick, the deck of the cef294b run folder rerun; 4.77 / 4.25 / 4.25 uV on the 16-unit buffer with the schematic core); the bench uses 1e-5.

## Start-up over mismatch (FC3)

- **No failure met.** Row startup_mismatch (startup.t90_us, 20 us, 4 mismatch samples at each corner): `signoff sim signoff/letherm.toml startup --corner C --samples 4` (which runs the nominal circuit and the 4 samples) at commit cef294b (the FC5 buffer, extracted core): worst sample 12.74 / 14.18 / 11.46 us at tt / ss_cold / ff_hot (nominal 12.77 / 14.19 / 11.52 us). Every sample started: the start-up node x ends at 0.06 to 3.6 mV (the injector MS1 is off), and vcm settles within 1 mV at 35 to 36 / 43 / 29 to 30 us, inside the 64-cycle wait. Before the buffer's fix (8-unit tail, commit e6ae8d9, schematic core): 12.13 to 12.43 us at tt and 13.52 to 13.94 us at ss_cold over the samples; the 16 more tail units on vbp add about 0.3 us. Why mismatch cannot hold it: the only balance in the start-up branch is the keeper's 2 to 80 nA against MS2's I_u, three decades apart.
## Phase generator and the clock pin (FC4)

Design review FC4: with the clock pin driven through 2 kΩ with 50 ns edges, conv64 and cal64 at tt
saw ~9 ns pulses on rs at falling clock edges (C_I reset in mid-run), and at reltol 1e-5 the
residue moved 3.6 mV with an estimate 0.84 mV from the model's. The runs below were made on the
first cut's lt_phases (commit c9df382) unless they say otherwise. "Short deck": ngspice -b on a
hand deck of the whole front end (lt_phases with integ_core, lt_comp, lt_bias and lt_bjt), rst_int
and cal from sources timed as letherm_ctrl times them, runs of 3, 5, 4 and 6 cycles, clock through
2 kΩ with 50 ns edges, tt, gear, 5 ns maximum step unless said; it became benches/clk_sweep.sp.

- **Spurious resets at a slow clock edge: the solver, not the circuit.** The short deck at reltol
  1e-4 gave two rs pulses, 5.7 and 7.4 ns, at the falls that end runs 1 and 3 (each run split into
  2 + 1 and 3 + 1 transfers). Saved nodes: within one accepted step of 0.54 ns, which followed a
  4 ns step while clk_in ramped and no input of the rst_int flip-flop moved, the master latch, in
  hold with its feedback on and its input leg off, went from rst_mb = 1.8 V to 0.14 V, a floating
  stack node of its slave jumped to -0.41 V, and the transparent slave passed the flip to rst_l, so
  rs = rst_l AND P1D rose until p1 fell. No device does that. Cause: ngspice's time-step control
  bounds the error of each charge against reltol · max(|q|, chgtol), with chgtol = 1e-14 C by
  default, while a latch node holds 1 to 4 fC; so the step control does not see the latch at all,
  and when Newton settles a bistable latch in its other state in a large step (a rejected step's
  retry starts from the rejected iterate), the step is accepted. The same control lets the phase
  edges wander: phi1 read 494.6 to 500.1 ns from cycle to cycle at reltol 1e-4 against 493.2 ns in
  every cycle at 1e-5. Runs that decide it (short deck, 20 us each): reltol 1e-4, 1 ns maximum step:
  no pulse, edges still moving 1.4 ns; reltol 1e-5: no pulse, phi1 493.2 ns; reltol 1e-4 with
  chgtol = 1e-16: no pulse, phi1 493.2 ns in all 20 cycles and the resets within 0.1 ns of the
  reltol 1e-5 run (1.0943 against 1.0942 us), at 2.2 times the CPU of the default (184 against
  83 s). Fix: chgtol = 1e-16 in every simulation that holds lt_phases (clk_sweep sets it in its
  deck); the project's [spice] options are the lead's, and the report to the lead asks for it
  there, for conv64, cal64 and idd.
- **The residue "moving" 3.6 mV with the slow edge: the runs' settings, not the clock.**
  conv64's deck at tt (written by signoff sim conv64 --corner tt at commit c9df382, copied under
  build/ and edited), reltol 1e-5 set after the header, logic by d_cosim: nominal clock (1 kΩ,
  20 ns) residue 52.740 mV, estimate error 0.391 mV; 2 kΩ with 50 ns edges residue 52.712 mV,
  estimate error 0.394 mV; the same 64 bits (count 35) in both, and no reset but the wait's and
  the run's. The clock edge moved the residue by 28 uV. The sign-off run of the same deck reads
  56.362 mV: its operating point puts the OTA's offset (vg - vcm with C_I under reset) at -4 uV
  where the edited copies put it at +34 uV, and the top plates carry the offset (C_V + C_A)/C_I =
  1.5 times a cycle, 38 uV × 1.5 × 64 = 3.6 mV. The model reads its offsets from the same
  session's operating point, so its residue follows (59.416 mV against 55.864 mV) and the
  estimate error stays at 0.38 to 0.39 mV; judging a copy's run against the model fed by the
  sign-off run's operating point gives 0.838 mV, the 0.84 mV that FC4 reported. What differs
  between the two is not the tolerance but ngspice's compatibility mode: signoff runs every deck
  in a folder whose .spiceinit sets `ngbehavior=hsa`, and a copy run with ngspice elsewhere
  does without it. On the conv64 deck of commit 74bae4c (first cut's sheet; op and ac only,
  build/fc2/opc.sp and its variants) vg - vcm reads +34 uV without that .spiceinit at reltol
  1e-4, 1e-5 and 1e-6, and -4 uV with it at the same three; of its lines, `set ngbehavior=hsa`
  alone moves it. (This note first gave the tolerance as the cause; the runs above corrected it.)
  Fix: none in the circuit; a figure compared across runs must come from runs with signoff's
  settings, its .spiceinit included, and at one tolerance.
  point reads vg - vcm = -3.09 uV at reltol 1e-4, 1e-5 and 1e-6 alike (op of conv64's deck, commit
  ebc67a2), and conv64's whole session at reltol 1e-5 (its deck from signoff sim conv64 --corner
  tt --samples 0 at commit ebc67a2, the 64-cycle run's reltol edited from 1e-4 to 1e-5) gives:
  nominal clock, 64 transfers between the run's resets and none in mid-run, count 35 against the
  model's 35, residue 56.058 mV, estimate error 0.470 mV (1057 s); 2 kΩ with 50 ns edges, the
  same 64 bits, residue 56.035 mV, estimate error 0.474 mV (1046 s). The sign-off run of that
  deck (reltol 1e-4 for the 64 cycles) read residue 56.130 mV and 0.461 mV.
- **A change of cal pulsed v1 or v0 for 3.5 ns at a run's first phi1.** clk_sweep (signoff sim
  clk_sweep --corner tt --at rclk=2k --at tedge=50n): 10 glitches with the first cut's sheet (v1
  at cycles 1 and 8, v0 at cycles 3 and 11, 3.5 ns each, with their complements, and two v1/v0
  overlaps of about 70 ps, vbe1 briefly to VSS), 12 with the first kit-cell sheet. Cause: the
  flip-flops took cal on phi1e's rise, but phase 2's bottom-plate window B2 ends about 3 ns later
  (it must outlast t2), and v1 = ... + B2·k, v0 = ... + B2·NOT k with k = cal AND NOT bs, so the new
  cal re-routed the last 3 ns of B2. Fix: the flip-flops are clocked by NOT B2, at the end of phase
  2's window, 10 ns before B1 starts. That left one a1/a2 overlap of 57 ps at cal's fall (vbe1 to
  vbe2): cal drives a1 off and a2 on, or the reverse, through paths one gate apart. Fix: a1 takes
  NOR(cal, cal delayed) and a2 AND(cal, cal delayed), cal delayed by a dlygate4sd1_1, so cal turns
  them over break-before-make either way: 0 glitches at the same point (commit bb572d6).
- **A fast decision inside B2's tail, and a1 on a stale bit.** clk_sweep on that sheet over its
  nine clock points (signoff sim clk_sweep --corner C -j 2): tt clean; ss_cold 4 glitches at every
  point: a1 on for 10.6 ns at the first phi1 of each conversion run after a calibration run, on
  the last calibration bit, until the comparator decided and before B1 started (a1 = NOT cal (B1 +
  bs) follows the live bit between the windows); ff_hot 12 at every point: there the comparator
  decided 0.4 ns after phi1's rise, while B2 (which ends about 3 ns after t1 closes, 3.7 ns at
  ff_hot, after phi1's rise) still held phase 2's routing, so a2 = B2 NOT bs turned off as a1 = bs
  turned on (0.15 ns of vbe1 to vbe2) and, in calibration, v0 = B2 NOT k turned on as v1 turned
  off (0.09 ns of vbe1 to VSS). The first cut's logic has both. Fix: phase 2's terms and a1 take
  bs2, the bit taken by a flip-flop 40 ns into phi1 (p1dl) and held through B2's end, so a1 keeps
  C_A on vbe1 from a bs = 1 transfer until B1 starts; and the path by which a change of cal turns
  a1 or a2 on is taken again at p1dl (a second cal flip-flop), 37 ns after the other turns off,
  where a four-gate delay had left the stale-bit pulse. Then 0 glitches at ss_cold (2 kΩ, 50 ns)
  and ff_hot (2 kΩ, 10 ns) (commit ebc67a2, signoff sim clk_sweep --corner C --at rclk=2k
  --at tedge=...). integ_settle with this sheet: 114.3 / 174.7 / 90.2 ns at tt / ss_cold / ff_hot
  (signoff sim integ_settle --corner C), against 114.8 / 174.9 / 91.0 ns with the first cut's.
- **clk_sweep's own numerics at the slowest edge.** Its deck at tt, 5 kΩ and 100 ns edges, rerun
  by hand at reltol 1e-5, chgtol 1e-17 and a 1 ns maximum step (build/tolcheck, 542 s): every
  figure within 16 ps of the bench's (reltol 1e-4, chgtol 1e-16, 5 ns maximum step), but the
  bench's first rising switch of the Schmitt input came 5.3 ns early (at clk_in = 1.43 V where
  every other edge, and that edge in the tight run, switched at 1.52 V); an earlier sweep had
  once put one phi2 5 ns short at that point. It moved no figure, but a verdict must not rest on
  it (which step went wrong inside the solver was not traced further). Fix: the bench's maximum
  step is 1 ns: every edge then within 0.12 ns of the tight run, for 213 s against about 170 s.
  The whole sweep again at 1 ns (signoff sim clk_sweep --corner C -j 2, commit e3d6443) moved
  the figures of the slowest edges: the shortest phase with 100 ns edges, 463.6 to 464.5 ns over
  the three source impedances at ss_cold and 473.3 to 473.6 ns at ff_hot with a 5 ns step, is
  471.3 ns and 480.2 ns at all three with 1 ns; the early phase's lead at ff_hot, 3.525 to 3.637 ns
  with 5 ns, is 3.577 to 3.615 ns. tt moved by under 0.03 ns.

## The integrator's loop read from the closed loop

- **integ_loop overstated the phase margin, and integ_pm missed on the drawn core.** The first
  cut's integ_loop read the loop gain as T = H/(1 - H), H = v(vg)/v(vcm) with the OTA's + input
  driven, which holds only for an amplifier with out = A (v+ - v-). The vcm_s buffer's bench
  found that reading off by up to 7 deg there (vcm_s buffer stability, above), so the
  integrator's loop was read again by Middlebrook's double injection at the OTA's input gates on
  a split copy of integ_core (scratch decks in build/loopcheck, then benches/integ_loop.py):
  on the schematic core at tt the worst phase (reset) has 74.4 deg where H/(1 - H) read 82.7
  (phi2 97.7 against 99.6, hold 86.9 against 92.4); on the drawn core with C_c = 0.60 pF,
  61.0 / 71.3 / 50.4 deg at tt / ss_cold / ff_hot where the row had printed 69.5 / 77.9 / 59.8
  (`signoff sim signoff/letherm.toml integ_loop --corner C` on the new bench, tree of commit
  b12c531): the row missed at ff_hot by 4.6 deg. Cause of the difference: the OTA answers its two
  inputs differently near the crossover (the + input moves the tail, the pair's mirror carries
  half of either input's signal through its pole at n1d), so H/(1 - H) is the gain of another
  loop. Fix of the reading: integ_loop is a command bench that splits the gates (the lt_ota
  instance's inn on a schematic, every MOS gate on vg in an extracted netlist: the pair's 12
  fingers) and checks its own injection on a known loop in the same session (error under
  1e-9 deg); H/(1 - H) is printed beside as pm_h_deg.
  Attempts at the margin, each on the extracted netlist of ff_hot with one size edited in the
  split copy (build/ota_explore, worst phase reset; phi2 crossover in brackets, 25.5 MHz as
  drawn): the mirror M3/M4 at L = 1 instead of 2, 52.6 deg (26.1 MHz); R_z at L = 18 / 28 / 34
  instead of 23, 48.6 / 45.9 / 33.2 deg; the second stage's current and M6 1.5 times, 51.4 deg;
  the reset switch 2 or 3 times wider, 50.2 / 50.4 deg; C_c at 0.69 / 0.73 / 0.76 / 0.80 pF
  (18.5 / 19 / 19.5 / 20 um), 57.6 / 60.2 / 62.8 / 65.3 deg (22.3 / 21.1 / 20.1 / 19.2 MHz).
  Fix: C_c = 0.76 pF (19.5 um, lt_ota and layout/integ_core.tcl; it fits the drawn box, area
  unchanged): integ_pm 63.2 deg at ff_hot, worst of the three corners (signoff run
  signoff/integ_core.toml, SIGNOFF PASS, commit 688fafa). The price is speed:
  integ_settle at ss_cold 222.3 ns (the calibration's +VBE step, vbe1's recovery), 110.5 ns at
  the best corner, row 250 ns (signoff sim integ_loop integ_settle --corner tt,ss_cold,ff_hot,
  same tree).

## Flip-flops of the kit's cells at the operating point

- **conv64 could not read its offsets at the crossing ff_rc_high.** `make crossings` (ff devices,
  R and C high, 1.8 V, 25 C; tree of commit 9054f03): "at the operating point vint = 0.0284 V and
  vg = 0.5541 V differ: C_I is not under reset there". The 64-cycle run itself went through; the
  bench's check of its operating point stopped it. Cause, from the operating point printed at
  that corner: rst_l low, so rs open and the OTA railed with vg floating. lt_phases' flip-flops
  (sky130_fd_sc_hd__dfxtp_1) hold their state through the operating point only by the .nodeset
  hints of its start block; the point needed more than ngspice's 100 Newton iterations, and the
  gmin stepping that followed dropped the hints. At tt the same happened with cal_l, which came
  out high where the hints put it low (rst_l high by chance). Top-level .nodeset lines changed
  nothing; the transient's own starting point (with lt_phases' .ic lines) was right at every
  corner. Fix: itl1 = 5000 in the project's [spice] options: Newton then converges from the
  hints (rst_l high, cal_l low at ff_rc_high; gminsteps = 0 instead went to source stepping and
  left cal_l high).
- **The same at ss_cold over mismatch, with itl1 = 5000 (the CI run of commit 3d68b8d failed on
  it).** cal64 at ss_cold, sample 1: "at the operating point vint = 0.0052 V and vg = 0.8100 V
  differ". Newton failed from the hints at ss_cold whatever itl1 (the nominal ss_cold op, and
  three of four samples, went to gmin stepping too, and landed on rs closed by chance). Cause,
  found by cutting the front end into pairs of blocks on copies of that sample's deck
  (build/opfix): each block converges alone with the bias, and integ_core with lt_phases does
  not; a .nodeset of every node at the solution converges in Newton, and so does one of vint and
  vg alone or of the comparator's nodes alone, but neither hint held over mismatch or with the
  logic in the deck. ngspice keeps a .nodeset only until gmin stepping starts, and keeps a .ic
  only in a transient's operating point. Fix, in the bench: run64 holds each .ic node of the
  cells (lt_phases' flip-flops, lt_comp's latch) at its value through switches that are closed
  for the op and the ac and open (1e12 Ohm) in the transients (lt_bench.ic_holds); each held
  state is one that its latch keeps by itself. The failing draw then read vint = vg = 0.618037 V
  and A0 = 8764 (78.9 dB) through the same gmin stepping; the nominal ss_cold deck read
  vint = vg = 0.606477 V with and without the holds.

## The logic's flow: letherm_ctrl on sky130hd (OpenROAD-flow-scripts)

- **Magic's full deck found 60 licon.8a errors in the final GDS** ("poly overlap of poly contact < 0.08um in one direction"), while the detailed router's DRC and the flow's KLayout deck (back-end and off-grid rules only) found none. Cause: the flow streams the cells' layout from the platform's own copy of the sky130_fd_sc_hd GDS, in which sky130_fd_sc_hd__clkdlybuf4s15_1 (30 of them here, as hold buffers) has two such errors each; the same cell in the kit's GDS ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds) has none under the same deck. Fix: GDS_FILES is the kit's GDS (flow/config.mk), and Magic's full deck on the final GDS is part of `make flow` and of the figure drc_violations. Runs: Magic by hand on the first flow's GDS (60, all in that cell; each cell of the kit's GDS alone: 0); a copy of the project with the platform's GDS put back, `python3 benches/logic_flow.py` in build/plant_gds: drc_magic_violations = 60, drc_route_violations = 0, drc_klayout_violations = 0; with the fix, 0 (signoff sim logic_flow, build/flow_sim, commit 91b50d7).

## The model's extraction (benches/model_extract.py)

- **ΔVBE from a `dc temp` sweep.** The first extraction swept temperature with ngspice's `dc temp -40 85 5`. At ss_cold, sample 2, the sweeps at 1.62 and 1.98 V read ΔVBE = 53.76 mV at -40 C, which is its 25 C value. At 1.80 V, ΔVBE went 41.11, 42.90, 42.86 mV at -40, -35, -30 C, which is not monotonic. A separate operating point at -40 C read 41.5 mV. The model_temp run gave 44 C of error (build/model_s4t). Cause: the `dc temp` sweep does not bring every device to the swept temperature. Fix: `option temp=T` and an `op` at each temperature. These agree with decks run at that `.temp` to the last printed digit (build/mx3, 1.98 V at -40 and 85 C). The differences are formed inside ngspice, so the 6-digit echo keeps 0.1 µV of ΔVBE.
- **A0 between temperatures.** A0 was read at -40, 25 and 85 C and put on a parabola through those three points. At ss_cold, sample 2, the points were 114, 80.7 and 78.1 dB (in the reset configuration), and the parabola went below zero near 60 C. The model then refused the part (build/model_s2t). Fix: interpolate log A0 (and log GBW) piecewise linearly between the three points.
- **Q_inj read during t2's opening.** With the injection run cut to three cycles, the last x was taken at the run's end, 5 ns after t2 opened, while the OTA was still answering that edge. The two held transfers then disagreed by 1.7 to 2.2 mV on C_V (build/model_t1). Fix: the run stops where the next t2 would close, and every x is read 1 ns before a t2 closes.
- **Extraction time.** The first deck took 160 s of CPU a run. Two things cost most:
  - itl1 = 5000 from signoff's header: an operating point from ngspice's zero start fails Newton and is found by gmin stepping, so each temperature paid for 5000 iterations first.
  - the comparator's search: every decision came 500 ns into a transient of the whole deck.

  Fix: `itl1=100 noopiter`, which gives the same values; the comparator powered only for its search, deciding 20 ns into each transient; and the injection run on three half-length cycles. model_temp now takes 19 s of CPU at ss_cold (build/model_t1, three supplies).

- **Q_inj at -40 C (the terms over temperature, BR3, first cut).** A model_cal run on main at 540ab77 (build/mcal_stress_tt, tt, ota_add_mv=7.3, 20 draws) read Q_inj/C_V = -223.4 and -225.1 mV at -40 C on samples 1 and 5. The other draws read -0.26 to +0.41 mV. Those two draws gave uncal_offset 230 and 247 codes and cal_offset 9.9 and 13.7 codes.
  - Cause: the injection run used reltol 1e-4 and a 20 ns largest step. There, lt_phases' flip-flop cal_d changed state at the falling edge of the delayed phi1 (p1dl), where it should hold, 55 ns into the second held phi2. a1 then opened with a2 still open, so C_A's bottom plate floated for the rest of the phase, and a1's channel charge lifted x by 23 mV.
  - With a 1 ns step, with reltol 1e-5 or with gear, there was no flip (build/dbg/s1).
  - Nothing checked the phases, so the reading went into the model.
  - Fix: injection_steps now checks every phase that a held cycle spans. In each, one switch of each pair (t1/t2, v1/v0, a1/a2) is on, rs is off, and no enable changes. A value of |Q_inj/C_V| over 5 mV is an error. The injection transient now runs at reltol 2e-5 (next item).
  - The same 20 draws now read -1.42 to +1.37 mV at -40 C, with every phase legal (build/final_mcal_stress_tt at 03a66f5). cal_offset lies within 0.27 to 0.99 codes on 19 draws. Sample 16 reads 1.47 codes: its own OTA offset of +3.0 mV plus the added 7.3 mV gives 110 codes uncalibrated, past the range of the three passes. Over these draws Q_inj/C_V follows -0.34 v_os + 0.39 (vcm_s - vcm), with 0.125 mV rms left: the top node's own parasitic capacitance samples vcm_s with the top plates, and the transfer equation puts all of C_p on vg, so the solved Q_inj carries that term.
- **Q_inj's numerical error at reltol 1e-4.** Without a flip, one held cycle at reltol 1e-4 still read Q_inj/C_V 53 uV low to 216 uV high. The reference was the same transient at reltol 1e-6 with a 1 ns largest step, on two draws at -40, 25 and 85 C (build/dbg/exp). Reltol 1e-7 and a 0.2 ns step confirm that reference within 1.4 uV.
  - Cause: x jumps by 10 to 30 uV at each phi2 -> phi1 edge, where vg floats as t2 opens while the loop's comparator kicks vint.
  - These did not help: chgtol 3e-15 or 5e-15 (errors up to 250 uV), the ground node moved to vcm's level, gear.
  - Reltol 2e-5 reads within 10 uV, at some 500 time points a clock edge (1e-4 takes 240; 1e-5 takes 640 and reads within 9 uV).
  - Fix: the injection transient at reltol 2e-5 (afe_terms.INJ_RELTOL), in model_extract and run64 alike.
  - The 64-cycle runs stay at signoff's 1e-4, so they may carry the same jump at every edge. That belongs to the 64-cycle settings (design review BR7). conv64 and cal64 at tt still agree with the model within 0.08 and 0.07 mV.
- **The slew step in the injection run.** The first cut put the slew step (20 to 61 ns) in the same transient as the comparator's search and the held cycles.
  - The search read 1.064 mV with the step and 0.927 mV alone (build/dbg/s1, -40 C).
  - The step also left vcm recovering behind its 2.9 us filter: +56 uV at 0.5 us, and x drifting by 1.7 uV in 100 ns in phi2, where x follows vcm 1.5 times. Q_inj/C_V at tt nominal read 0.049 mV, where run64's injection run (no step) read -0.002 mV (build/new2_model_cal_tt, build/cal64_tt).
  - Fix: the search on lt_comp alone in a deck of its own, and the slew step in a transient of its own. model_cal at tt then reads -0.011 mV, against -0.002 mV from conv64's and cal64's injection run in the same run (build/final_tt2 at 600b707). injection_steps also refuses an x that moves more than 3 uV in the 100 ns before a reading.
- **Extraction time with the terms over temperature.** At tt nominal the first cut took 72.7 s of CPU for model_cal and 82.0 s for model_temp (build/before_model_cal_tt, build/before_model_temp_tt, 540ab77); CI runs took 2.5 to 3 minutes.
  - Cause: three transients of the whole front end, each holding the comparator's eleven decisions (some 110 time points each, 8 s a temperature) and two held transfers read in phi1 (four clock edges).
  - Fix:
    - x read in phi2, so a held cycle needs three edges, not four;
    - the search on lt_comp alone (1.8 s for three temperatures);
    - the operating points at seven temperatures on a cubic spline, not 26 (0.9 uV worst on VBE over eleven sweeps);
    - reltol 2e-5, not 1e-5.

    model_cal now takes 51.4 s of CPU at tt and model_temp 46.9 s (build/new3_model_cal_tt at 7e22726, build/final_model_temp_tt at 600b707), and 48 to 50 s at ss_cold and ff_hot. About 40 s of that is the three injection transients (some 1650 time points each), 6 s is model_cal's Python sweep, and the rest is the operating points, the ac and the slew transients.

- **run64's injection run cut to its held cycles.** Stopping the injection run after its four held cycles (4.98 us, not 11 us) made conv64 and cal64 at tt fail: "no complete conv run between two resets" (build/final_tt at 7e22726). Cause: the logic's d_cosim keeps its state from one transient to the next. The 64-cycle run's sequence therefore depends on where the injection run stops, and it began without its wait's resets. Fix: the injection run keeps its old length; conv64 and cal64 meet again (build/final_tt2 at 600b707).

## Calibration arithmetic, CODE and VALID (letherm_ctrl, letherm_cal, letherm_code)

- **The half step's hb term added where it should subtract.** The first letherm_cal formed
  K = 4 D_c + 1 - 2 hb - 2N with the term written as `signed'({hb, 1'b0})`, a 2-bit signed value
  that reads -2 for hb = 1, so K came out 4 high whenever hb = 1 (the sign fault of design review
  O2, made by a width). The first `make logic_tb` reported 11,980 failures, every one with hb = 1
  (C16 against model/calibration.py's correction16). Fix: `signed'({1'b0, hb, 1'b0})`, which is
  +2 hb; logic_tb 0 failures over the 14,076 vectors. The planted fault half_step_sign keeps the
  sign covered.
- **CODE and VALID through d_cosim read as other bits.** With a 38-bit output vector
  (`{valid, code[9:0], cal, rst_int, d_valid, dc_valid, hb, d[10:0], dc[10:0]}`) the ngspice run of
  tests/test_cosim_bits.py saw VALID high with CODE = 160 from cycle 1 of the first conversion
  on, 17 cycles before D1's CODE was due; the same RTL and stimulus in Icarus and in Verilator
  (--binary) gave VALID low until D1's CODE (345 at TRIM = 300). Cause: ngspice's Verilator shim
  (scripts/src/verilator_shim.cpp, compiled in by vlnggen) tests each output bit with
  `(1 << i)` in a 32-bit int, so bit 32 + j of the vector reads bit j: VALID read dc[5] and
  CODE[9:5] read dc[4:0] (dc = 37 = 0b100101 gives VALID = 1 and CODE = 160). Fix: the wrapper
  carries 30 bits, the counts d and dc with 7 bits (every count of a run of N <= 64, the benches'
  N), and stops with an elaboration error for N > 64; letherm_logic's ports are d0..d6, dc0..dc6.
  The ngspice runs of test_cosim_bits then read D, D_c, hb, CODE and VALID as the model says.
- **Icarus stopped on the elaboration checks' messages.** `$error("... N = %0d ...", N)` in a
  generate block is a "sorry: Elaboration tasks currently only support a single string argument"
  in Icarus 13, which ends the build without the check's own words. Fix: one string each.

## The logic's flow on the new arithmetic

- **Unannotated drivers.** With letherm_cal in the flow, logic_flow stopped with "50 connected drivers have no parasitics from 6_final.spef" (build/flow_new). Cause: the accumulator's half and full adders have some SUM or COUT outputs that nothing reads. Synthesis keeps such a cell for its other output, so its unused output sits on a net with no load. OpenRCX writes no parasitics for a net without a load. flow/report.tcl counted any driver on a net as connected. Fix: a driver counts only where its net has a load pin or a port. In the same routed design, _2905_/COUT (one load) is counted and _2905_/SUM (none) is not, and the slow corner then reads 0 connected unannotated drivers.

## CI time with the model, the flow and the logic's checks

- **Past the hour.** `.ci/run` on a clean clone at commit d2f2809 took 3642 s (spec group 2991 s, faults 578 s). The hour is a hard limit, so this failed. Cause: the spec group was bound by its 8 cores, with 22,900 core-seconds of runs. Two thirds of that is the 64-cycle transistor runs: cal_offset's 12 draws, conv64 at 3 corners, FC3's 4 conv64 draws, and idd. conv64 also runs 17 cycles longer now, because it waits for D1's CODE. Fix: commit 26e18f6.
  - FC3's four conv64 draws moved to signoff/sweeps.toml (`make conv_samples`), with their figures recorded in docs/review.md. Guidance puts mismatch rows on short benches in CI.
  - temp_error's draws at ss_cold and ff_hot came into CI: 40 model runs of about 18 s.
  - The project's rows are listed longest runs first.

  The next `.ci/run` (commit 26e18f6) took 3414 s: spec 2732 s, faults 614 s. The faults group is bound by vcms_weak_buffer, whose vcms_kick reruns go two corners at a time, with ff_hot's slowest under the weak buffer.

## The reading's quantisation (stretch row temp_error_tight; design review BR5)

- **1.56 C against the 1.5 C stretch bar.** The `.ci/run` at commit 26e18f6 read 1.56 C worst
  (tt, 1 of 20 draws over 1.5 C; ss_cold and ff_hot 1.51 C). Cause: the count of a first-order
  incremental conversion truncates (-0.55 to +0.45 count), CODE's rounding adds +-0.5, and the
  trim's own reading adds both again: model_temp's quantisation term reached 1.19 C. The levers,
  in the order the review sets, each a run of model_temp at tt over 20 draws (`signoff sim
  signoff/letherm.toml model_temp --corner tt --samples 20`) on the arithmetic of the third pass,
  with today's extraction (before the model's one-Q_inj change):
  - Attempt 1, the half step bs_N+1 on every conversion, TRIM still a whole code from the whole
    25 C CODE (build/scr_lever1_tt20): worst 1.53 C, 1 of 20 draws over 1.5 C. The count's error
    halves, but the whole TRIM and the 25 C reading's rounding stay.
  - Attempt 2, with D_corr's fraction bits kept to CODE's one rounding, TRIM16 in sixteenths and
    computed from the 25 C reading's D_corr16 (the test read-out dcorr; build/scr_temp_tt20,
    build/scr_temp_ss_cold20, build/scr_temp_ff_hot20): worst 1.29 C at tt, 1.15 C at ss_cold,
    1.29 C at ff_hot, no draw over 1.5 C; quantisation term 0.36 to 0.70 C at tt. Those runs
    were on a stand-in of the logic's arithmetic in a scratch tree, before the one model (BR2, BR3).
  - Attempt 2 again, on the merged tree (the logic's letherm_cal and letherm_code, model.calibration
    bit for bit with them, the one model with Q_inj, the comparator's offset and the slew rate over
    temperature, the 2.5 times larger vcm_s buffer): tt 0.913 C worst over 20 draws (commit
    d4c2980, build/br5_temp_tt20), ff_hot 1.095 C, ss_cold 1.750 C at sample 12 (commit ebfb716,
    build/br5_temp_corners20; six of its ss_cold draws were refused by the injection run's phase
    check, fixed in afe_terms, and five of them rerun at commit de948d5 read at most 1.095 C,
    build/br5_ss5). The stretch bar is missed at ss_cold by that one draw. Its terms: the ideal
    converter 1.22 C (its own VBE and dVBE after the one-point trim: a slope that one trim point
    cannot take out), calibration 0.26 C, quantisation 0.39 C, supply 0.06 C. Quantisation is no
    longer the largest term, so the third lever (the reading's residue, which takes quantisation
    towards 0.1 C) cannot by itself bring that draw under 1.5 C: the ideal and calibration terms
    alone reach 1.48 C there. Not tried; the row stays pending with its figure (the .ci/run's, in
    docs/review.md BR5).

## The vcm_s buffer's scaling and the supply (supply_shift; design review BR4)

- **supply_shift missed at ss_cold after the buffer was scaled.** The .ci/run on a clean clone at
  commit cc8336c read 0.382 C at ss_cold, -40 C, sample 3 (row 0.3 C; 1 of 36 runs), and 0.258 /
  0.226 C at worst at tt / ff_hot, where the 24-unit buffer gave 0.125 / 0.211 / 0.127 C (.ci/run
  at 26e18f6). The run's terms: e = (vcm_s - vcm) - V_os,OTA moves -64 uV from 1.80 to 1.62 V
  (x 12 on the code: 0.77 mV of VBE, 0.38 C), VBE -0.06 mV, dVBE +2 uV; the buffer's own offset
  there is -0.70 mV. A first look (the supply deck with lt_bias' inner nodes echoed, a scratch
  copy not kept, the four ss_cold draws at -40 C, build/supply_dbg): the move of e splits into
  -24 uV of the buffer's offset and +40 uV of the OTA's in sample 3, and the buffer's tail
  mirror (units of W = 2, L = 2 from vbp) has only 0.18 to 0.21 V across it at 1.62 V (0.32 to
  0.35 V at 1.80 V), so its current, and both offsets' systematic parts, follow the supply there.
  The cause is not settled (the OTA's share, and why the 24-unit buffer moved less at the same
  current density, are not read yet). No fix in this change: the row is on the pending list with
  its figure. The ends of the duty range (BR4) still need the
  buffer's speed, so the fix must keep vcms_residue_duty.

## CI's time with the three passes, the one model and the clock's range

- **3625 s, over the hour.** The .ci/run at commit cc8336c took 3625 s (spec group 2997 s, faults
  553 s): a model run now takes some 50 s of CPU (three injection transients at reltol 2e-5,
  design failures "The model's extraction"), the duty's ends added clk_sweep, clk_bits and
  vcms_kick runs, and model_cal_stress added twelve model runs (and its fault twelve more). Fix:
  the clock rows at 5 kOhm with 100 ns edges alone (the 10 ns edges there read every figure within
  0.005 ns of the 100 ns ones in that run; the other corners of the source's range by `make
  clk_grid`), three clk_sweep runs of about 4 minutes less; vcms_kick's three kicks as points that
  run in parallel (commit de948d5, already in that run, where the whole faults group took 553 s
  against 614 s at 26e18f6 with one more fault). Not measured after the clock rows' change: the
  next .ci/run gives the figure.

## The 64-cycle runs' solver settings over the clock range (design review BR7)

- **A regenerated StrongARM swapped its outputs inside one time step.** conv64 at ff_hot with the
  clock through 3.3 kΩ with 80 ns edges at 50 % and 1 MHz (`signoff sim signoff/letherm.toml conv64
  --corner ff_hot --at rclk=3.3k --at tedge=80n`, run64 as at commit d3a4e19 with the settings
  before BR7: the clock as a pulse, reltol 1e-4, a 20 ns largest step; build/br7_conv64_today_ff)
  stopped with "the logic counted 29 where the sampled bits hold 25 zeros": bs moved 10 to 12 ns
  before phi1 fell in 4 of the 64 cycles. The 64-cycle transient of that deck alone, with
  lt_comp's outputs saved (build/br7_settings/today.sp, 795 s): 7 cycles in which oa and ob swap
  their regenerated levels within phi1, each followed by the late move of bs, and the logic's
  count 28 against 29 zeros. Cause: the pulse source has breakpoints at an edge's two ends only,
  so inside an 80 ns edge ngspice took steps of up to 10 ns (7.8 ns while clk_in passed 0.3 to
  0.7 V, where the Schmitt input switches and phi1's fall starts); the latch's nodes hold a few fC,
  under the charge tolerance (chgtol 1e-14 C), so the truncation-error control does not see them,
  and Newton, started far from the new solution by the Schmitt's switching, converged in the
  latch's other basin and the step was accepted (the same mechanism as FC4's flip-flops, kit notes
  "Bistable circuits in long transients").
  Runs of the same 64-cycle transient (build/br7_settings, one thread each):

  | Settings | Late bs moves / swaps | Logic count / zeros | Residue | CPU |
  |---|---|---|---|---|
  | before: pulse, 20 ns largest step | 7 / 7 | 28 / 29 | −8.712 mV | 795 s |
  | reference: 1 ns largest step, reltol 1e-5 | 0 / 0 | 29 / 29 | 30.346 mV | 1765 s |
  | chgtol 1e-16 (pulse, 20 ns) | 0 / 0 | 29 / 29 | 30.338 mV | 1991 s |
  | chosen: PWL, a breakpoint every 2 ns across each edge, 20 ns largest step | 0 / 0 | 29 / 29 | 30.419 mV | 858 s |

  The last three give the same 64 bits. Fix: benches/clock.py's CHOSEN, the clock as a PWL with a
  breakpoint every 2 ns across each edge (no step over 1.06 ns while the pin moves, the reference's
  largest step) and a 20 ns largest step elsewhere, for 8 % more CPU at 80 ns edges; run64 (conv64,
  cal64) takes it. The short bench clk_bits (lt_phases, lt_comp and the logic from the pin, each
  point against the reference) shows the failure with the old settings at ff_hot, 1 MHz, 50 %,
  3.3 kΩ: 3 latch flips with 100 ns edges and 1 with 80 ns edges, and a miscounted calibration
  run (build/clkbits_today_ff_b); with the chosen settings 0 at both (build/clkbits_pwl2n_ff_a).
  With them, BR7's case through signoff (`signoff sim signoff/letherm.toml conv64 --corner ff_hot
  --at rclk=3.3k --at tedge=80n`, commit a986c3d, build/br7_conv64_chosen_ff): count 29 = the
  model's 29, count_err 0, estimate error 0.035 mV, CODE 37 = the model's. Cost at the nominal
  clock (tt, 1 kOhm, 20 ns, the whole session): 846 s with the chosen settings
  (build/cost_conv64_tt_chosen) against 864 s with the old ones (its deck with the pulse source,
  build/cost_conv64_tt_today), 4 % more time points; the 2 ns breakpoints cost something only on
  slow edges (8 % at 80 ns).
- **clk_bits' two runs started from opposite bits.** Its first cut (16 cycles) read 6 bits that
  differ at every point and no flip. The operating point (phi1, the StrongARM evaluating) leaves
  the latch at its balanced point, which the first time steps resolved either way against 7 mV of
  overdrive, and the bench's loop carries the first bit into every later one. Fix: an .ic on the
  StrongARM's outputs as the overdrive sets them; the logic's reset released in the first phi1 and
  11 cycles (a calibration run and a conversion) in place of 16, about 170 s of CPU a point.

## The clock's duty cycle and the vcm_s buffer (design review BR4)

- **45 % duty at 1.05 MHz left the buffer unsettled.** vcms_kick at ss_cold with the duty and the
  frequency at the ends that shorten phi1 (`signoff sim signoff/letherm.toml vcms_kick --corner
  ss_cold --at duty=0.45 --at freq=1.05meg`, commit d3a4e19's tree, build/kick_ss_d45_f105):
  residue 20.3 uV (row 10 uV), t1 on for 417.9 ns where the buffer needs 451.4 ns to come within
  10 uV; the transfer error that the phase leaves (vcms_kick's transfer_err_uv, referred to C_V)
  155 uV, against 24.3 uV at 50 % and 1 MHz (build/kick_ss_d50). That error follows the bit, so
  the calibration does not remove it. Cause: the top plates carry vbe1's recovery from C_V's kick
  through the follower's output resistance (5.7 kOhm at ss_cold), and the kick comes 40 ns into
  phi1, whose length is the clock's high time. Fix (the circuit, not the datasheet's range): the
  buffer scaled 2.5 times at the same current densities, so that its Gm is 2.5 times larger and its
  loop's poles move together: tail 24 to 60 units, pair W = 128 to 320 (10 fingers of 32), load
  replicas W = 10 to 25 (2.5 I_u each, MR's density, so da = vcm still), degeneration 2 to 5 segments
  in parallel a side (30 I_u x R/5 = 6 R I_u, the replica's drop), tail capacitor 1 to 2.5 pF
  (commit a986c3d). After: residue 4.90 uV at ss_cold, 45 %, 1.05 MHz (build/kick_ss_d45_f105_buf),
  0.93 uV at 50 % (build/kick_ss_d50_buf), 0.54 uV at 55 %, 1.05 MHz (build/kick_ss_d55_f105_buf);
  settling within 10 uV 385 ns; transfer error 81.6 uV at 45 %, 17.0 uV at 50 %; vcms_pm at ff_hot
  60.3 deg (60.5 before; build/loop_ff_buf), closed-loop output resistance 1.91 kOhm there; idd at
  tt 167.2 uA (120.8 before, row 220 uA; build/idd_tt_buf). What the buffer cannot shorten is
  lt_bjt's own recovery under the kick: vbe1 is still 38 uV from its final value when t1 opens at
  45 % and 1.05 MHz (20 uV at 50 %), and it is most of the 81.6 uV transfer error (0.07 code at
  N = 1024; the plan gives bit-dependent injection and the vcm_s residue 0.2 code together). No row
  judges it; the datasheet states it with the duty range. The planted fault vcms_weak_buffer now
  cuts the tail from 60 units to 8.
- **55 % at 1.05 MHz left phi2 under 400 ns.** clk_sweep at the duty's ends, 1.05 MHz, 5 kOhm and
  100 ns edges (`signoff sim signoff/letherm.toml clk_sweep --at rclk=5k --at tedge=100n --at
  duty=0.45,0.55 --at freq=1.05meg`, commit a986c3d, build/sweep_duty_rows): the shortest phase
  399.85 ns at ss_cold with 55 % (405.4 ns at tt, 408.8 ns at ff_hot), under clk_phase's 400 ns,
  which integ_settle's 250 ns row assumes. phi1 is about the source's high time (429.4 ns at
  45 %), while phi2 loses some 29 ns of the low time to the two non-overlaps (9.6 ns each at
  ss_cold) and the Schmitt input's thresholds on a slow edge. Fix: the frequency tolerance is
  +-4 % (0.96 to 1.04 MHz), not +-5 %: the low time at 55 % and 1.04 MHz is 432.7 ns. The duty
  range stays 45 to 55 %. (Gaining the phase in lt_phases would mean shorter non-overlaps, whose
  row needs 5 ns and which read 8.7 ns at ff_hot.)
- **A start-up flip of the comparator counted as glitches at tt.** The same runs gave 3 glitches at
  tt at 45 % and 55 %, and so did the locked grid's point 5 kOhm, 100 ns at 50 % and 1 MHz
  (build/sweep_tt_d50_buf): v1 on for 16 ns, over v0, at the first CLK fall. The operating point
  (phi1, the StrongARM evaluating, no decision taken) leaves lt_comp's outputs at their balanced
  point; its first reset, at that fall, then set the SR latch (bs 0 to 1) while phase 2's window
  opened. A latch never changes at phi1's fall in use; this is the simulator's start, which the
  new buffer's operating point tipped the other way at tt (kit notes: give latches a start).
  Fix: clk_sweep.sp holds ob low in the operating point (.ic), as the SR latch's own .ic holds
  lq: 0 glitches there and every other figure the same to 0.1 ps (build/sweep_tt_d50_ic).
- **The duty rows at +-4 %** (commit 2f99949, `signoff sim` of clk_sweep, clk_bits and vcms_kick at
  their rows' points, every corner): clk_sweep at 45 and 55 %, 1.04 MHz, 5 kOhm, 100 ns: no bad
  run, no glitch, shortest phase 431.2 / 433.5 / 428.9 ns at 45 % and 409.5 / 404.0 / 412.9 ns at
  55 % (tt / ss_cold / ff_hot; at 55 % it is phi2) (build/rows_sweep_duty);
  vcms_kick at 45 %, 1.04 MHz: residue 0.12 / 4.38 / 0.10 uV, t1 on for 422 ns, transfer error
  18.6 / 72.2 / 18.2 uV (build/rows_kick_duty); clk_bits: 0 at every point (build/rows_clk_bits).
  The weak-buffer fault in a copy (tail 8 units) reads 61.2 uV at ss_cold, 50 % (vcms_residue
  fails, as it must).
  The bigger tail loads vbp: the bias's start-up (startup, ss_cold, build/startup_ss_buf) reads
  t90 = 15.47 us against 14.20 us before (row 20 us).
