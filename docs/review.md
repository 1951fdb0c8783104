# Review table

One row for each finding of the design review of the plan (Letherm design
review, "findings" table), the test or run that covers it, and its status.
A status names the run that showed it; "open" means no run covers it yet.
Runs are `signoff sim signoff/letherm.toml BENCH --corner C` (folder
`build/signoff/letherm.sim.BENCH/`) or `signoff run signoff/letherm.toml`
(`build/signoff/letherm/report.json`).

| Id | Finding, in short | Test or run that covers it | Status |
|---|---|---|---|
| O1 | Offset correction scaled by each code's own D | model_cal: calibration at -40, 25, 85 C, readings from -40 to 85 C | open: model_cal not built (calibration arithmetic comes in a later issue); pending |
| O2 | Sign of the calibration's half step | logic_tb case with a known residue sign, against the model | open: the half-step bit hb is output by letherm_ctrl, the arithmetic D_c' = D_c + 1/4 - 1/2 bs_N+1 is a later issue; pending |
| O3 | Residue sign and comparator polarity | conv64 and cal64 agreement; a 64-cycle run whose D lies inside 1..N-1 | covered on the schematic for conv64: count_err 0 and estimate_err 0.38 / 0.03 / 0.19 mV at tt / ss_cold / ff_hot, D inside 1..63 at every corner (41 at ss_cold), so the loop closes negatively (signoff run at commit 87071cc); the comparator's reference is now vcm_s (see design failures), its polarity is O3's. cal64 agreement met at every corner and sample after O5's offsets were taken into the model |
| O4 | Second-order scaling error at the worst of 20 samples | model_cal at its 20 samples; logic_tb against the model's arithmetic | open: not built; pending |
| O5 | cal64 prediction without the finite-gain leak | cal64 at every corner and sample, the model's own 64-cycle run with A0, V_os, Q_inj | covered in part, met on the schematic: the model's calibration run takes the OTA's offset and the vcm_s buffer's from the session's operating point (same mismatch draw); cal_offset worst 0.251 / 0.282 / 0.256 mV at tt / ss_cold / ff_hot over 4 samples each (signoff run at commit 87071cc; the cfca110 run with the ideal prediction missed by 8 to 57 mV). A0 and Q_inj are not extracted yet: they are inside the remaining 0.28 mV |
| L1 | The reset cycle made an uncounted transfer | conv64 checks transfers counted = phi2 pulses = N and the logic's count = the bits; conv_estimate row; logic_tb; planted fault uncounted_reset_cycle must fail logic_tb | covered on the schematic: conv64 and cal64 found exactly 64 phi2 pulses between two resets and the logic's count equal to the sampled bits at every corner and sample; conv_estimate met at every corner; logic_tb 0 failures over the full sequence (N = 1024, WAIT = 64) and the short one (signoff run at commit 87071cc); the planted fault uncounted_reset_cycle makes logic_tb report 100 failures (signoff run --only faults, after that commit) |
| L2 | vcm carried bottom-plate charge, unsettled at calibration | startup prints vcm's settling; buffered vcm_s for the top plates; conv64/cal64 agreement | covered in part: startup on the whole front end prints vcm settled within 1 mV after 35 / 42 / 29 us at tt / ss_cold / ff_hot, inside the 64-cycle wait; the top plates use the buffered vcm_s; conv64 agrees with the model (ideal vcm) at every corner (signoff run at commit 87071cc). The quiet vcm was found disturbed by the comparator's input instead, which now takes vcm_s |
| B1 | ΔVBE budget without the card's reverse Early and high injection | dvbe row at -40, 25, 85 C at every corner, with R_c in Q1's emitter; planted fault no_rc (R_c cut to ~70 Ω) must fail the dvbe row | met on the schematic: dvbe worst 0.532 % (ss_cold, -40 C) over -40 / 25 / 85 C at every corner, with R_c ~0.89 kOhm in Q1's emitter (signoff run at commit 87071cc; plot docs/dvbe.png); the plan's ±0.5 % residual is passed by 0.03 % since the mirror was cascoded (design failures, supply rejection). The planted fault no_rc (R_c cut to L = 0.5 um) makes dvbe read 1.11 to 2.29 % (signoff run --only faults, after that commit). Not checked over mismatch (the row has no samples) |
| B2 | Settling could not close at ss_cold | integ_settle and integ_loop at every corner (schematic now; extracted once drawn) | met on the schematic, not yet extracted: integ_settle 114.8 / 174.9 / 91.0 ns at tt / ss_cold / ff_hot (row 250 ns; the plan's 150 ns budget is exceeded at ss_cold), integ_loop gain 75.4 dB and phase margin 62.4 deg at worst, both at ff_hot, the worst phase being reset (signoff run at commit 87071cc). The extracted array waits for the layout (pending integ_core_layout) |
| B3 | vbe1 recovery at low bias current | I >= 0.8 uA at every corner (dvbe prints I); cal64 at ss_cold | covered in part: dvbe prints Q1's current, 0.894 uA at ss_cold, -40 C (lowest), 1.313 uA at tt, 25 C (signoff run at commit 87071cc); cal64 at ss_cold met, 0.282 mV worst of 4 samples. The bottom-plate timing was changed so vbe1 no longer recharges a thrown C_A pair (design failures, integration) |
| B4 | 1088 dead cycles in conv64 and idd | N and WAIT are logic parameters; benches build the cosim with N = 64, WAIT = 4; the full sequence runs only in the Verilator logic bench; CI time printed by .ci/run | covered: the benches build the cosim with N = 64 and WAIT = 4 (mk/cosim.mk); the full sequence runs only in logic_tb; .ci/run prints its run time. `.ci/run` on a clean clone at commit 556ce80: 1346 s in all on this machine's 8 cores (spec group 1304 s, faults group 12 s), against CI's 7200 s; the faults group alone, run with --only faults, re-runs every row as its clean baseline and took 2100 s |

## Cases from a second review of the plan

Found by reading the plan and the specification, without simulation. Each was
checked by the shortest run that shows it, where one serves; a part that is not
built yet carries the case in its description below and on the pending list.

| Case | In short | Run or reading that checks it | Status |
|---|---|---|---|
| R2-1 | The trim stores one power-up's calibration error; a later power-up leaves another, so the calibrated-offset error counts twice (0.8 + 0.5 + 0.1 + 0.65 + 1.3 = 3.35 C against ±3 C), and model_temp as planned (no calibration, no mismatch offset, one power-up) cannot show it | Reading of the budget: the case holds for the plan. Rule for model_temp: calibrate before the trim and again, independently, before each reading, with model_cal's offset samples; count the calibrated error twice in the budget | open: model_temp and model_cal are not built; the rule is on the pending list (key review2_case1) |
| R2-2 | No bench or budget covers a supply change after the trim or after calibration | Bench supply, the project's row supply_shift (at most 0.3 C, the budget's margin; 4 mismatch samples at -40, 25 and 85 C, every corner): VBE, ΔVBE and the offsets that count 12 times, at 1.62 and 1.98 V against 1.80 V, turned into C by the code slope. Before the fix: 0.38 C at ss_cold and 0.40 C at ff_hot, so the case held (the unit bias current moved 4 to 7 % over the range; design failures, supply rejection) | fixed for the circuit: lvt cascodes in lt_bias and lt_bjt; supply_shift met, worst 0.228 / 0.095 / 0.102 C at ss_cold / tt / ff_hot (signoff sim supply at each corner, commit ae24214; the same in `.ci/run` at commit 556ce80). Budget with a supply term: ≤ 0.3 C, split as ≤ 0.06 C from VBE (lt_bias and lt_bjt: unit current moving ≤ 1 % over 1.62 to 1.98 V; 0.4 to 1 % now) and ≤ 0.24 C from the offsets (lt_ota and the vcm_s buffer: e = (vcm_s − vcm) − V_os,OTA moving ≤ 40 µV over the range at the worst sample, about 73 dB of rejection; 39 µV now at ss_cold, -40 C, so this part has no margin); the plan's sum becomes 2.7 + 0.3 = 3.0 C, with no margin left, before case 1. Still open: model_temp, not built, is to trim at 1.80 V and read at 1.62 and 1.98 V (pending, key review2_case2) |
| R2-3 | With the offset multiplied by 12, one power-up calibration cannot hold ±1 code over temperature (no drift term, VREF change 0.17 code) | Reading of the budget: it has no drift term, and with the VREF change alone (0.17 code) over the 0.85 code already used the sum passes 1 code. Shortest run: bench supply at tt with --at temp=-40,25,85 (its 4 mismatch samples, same draw at each temperature), reading at 1.80 V the offsets that the top plates bring, e = (vcm_s − vcm) − V_os,OTA: e moves 29 to 153 µV from -40 to 85 C, 0.35 to 1.8 mV on C_V, which is 0.3 to 1.5 codes (N·12Δe/VREF) from drift alone. The case holds on transistors | open: recalibration (at power-up and whenever CODE has moved a set amount since the last calibration) goes into the calibration sequence, which is a later issue, and model_cal must run it; on the pending list (key review2_case3, and the rule in letherm:spec:model_cal) |

## Findings of the review of the first cut (on transistors, at three corners)

Rows for the findings of the first cut's review (design review, "Review of the first cut")
that this branch covers; the others are covered elsewhere.

| Id | Finding, in short | Test or run that covers it | Status |
|---|---|---|---|
| FC3 (start-up part) | Start-up not run over mismatch: a beta multiplier's start-up fought by mismatch can hang | Project row startup_mismatch: startup.t90_us at most 20 us, 4 mismatch samples at every corner | met: worst sample 12.74 / 14.18 / 11.46 us at tt / ss_cold / ff_hot (nominal 12.77 / 14.19 / 11.52 us), every sample started (the start-up node x ends at 0.06 to 3.6 mV) (`signoff sim signoff/letherm.toml startup --corner C --samples 4` at commit cef294b, lt_bias with the FC5 fix, extracted core). The conv64 part of FC3 is covered on main |
| FC5 | The vcm_s buffer is a feedback amplifier whose stability no figure showed | Bench vcms_loop, row vcms_pm: loop gain at MI2's gate by double injection on a split copy of the cell made from signoff's netlist, real load in phi1 (conversion and calibration) and phi2, at least 55 deg; the bench checks itself on a known loop (closed-form margin) and prints the closed-loop reading H/(1 − H) beside. Bench vcms_kick, row vcms_residue: after a real phase transition (lt_phases from the clock pin, three kicks), e = vcm_s − vcm against its final value when t1 opens, at most 10 uV; settling time, vbe1's residue and the kick's cost on the transfer printed | met after a fix in lt_bias. First cut: phase margin 71.1 / 73.7 / 68.8 deg (met) but residue 4.3 / 57.4 / 0.48 uV at tt / ss_cold / ff_hot (schematic core), missed at ss_cold: the follower's 18.5 kOhm output resistance in series with vbe1 under the top plates (design failures, "vcm_s buffer stability (FC5)"). Fixed (24-unit tail, 12 load replicas a side, W = 128 pair; commit cef294b, extracted core): residue 0.42 / 4.36 / 0.37 uV, settling 325 / 451 / 241 ns of t1's 490 ns, phase margin 63.0 / 66.3 / 60.5 deg (H/(1 − H) reads 61.1 / 60.7 / 62.3, no bound either way), closed-loop tau 13.8 / 16.4 / 11.7 ns (plan: 50 ns) (`signoff sim ... vcms_loop` and `vcms_kick` at each corner). Rerun after the fix and met: dvbe (worst 0.532 %), supply_shift (worst 0.211 C), startup (above), integ_loop, integ_settle, idd (120.9 uA at tt). conv64 and cal64 were not rerun on this branch. Planted fault vcms_weak_buffer (the tail back to 8 units): vcms_residue reads 31.8 uV at ss_cold on it (`signoff sim ... vcms_kick --corner ss_cold` on a patched copy), so the row fails; not yet run through `signoff run --only faults` |
## Review of the first cut: FC4 (phase generator and the clock pin)

The finding as the review of the first cut gives it, the run that covers it, and its status (design
failures, "Phase generator and the clock pin (FC4)", has the runs that found the causes).

| Id | Finding, in short | Test or run that covers it | Status |
|---|---|---|---|
| FC4 | With the clock through 2 kΩ and 50 ns edges, ~9 ns pulses on rs at falling clock edges reset C_I in mid-run; a deck with a shorter stop time showed none; at reltol 1e-5 the residue moved 3.6 mV and the estimate read 0.84 mV from the model's | The project's rows on bench clk_sweep (lt_phases with its real loads, four runs of known length, rst_int and cal timed as the logic times them, clock through 0.5 / 2 / 5 kΩ with 10 / 50 / 100 ns edges, every corner): clk_runs (runs with a reset missing or in mid-run, a count other than N, or a cycle against the truth table: 0), clk_glitches (short on-pulses, runts, overlaps: 0), clk_phase (≥ 400 ns, integ_settle's judged phase), clk_nonoverlap (5 to 20 ns), clk_early (3 to 5 ns), clk_p1d (≥ 30 ns); pytest on synthetic waveforms with planted faults (tests/test_clk_sweep.py); integ_settle at every corner; conv64 at tt with the slow clock against the nominal one at one tolerance | Causes found: the rs pulses were the solver (the latches' charge under ngspice's default chgtol: a latch settled in its other state within one accepted step; no pulse at reltol 1e-5 or with chgtol = 1e-16), and the 3.6 mV came from the runs' settings, not the clock (the nominal and the slow clock in the same edited copies: residues 52.740 and 52.712 mV, the same 64 bits; the copies ran without signoff's .spiceinit, whose ngbehavior=hsa moves the operating point's OTA offset by 38 uV, design failures); the 0.84 mV came from a model fed by the other run's operating point. Met on the schematic: all eight clk rows at all 27 points (signoff sim clk_sweep --corner C -j 2 at each corner, commit e3d6443; shortest phase 476.8 / 471.3 / 480.2 ns, non-overlap 8.69 to 9.60 ns, early lead 3.58 to 4.19 ns, P1D 37.3 to 41.7 ns), with lt_phases rebuilt on the kit's cells and three defects the row found fixed (v1/v0 pulses at a change of cal, a1/a2 and v1/v0 overlaps when the comparator decides inside B2, a1 on a stale bit); integ_settle 114.3 / 174.7 / 90.2 ns (signoff sim integ_settle --corner C, commit ebc67a2). conv64 at tt, its whole session at reltol 1e-5 (its deck from signoff sim conv64 --corner tt at commit ebc67a2, edited under build/): clock through 2 kΩ with 50 ns edges, 64 transfers between the run's resets, none in mid-run, count 35 as the model's, estimate error 0.474 mV; nominal clock, the same bits, 0.470 mV; residues 56.035 and 56.058 mV. Not run: cal64 with the slow clock. Open: chgtol in the project's [spice] options (the lead's), so that conv64, cal64 and idd run with the latches' charge under the step control too |
