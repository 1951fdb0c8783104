# Review table

One row for each finding of the design review of the plan (Letherm design
review, "findings" table), the test or run that covers it, and its status.
A status names the run that showed it; "open" means no run covers it yet.
Runs are `signoff sim signoff/letherm.toml BENCH --corner C` (folder
`build/signoff/letherm.sim.BENCH/`) or `signoff run signoff/letherm.toml`
(`build/signoff/letherm/report.json`).

| Id | Finding, in short | Test or run that covers it | Status |
|---|---|---|---|
| O1 | Offset correction scaled by each code's own D | model_cal: calibration at -40, 25, 85 C, readings from -40 to 85 C; logic_tb: C formed once from D1 and subtracted from every later CODE | open in part: the logic forms C = k·D1·(1 − k) once from D1 (letherm_cal) and subtracts the same C16 from every CODE until the next calibration; logic_tb checks every published CODE of its 15 sequence cases against model/calibration.py's code with that C16, 0 failures (`signoff sim signoff/letherm.toml logic_tb logic_reset --corner tt --out build/sim_logic`, rtl branch). model_cal, which shows the fix over temperature, is not built; pending |
| O2 | Sign of the calibration's half step | logic_tb case with a known residue sign, against the model; planted fault half_step_sign must fail logic_tb | covered in the logic: letherm_cal forms Q = 4 D_c + 1 − 2 hb; logic_tb compares C16 and CODE with model/calibration.py over 14,076 vectors (10,800 seeded random, hb 0 and 1 in each N from 4 to 1024, and the edges) and in sequence cases whose hb is the behavioural modulator's own bs_N+1: 0 failures (build/sim_logic, as O1). The planted fault half_step_sign (D_c − ¼ + ½·hb) makes logic_tb report 12,729 failures (`signoff run` of the faults group on a copy of signoff/letherm.toml with the logic's three faults only, build/faults_logic/out/faults/half_step_sign) |
| O3 | Residue sign and comparator polarity | conv64 and cal64 agreement; a 64-cycle run whose D lies inside 1..N-1 | covered: conv64 count error 0 and estimate error 0.213 / 0.138 / 0.163 mV at tt / ss_cold / ff_hot, D = 35 / 41 / 29, inside 1..63, so the loop closes negatively (the .ci/run at commit 6050e43, extracted core); the comparator's reference is vcm_s (see design failures), its polarity is O3's. cal64 agreement met at every corner and sample |
| O4 | Second-order scaling error at the worst of 20 samples | model_cal at its 20 samples; logic_tb against the model's arithmetic; planted fault one_pass_dropped must fail logic_tb | open in part: the logic always runs both passes (P1 = K·D1, P2 = P1·(2^(L+1) − K)), and logic_tb matches the model's C16 and CODE bit for bit over the 14,076 vectors, 0 failures (build/sim_logic); the planted fault one_pass_dropped (C = k·D1) makes logic_tb report 27,916 failures (signoff's fault item run by hand on a patched copy: `signoff run ... --only =spec --items=logic_tb`, build/faults_logic/one_pass_dropped). model_cal at its 20 samples is not built; pending |
| O5 | cal64 prediction without the finite-gain leak | cal64 at every corner and sample, the model's own 64-cycle run with A0, V_os, Q_inj | covered: the model's 64-cycle run takes the OTA's and the vcm_s buffer's offsets, the OTA's dc gain A0 (ac in the same session) and the top-plate switches' net injection Q_inj (a short transient with the bottom plates on ground, same session, same draw), each printed; cal_offset worst of 4 samples 0.291 / 0.330 / 0.331 mV at tt / ss_cold / ff_hot (the .ci/run at commit 6050e43, extracted core; first cut's review, FC2, below) |
| L1 | The reset cycle made an uncounted transfer | conv64 checks transfers counted = phi2 pulses = N and the logic's count = the bits; conv_estimate row; logic_tb; planted fault uncounted_reset_cycle must fail logic_tb | covered: conv64 and cal64 found exactly 64 phi2 pulses between two resets and the logic's count equal to the sampled bits at every corner and sample (any other count stops the bench with an error); conv_estimate met at every corner; logic_tb 0 failures over the full sequence (N = 1024, WAIT = 64) and the short one; the planted fault uncounted_reset_cycle makes logic_tb report 100 failures (the .ci/run at commit 6050e43, extracted core, its faults group), and 20,591 with the calibration arithmetic's bench (the logic's section below) |
| L2 | vcm carried bottom-plate charge, unsettled at calibration | startup prints vcm's settling; buffered vcm_s for the top plates; conv64/cal64 agreement | covered in part: startup on the whole front end prints vcm settled within 1 mV after 36 / 43 / 29 us at tt / ss_cold / ff_hot, inside the 64-cycle wait; the top plates use the buffered vcm_s; conv64 and cal64 agree with the model at every corner and sample (the .ci/run at commit 6050e43, extracted core). The quiet vcm was found disturbed by the comparator's input instead, which now takes vcm_s |
| B1 | ΔVBE budget without the card's reverse Early and high injection | dvbe row at -40, 25, 85 C at every corner, with R_c in Q1's emitter; planted fault no_rc (R_c cut to ~70 Ω) must fail the dvbe row | met: dvbe worst 0.468 / 0.532 / 0.514 % at tt / ss_cold / ff_hot over -40 / 25 / 85 C (0.532 % at ss_cold, -40 C), with R_c ~0.89 kOhm in Q1's emitter (the .ci/run at commit 6050e43, extracted core; plot docs/dvbe.png); the plan's ±0.5 % residual is passed by 0.03 % since the mirror was cascoded (design failures, supply rejection). The planted fault no_rc (R_c cut to L = 0.5 um) makes dvbe read 1.11 to 2.29 % (same run, faults group). Not checked over mismatch (the row has no samples) |
| B2 | Settling could not close at ss_cold | integ_settle and integ_loop at every corner, on the extracted core | met on the extracted core: integ_settle 145.5 / 222.4 / 110.5 ns at tt / ss_cold / ff_hot (row 250 ns; the plan's 150 ns budget is exceeded at ss_cold; the worst step there is cycle 2's +VBE in calibration, where vbe1 recovers, and at tt cycle 0's −VBE with the reset), integ_loop gain 77.8 / 85.5 / 76.5 dB and phase margin 73.5 / 82.4 / 63.2 deg, the worst phase being reset (the .ci/run at commit 6050e43, extracted core). The crossings (below) give 204.7 ns at worst (ss_cold_hv) |
| B3 | vbe1 recovery at low bias current | I >= 0.8 uA at every corner (dvbe prints I); cal64 at ss_cold | covered in part: dvbe prints Q1's current, 0.894 uA at ss_cold, -40 C (lowest) (the .ci/run at commit 6050e43, extracted core); cal64 at ss_cold met, 0.330 mV worst of 4 samples; integ_settle's worst step is vbe1's recovery at ss_cold (222.4 ns, inside 250). The bottom-plate timing was changed so vbe1 no longer recharges a thrown C_A pair (design failures, integration) |
| B4 | 1088 dead cycles in conv64 and idd | N and WAIT are logic parameters; benches build the cosim with N = 64, WAIT = 4; the full sequence runs only in the Verilator logic bench; CI time printed by .ci/run | covered: the benches build the cosim with N = 64 and WAIT = 4 (mk/cosim.mk); the full sequence runs only in logic_tb; .ci/run prints its run time. The 64-cycle runs are now 19 (cal_offset's 12 samples, conv64 at 3 corners and its 4 samples at tt, FC3) of about 12.5 minutes each on a loaded machine; `.ci/run` on a clean clone at commit 6050e43 took 3038 s on this machine's 8 cores (spec group 2613 s, faults 387 s), over the 30 minutes aimed at, under the hour. What was cut to get there (the CI run of commit 3d68b8d had taken 4736 s, and a `.ci/run` at 6b4b5fb on a loaded machine 3649 s): startup over mismatch on a 24 us bench, clk_sweep at the ends of its ranges (12 runs), ngspice's KLU solver, the injection run at signoff's reltol, a 20 ns largest step and a shorter cal64 |

## Cases from a second review of the plan

Found by reading the plan and the specification, without simulation. Each was
checked by the shortest run that shows it, where one serves; a part that is not
built yet carries the case in its description below and on the pending list.

| Case | In short | Run or reading that checks it | Status |
|---|---|---|---|
| R2-1 | The trim stores one power-up's calibration error; a later power-up leaves another, so the calibrated-offset error counts twice (0.8 + 0.5 + 0.1 + 0.65 + 1.3 = 3.35 C against ±3 C), and model_temp as planned (no calibration, no mismatch offset, one power-up) cannot show it | Reading of the budget: the case holds for the plan. Rule for model_temp: calibrate before the trim and again, independently, before each reading, with model_cal's offset samples; count the calibrated error twice in the budget | open: model_temp and model_cal are not built; the rule is on the pending list (key review2_case1) |
| R2-2 | No bench or budget covers a supply change after the trim or after calibration | Bench supply, the project's row supply_shift (at most 0.3 C, the budget's margin; 4 mismatch samples at -40, 25 and 85 C, every corner): VBE, ΔVBE and the offsets that count 12 times, at 1.62 and 1.98 V against 1.80 V, turned into C by the code slope. Before the fix: 0.38 C at ss_cold and 0.40 C at ff_hot, so the case held (the unit bias current moved 4 to 7 % over the range; design failures, supply rejection) | fixed for the circuit: lvt cascodes in lt_bias and lt_bjt; supply_shift met, worst 0.228 / 0.095 / 0.102 C at ss_cold / tt / ff_hot (signoff sim supply at each corner, commit ae24214; the same in `.ci/run` at commit 556ce80). Budget with a supply term: ≤ 0.3 C, split as ≤ 0.06 C from VBE (lt_bias and lt_bjt: unit current moving ≤ 1 % over 1.62 to 1.98 V; 0.4 to 1 % now) and ≤ 0.24 C from the offsets (lt_ota and the vcm_s buffer: e = (vcm_s − vcm) − V_os,OTA moving ≤ 40 µV over the range at the worst sample, about 73 dB of rejection; 39 µV now at ss_cold, -40 C, so this part has no margin); the plan's sum becomes 2.7 + 0.3 = 3.0 C, with no margin left, before case 1. Still open: model_temp, not built, is to trim at 1.80 V and read at 1.62 and 1.98 V (pending, key review2_case2) |
| R2-3 | With the offset multiplied by 12, one power-up calibration cannot hold ±1 code over temperature (no drift term, VREF change 0.17 code) | Reading of the budget: it has no drift term, and with the VREF change alone (0.17 code) over the 0.85 code already used the sum passes 1 code. Shortest run: bench supply at tt with --at temp=-40,25,85 (its 4 mismatch samples, same draw at each temperature), reading at 1.80 V the offsets that the top plates bring, e = (vcm_s − vcm) − V_os,OTA: e moves 29 to 153 µV from -40 to 85 C, 0.35 to 1.8 mV on C_V, which is 0.3 to 1.5 codes (N·12Δe/VREF) from drift alone. The case holds on transistors | open in part: the logic recalibrates (letherm_ctrl: at power-up, and when a conversion's CODE has moved RECAL_DELTA = 16 codes from D1's, or at the RECAL_MAX = 256th conversion since the calibration; VALID low meanwhile), and logic_tb shows it: 2 recalibrations on CODE's move in a VBE ramp at N = 1024, 1 on the bound at N = 64 and 3 on a bound of 4 at N = 16, each with the CODE not published, VALID falling one cycle after the run and rising with the next D1's CODE, 0 failures (build/sim_logic, as O1). model_cal must run the sequence and is not built; on the pending list (key review2_case3, and the rule in letherm:spec:model_cal) |

## Findings of the review of the first cut (on transistors, at three corners)

One row for each finding of the design review's "Review of the first cut". Unless a row names
another run, its figures come from `.ci/run` on a clean clone at commit 6050e43 (its `make test`) (its `signoff run
signoff/integ_core.toml`: SIGNOFF PASS; its `signoff run signoff/letherm.toml`: SIGNOFF OPEN,
24 of 26 spec items met, the two others the pending model_cal and temp_error, faults 3 of 3;
3038 s in all on this machine's 8 cores); `make test` at commit 2651b18 gave the same figures but
for the 64-cycle runs' (their injection run and time step changed since; 0.02 mV at most apart), with integ_core extracted from its layout
(capacitance) in every bench. Corners are written tt / ss_cold / ff_hot.

| Id | Finding, in short | Test or run that covers it | Status |
|---|---|---|---|
| FC1 | integ_loop fed the OTA from an ideal 1.25 uA sink, not the corner's own bias | integ_loop is a command bench (benches/integ_loop.py): vbp, vcm and vcm_s from lt_bias and vbe1, vbe2 from lt_bjt at the corner; it prints the bias current it ran at; the loop gain by double injection at the OTA's input gates on a split copy of the extracted core, checked on a known loop in the same session | met: unit current 1.30 / 0.96 / 1.75 uA; integ_gain 77.8 / 85.5 / 76.5 dB; integ_pm 73.5 / 82.4 / 63.2 deg (worst phase: reset), the same figure in integ_core's own sign-off. Reading the margin from the closed loop (H/(1 − H)) had overstated it (ff_hot reset 59.8 against 50.4 deg by double injection with C_c = 0.60 pF): C_c went to 0.76 pF (design failures, "The integrator's loop read from the closed loop"); H/(1 − H) is printed beside (81.7 / 88.0 / 73.1 deg) |
| FC2 | The calibration prediction took the offsets only; injection and finite gain were "inside the remaining 0.28 mV" | run64 (conv64 and cal64): in one ngspice session on one netlist and mismatch draw, before the 64-cycle run: op (VBE, ΔVBE, the OTA's and the vcm_s buffer's offsets), ac (the OTA's dc gain A0 in its configuration), a short transient with the bottom plates on ground (the top-plate switches' net injection Q_inj, the mean over 7 held transfers; op and ac at reltol 1e-5, the transient at signoff's 1e-4, for CI's time: at tt the mean's sigma is about 3.4 uV on C_V against 1 uV at 1e-5, under 1 % of cal_offset's limit; benches/run64.py); each term printed, the model's run takes them all; nothing from the measured run. The op and the ac hold the cells' .ic states (lt_bench.ic_holds) | met: conv64 count error 0 / 0 / 0, estimate error 0.213 / 0.138 / 0.163 mV; cal_offset worst of 4 samples 0.291 / 0.330 / 0.331 mV (limit 0.5). Extracted terms: A0 77.8 / 85.5 / 76.5 dB nominal, 67.8 to 113.8 dB over the samples; Q_inj/C_V −0.005 / −0.093 / +0.121 mV nominal, −0.45 to +0.49 mV over the samples, its spread over the 7 transfers at most 0.074 mV. The CI run of commit 3d68b8d failed here: cal64 at ss_cold, sample 1, read its offsets with C_I out of reset, gmin stepping having dropped the flip-flops' .nodeset hints; fixed in the bench (design failures, "Flip-flops of the kit's cells at the operating point"): that draw now meets at 0.130 mV |
| FC3 | Start-up and conversion not run over mismatch | Project rows startup_mismatch (bench startup_short: the same front end and ramp as startup, stopped at 24 us, a current still moving 1 % after 20 us fails; 4 samples at every corner, at most 20 us) and conv_count_samples, conv_estimate_samples (conv64 at tt, 4 samples, at most 1 count and 1 mV) | met: startup_mismatch worst 12.74 / 14.12 / 11.44 us (startup, nominal, 12.77 / 14.20 / 11.52 us); conv64 over 4 samples at tt: count error 0 in each, estimate error 0.130 to 0.463 mV, with OTA offsets −2.00 to +1.69 mV |
| FC4 | With the clock through 2 kΩ and 50 ns edges, ~9 ns pulses on rs reset C_I in mid-run; at reltol 1e-5 the residue moved 3.6 mV | Project rows on bench clk_sweep (lt_phases with its real loads, four runs of known length, rst_int and cal timed as the logic times them; pytest on synthetic waveforms, tests/test_clk_sweep.py): clk_runs, clk_glitches (0), clk_phase (≥ 400 ns), clk_nonoverlap (5 to 20 ns), clk_early (3 to 5 ns), clk_p1d (≥ 30 ns), at 0.5 and 5 kΩ by 10 and 100 ns edges, every corner | met: no bad run and no glitch at any point; shortest phase 476.8 / 471.3 / 480.2 ns, non-overlap 9.02 to 9.04 / 9.59 to 9.62 / 8.70 to 8.72 ns, early lead 3.75 to 3.79 / 4.11 to 4.17 / 3.57 to 3.61 ns, P1D 39.3 / 41.8 / 37.3 ns. Causes (design failures, "Phase generator and the clock pin (FC4)"): the rs pulses were the solver (the latches' charge under ngspice's default chgtol), the 3.6 mV the runs' own settings (no signoff .spiceinit), the 0.84 mV a model fed from another run; lt_phases rebuilt on the kit's sky130_fd_sc_hd cells. The earlier sweep of 27 points (0.5, 2, 5 kΩ by 10, 50, 100 ns; commit e3d6443, schematic core) put every middle point inside the ends' span within 0.01 ns, so the rows take the ends. No global chgtol: clk_sweep sets chgtol = 1e-16 for the latches' timing; the 64-cycle runs keep the default, since a conv64 with chgtol = 1e-16 took over 30 minutes of CPU against about 13 and was stopped, and they check N transfers between resets and the logic's count, so a latch flipped by the solver fails them rather than passing |
| FC5 | The vcm_s buffer's stability had no figure | Bench vcms_loop, row vcms_pm (double injection at MI2's gate, real load, at least 55 deg, checked on a known loop); bench vcms_kick, row vcms_residue (recovery from a real top-plate kick when t1 opens, at most 10 uV); planted fault vcms_weak_buffer (the first cut's 8-unit tail) | met after a fix in lt_bias (24-unit tail, 12 load replicas a side, W = 128 pair; design failures, "vcm_s buffer stability (FC5)"): vcms_pm 63.0 / 66.3 / 60.5 deg; vcms_residue 0.42 / 4.50 / 0.37 uV (the first cut's buffer: 57.4 uV at ss_cold). The fault vcms_weak_buffer makes vcms_residue read 31.9 uV at ss_cold (faults group of the same run) |
| FC6 | run64's measurement (transfers between resets, bits, residue instants) was untested | tests/test_run64_measure.py: synthetic waveforms with known counts, bits and residues; six mutants of the measurement, each a slip applied to a copy of run64's source (a sample read at the wrong edge, twice; the bits read a cycle late or before the decision; the first transfer left out of the count; the word read before its valid pulse); runs one transfer short or long; tables garbled, empty, missing, short of a vector or holding a value that is no finite number | met: every mutant gives a wrong answer or an error, every bad table an error, the true measurement the known counts (pytest in the same make test: all passed) |

### The drawn core

| Item | Figure | Run |
|---|---|---|
| drc, lvs, pex of integ_core | pass | `signoff run signoff/integ_core.toml` in the make test above (SIGNOFF PASS) |
| Planted layout fault ca_unit_on_cv (one unit of C_A wired to C_V's bottom plate) | caught by lvs | same |
| Area | 14 924 um² | same (integ_core.area_um2) |
| C_A/C_V, C_I/C_V from the extracted netlist | 10.997 (−0.03 %), 8.045 / 8.039 / 8.052 (+0.56 / +0.48 / +0.64 %) | `python3 layout/parasitics.py build/signoff/letherm/netlists/integ_core.spice` on that run's extraction |
| Wiring capacitance on vg / top | 104.8 fF (46.5 to vint) / 96.6 fF (58.9 to cab) | same |

The model still takes the drawn ratios 2 : 22 : 16; the extracted ratios go to the model with the
calibration arithmetic (a later issue).

### The logic's flow (letherm_ctrl on sky130hd)

The project's rows on bench logic_flow (`benches/logic_flow.py`: `make flow`, then the routed
design timed one corner's Liberty a session, with the flow's extraction and 5 % derates early and
late). Run: `signoff sim signoff/letherm.toml logic_flow --out build/flow_sim` at commit 91b50d7,
about 2 minutes on 2 threads (B4: that much more CI time).

| Item | Figure | Status |
|---|---|---|
| flow_setup_slow, flow_hold_slow (ss, 1.60 V, -40 C) | 294.111 / 0.153 ns | met (at least 0) |
| flow_setup_fast, flow_hold_fast (ff, 1.95 V, -40 C) | 298.151 / 0.104 ns | met (at least 0) |
| flow_drc: router, KLayout deck (back end, off-grid), Magic's full deck | 0 + 0 + 0 | met; Magic's deck caught 60 licon.8a from the platform's cell GDS, in a copy of the project with it put back (design failures, "The logic's flow") |
| flow_antenna (check_antennas, nets) | 0 | met |
| Cells, cell area, die, power at 1 MHz (tt, activities propagated from bs at one transition a cycle) | 337, 3980 um², 9177 um², 6.36 uW | printed, no row |

### Crossings of the ranges (outside CI)

`make crossings` runs each block's shortest bench once, nominal devices, at ss at −40 C and 1.98 V
(ss_cold_hv), ff at 85 C and 1.62 V (ff_hot_lv), ff with R and C high (ff_rc_high) and ss with R and
C low (ss_rc_low), with the extracted core. At commit 9054f03 (conv64 at ff_rc_high re-run at
3d68b8d after its operating point was fixed): integ_gain 76.4 to 79.5 dB; integ_pm 63.3 deg at
worst (ff_hot_lv); integ_settle 107.1 to 204.7 ns (ss_cold_hv worst); dvbe worst 0.540 % (ss_cold_hv,
−40 C); startup 12.2 / 13.1 / 12.4 / 13.2 us; vcms_pm 60.7 to 66.3 deg; vcms_residue 0.36 to 3.74 uV;
conv64 count error 0 at all four, estimate error 0.121 / 0.230 / 0.045 / 0.277 mV. clk_sweep at its slowest clock (5 kΩ, 100 ns edges; `make crossings`' second line, commit 000ad25): no bad run and no glitch at any of the four, shortest phase 474.3 ns (ff_rc_high), non-overlap 8.00 to 10.19 ns, early lead 3.35 to 4.24 ns, P1D 34.1 ns at least (ss_rc_low). Every row met.

### The logic: calibration arithmetic, CODE, VALID, recalibration (rtl branch)

| Item | Figure | Run |
|---|---|---|
| logic_tb (C16 and CODE against model/calibration.py over 14,076 vectors, 10,800 random; 15 sequence cases) | 0 failures | `signoff sim signoff/letherm.toml logic_tb logic_reset --corner tt --out build/sim_logic` |
| logic_reset (Icarus, every flip-flop x until reset: rst_n at power-up, in mid-conversion, during the arithmetic, a 100 ns pulse; N = 64 and N = 1024) | 0 unknown samples | same |
| Planted faults half_step_sign / one_pass_dropped / uncounted_reset_cycle | logic_tb 12,729 / 27,916 / 20,591 failures | build/faults_logic (half_step_sign and uncounted_reset_cycle through `signoff run --only faults` on a copy of the configuration with the logic's three faults, stopped in its clean whole-spec run; one_pass_dropped by signoff's own item command on a patched copy) |
| conv64 at tt: the logic's CODE of the run (D_c = 29, hb = 1, TRIM = 5 on its test pins) against model.calibration's CODE of the model's count | code 30, model_code 30, code_err 0 (nominal; 30 to 32 over the 4 samples, code_err 0); count_err 0, estimate_err 0.217 mV | `signoff sim signoff/letherm.toml conv64 --corner tt --out build/conv64_rtl` |
| idd at tt with the logic's new ports | 120.78 uA | `signoff sim signoff/letherm.toml idd --corner tt --out build/idd_rtl` |
