# Review table

One row for each finding of the design review of the plan (Letherm design
review, "findings" table), the test or run that covers it, and its status.
A status names the run that showed it; "open" means no run covers it yet.
Runs are `signoff sim signoff/letherm.toml BENCH --corner C` (folder
`build/signoff/letherm.sim.BENCH/`) or `signoff run signoff/letherm.toml`
(`build/signoff/letherm/report.json`).

| Id | Finding, in short | Test or run that covers it | Status |
|---|---|---|---|
| O1 | Offset correction scaled by each code's own D | model_cal: a power-up calibration at each 5 C from -40 to 85 C with conversions there, and the logic's sequence over a sweep -40 → 85 → -40 C; logic_tb: C formed once from D1 and subtracted from every later CODE | covered: the logic forms C = k·D1·(1 − k) once from D1 (letherm_cal) and subtracts the same C16 from every CODE until the next calibration, and the model does the same through model/calibration.py. logic_tb checks every published CODE of its 15 sequence cases against it, with 0 failures. model_cal gives a calibrated offset of 0.718 / 0.694 / 0.744 codes at worst over 20 samples at tt / ss_cold / ff_hot (row ≤ 1 code), against an uncalibrated 45.5 / 45.3 / 45.9 codes (tt: .ci/run at commit 26e18f6; ss_cold and ff_hot: `make model_corners` at commit 26e18f6, build/model_corners). Since BR1 (below) C = k·D1·(1 − k + k²), in three passes, formed once and subtracted from every CODE alike |
| O2 | Sign of the calibration's half step | logic_tb case with a known residue sign, against the model; planted fault half_step_sign must fail logic_tb | covered: letherm_cal forms Q = 4 D_c + 1 − 2 hb. logic_tb compares C16 and CODE with model/calibration.py over 14,076 vectors: 10,800 seeded random, with hb 0 and 1 at every N from 4 to 1024, plus the edges. It also runs sequence cases whose hb is the behavioural modulator's own bs_N+1. Result: 0 failures, and the planted fault half_step_sign (D_c − ¼ + ½·hb) fails logic_tb (12729 failures) (.ci/run at commit 26e18f6, its faults group) |
| O3 | Residue sign and comparator polarity | conv64 and cal64 agreement; a 64-cycle run whose D lies inside 1..N-1 | covered: conv64 count error 0 and estimate error 0.213 / 0.138 / 0.163 mV at tt / ss_cold / ff_hot, D = 35 / 41 / 29, inside 1..63, so the loop closes negatively (the .ci/run at commit 6050e43, extracted core); the comparator's reference is vcm_s (see design failures), its polarity is O3's. cal64 agreement met at every corner and sample |
| O4 | Second-order scaling error at the worst of 20 samples | model_cal at its 20 samples; logic_tb against the model's arithmetic; planted fault one_pass_dropped must fail logic_tb | covered: the logic always runs both passes (P1 = K·D1, P2 = P1·(2^(L+1) − K)). logic_tb matches the model's C16 and CODE bit for bit over the 14,076 vectors, with 0 failures. The planted fault one_pass_dropped (C = k·D1) fails logic_tb (27916 failures). model_cal holds ≤ 1 code at its 20 samples at every corner, 0.718 / 0.694 / 0.744 codes, with OTA offsets up to 4.7 mV at the OTA's input (×12 on C_V) (tt: .ci/run at commit 26e18f6; ss_cold and ff_hot: `make model_corners` at commit 26e18f6). Since the review of the built sensor (BR1 below) the logic runs a third pass, C = k·D1·(1 − k + k²); one_pass_dropped now stops after pass 1 and fails logic_tb (60,595 failures, .ci/run at cc8336c), and model_cal reads 0.519 codes at worst at tt (same run) |
| O5 | cal64 prediction without the finite-gain leak | cal64 at every corner and sample, the model's own 64-cycle run with A0, V_os, Q_inj | covered: the model's 64-cycle run takes the OTA's and the vcm_s buffer's offsets, the OTA's dc gain A0 (ac in the same session) and the top-plate switches' net injection Q_inj (a short transient with the bottom plates on ground, same session, same draw), each printed; cal_offset worst of 4 samples 0.291 / 0.330 / 0.331 mV at tt / ss_cold / ff_hot (the .ci/run at commit 6050e43, extracted core; first cut's review, FC2, below) |
| L1 | The reset cycle made an uncounted transfer | conv64 checks transfers counted = phi2 pulses = N and the logic's count = the bits; conv_estimate row; logic_tb; planted fault uncounted_reset_cycle must fail logic_tb | covered: conv64 and cal64 found exactly 64 phi2 pulses between two resets and the logic's count equal to the sampled bits at every corner and sample (any other count stops the bench with an error); conv_estimate met at every corner; logic_tb 0 failures over the full sequence (N = 1024, WAIT = 64) and the short one; the planted fault uncounted_reset_cycle makes logic_tb report 100 failures (the .ci/run at commit 6050e43, extracted core, its faults group), and 20,591 with the calibration arithmetic's bench (the logic's section below) |
| L2 | vcm carried bottom-plate charge, unsettled at calibration | startup prints vcm's settling; buffered vcm_s for the top plates; conv64/cal64 agreement | covered in part: startup on the whole front end prints vcm settled within 1 mV after 36 / 43 / 29 us at tt / ss_cold / ff_hot, inside the 64-cycle wait; the top plates use the buffered vcm_s; conv64 and cal64 agree with the model at every corner and sample (the .ci/run at commit 6050e43, extracted core). The quiet vcm was found disturbed by the comparator's input instead, which now takes vcm_s |
| B1 | ΔVBE budget without the card's reverse Early and high injection | dvbe row at -40, 25, 85 C at every corner, with R_c in Q1's emitter; planted fault no_rc (R_c cut to ~70 Ω) must fail the dvbe row | met: dvbe worst 0.468 / 0.532 / 0.514 % at tt / ss_cold / ff_hot over -40 / 25 / 85 C (0.532 % at ss_cold, -40 C), with R_c ~0.89 kOhm in Q1's emitter (the .ci/run at commit 6050e43, extracted core; plot docs/dvbe.png); the plan's ±0.5 % residual is passed by 0.03 % since the mirror was cascoded (design failures, supply rejection). The planted fault no_rc (R_c cut to L = 0.5 um) makes dvbe read 1.11 to 2.29 % (same run, faults group). Not checked over mismatch (the row has no samples) |
| B2 | Settling could not close at ss_cold | integ_settle and integ_loop at every corner, on the extracted core | met on the extracted core: integ_settle 145.5 / 222.4 / 110.5 ns at tt / ss_cold / ff_hot (row 250 ns; the plan's 150 ns budget is exceeded at ss_cold; the worst step there is cycle 2's +VBE in calibration, where vbe1 recovers, and at tt cycle 0's −VBE with the reset), integ_loop gain 77.8 / 85.5 / 76.5 dB and phase margin 73.5 / 82.4 / 63.2 deg, the worst phase being reset (the .ci/run at commit 6050e43, extracted core). The crossings (below) give 204.7 ns at worst (ss_cold_hv) |
| B3 | vbe1 recovery at low bias current | I >= 0.8 uA at every corner (dvbe prints I); cal64 at ss_cold | covered in part: dvbe prints Q1's current, 0.894 uA at ss_cold, -40 C (lowest) (the .ci/run at commit 6050e43, extracted core); cal64 at ss_cold met, 0.330 mV worst of 4 samples; integ_settle's worst step is vbe1's recovery at ss_cold (222.4 ns, inside 250). The bottom-plate timing was changed so vbe1 no longer recharges a thrown C_A pair (design failures, integration) |
| B4 | 1088 dead cycles in conv64 and idd | N and WAIT are logic parameters; benches build the cosim with N = 64, WAIT = 4; the full sequence runs only in the Verilator logic bench; CI time printed by .ci/run | covered: the benches build the cosim with N = 64 and WAIT = 4 (mk/cosim.mk); the full sequence runs only in logic_tb; .ci/run prints its run time, 3414 s at commit 26e18f6 on this machine's 8 cores (spec group 2732 s, faults 614 s). The model, the flow and the logic's new checks took the .ci/run at commit d2f2809 to 3642 s, over the hour, although by then the operating points of the decks that hold lt_phases went straight to gmin stepping (noopiter, commit a1c2085: run64's op and ac 1.7 s against 45 s of CPU, idd's op 1.8 s against 29 s, the same figures) and run64 averaged Q_inj over 4 held transfers, not 7 (commit 07ae7eb). That run's spec group was bound by its cores (22,900 core-seconds in 2991 s), two thirds of them the 64-cycle runs. Commit 26e18f6 moved FC3's four conv64 draws to `make conv_samples` (about 3,200 core-seconds), put temp_error's draws at ss_cold and ff_hot into CI (40 model runs, about 750), and lists the project's rows longest runs first. The faults group is bound by vcms_weak_buffer, whose vcms_kick runs two corners at a time and took 578 s. The 64-cycle runs are now 16: cal_offset's 12, conv64 at 3 corners, and idd |

## Cases from a second review of the plan

Found by reading the plan and the specification, without simulation. Each was
checked by the shortest run that shows it, where one serves; a part that is not
built yet carries the case in its description below and on the pending list.

| Case | In short | Run or reading that checks it | Status |
|---|---|---|---|
| R2-1 | The trim stores one power-up's calibration error; a later power-up leaves another, so the calibrated-offset error counts twice (0.8 + 0.5 + 0.1 + 0.65 + 1.3 = 3.35 C against ±3 C), and model_temp as planned (no calibration, no mismatch offset, one power-up) cannot show it | model_temp calibrates before the trim and again, independently, before each reading, over 20 mismatch samples at every corner; its budget term "calibration" is the calibrated reading against the ideal one, both residues in | closed: temp_error met, 1.56 / 1.51 / 1.29 C at worst (row 3 C); the calibration term is 0.402 / 0.416 / 0.425 C at worst (.ci/run at commit 26e18f6; datasheet, "Error budget"). The 3.35 C of the plan's sum did not come: the calibration residue is smaller than the plan's ±0.65 C and the terms' worsts do not meet on one reading |
| R2-2 | No bench or budget covers a supply change after the trim or after calibration | Bench supply, the project's row supply_shift (at most 0.3 C, the budget's margin; 4 mismatch samples at -40, 25 and 85 C, every corner): VBE, ΔVBE and the offsets that count 12 times, at 1.62 and 1.98 V against 1.80 V, turned into C by the code slope. model_temp: trim at 1.80 V, readings at 1.62, 1.80 and 1.98 V | closed: lvt cascodes in lt_bias and lt_bjt fixed the circuit (supply_shift before the fix: 0.38 C at ss_cold, 0.40 C at ff_hot). supply_shift now reads 0.125 / 0.211 / 0.127 C at tt / ss_cold / ff_hot. model_temp trims at 1.80 V and reads at 1.62 and 1.98 V; its supply term is 0.0528 / 0.0609 / 0.0459 C at worst, and err_c meets 3 C at every supply (.ci/run at commit 26e18f6). Budget with a supply term: ≤ 0.3 C, split as ≤ 0.06 C from VBE and ≤ 0.24 C from the offsets (e = (vcm_s − vcm) − V_os,OTA moving ≤ 40 µV over the range at the worst sample) |
| R2-3 | With the offset multiplied by 12, one power-up calibration cannot hold ±1 code over temperature (no drift term, VREF change 0.17 code) | Reading of the budget, then bench supply at tt with --at temp=-40,25,85: e = (vcm_s − vcm) − V_os,OTA moves 29 to 153 µV from -40 to 85 C, 0.3 to 1.5 codes from drift alone, so the case held on transistors. Fix: recalibration in the logic's sequence; model_cal runs that sequence over a sweep | closed: letherm_ctrl recalibrates at power-up, when a conversion's CODE has moved RECAL_DELTA = 16 codes from D1's, and at the RECAL_MAX = 256th conversion since the calibration; VALID stays low meanwhile. logic_tb checks 2 recalibrations on CODE's move in a VBE ramp at N = 1024, 1 on the bound at N = 64 and 3 on a bound of 4 at N = 16, with 0 failures. model_cal runs the same rule on a sweep -40 → 85 → -40 C with each part's extracted offsets at each temperature (16 to 21 recalibrations a sweep). The calibrated offset there is 0.718 / 0.694 / 0.744 codes at worst, against 0.544 / 0.588 / 0.557 for a power-up at each temperature (.ci/run at commit 26e18f6) |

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
| FC3 | Start-up and conversion not run over mismatch | Project rows startup_mismatch (bench startup_short: the same front end and ramp as startup, stopped at 24 us, a current still moving 1 % after 20 us fails; 4 samples at every corner, at most 20 us), in CI; conv_count_samples and conv_estimate_samples (conv64 at tt, 4 samples, at most 1 count and 1 mV), since commit 26e18f6 outside CI in signoff/sweeps.toml (`make conv_samples`): four 64-cycle runs were 3,200 of the 22,900 core-seconds of the spec group of the .ci/run at commit d2f2809, which took 3642 s, over the hour | met: startup_mismatch worst 12.74 / 14.12 / 11.44 us (.ci/run at commit 26e18f6). conv64 over 4 samples at tt, in the .ci/run at commit d2f2809 (the last with these rows in CI): count error 0 in each (counts 33 to 35), estimate error 0.137 to 0.457 mV, and the logic's CODE equal to the model's in each (code_err 0, CODE 30 to 32) |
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
late), on the logic with its calibration arithmetic. Run: `.ci/run` at commit 26e18f6 (first
built at commit 91b50d7 on the sequencer alone: 337 cells, hold slack 0.104 ns at the fast corner).

| Item | Figure | Status |
|---|---|---|
| flow_setup_slow, flow_hold_slow (ss, 1.60 V, -40 C) | 275.331 / 0.533 ns | met (at least 0) |
| flow_setup_fast, flow_hold_fast (ff, 1.95 V, -40 C) | 293.753 / 0.126 ns | met (at least 0) |
| flow_drc: router, KLayout deck (back end, off-grid), Magic's full deck | 0 / 0 / 0 | met; Magic's deck caught 60 licon.8a from the platform's cell GDS, in a copy of the project with it put back (design failures, "The logic's flow") |
| flow_antenna (check_antennas, nets) | 0 | met |
| Cells, cell area, die, power at 1 MHz (tt, activities propagated from bs at one transition a cycle) | 1708 cells, 17 009 um² of cells, die 39 726 um² (about 199 × 199 um), 20.8 uW | printed, no row |

### Crossings of the ranges (outside CI)

`make crossings` runs each block's shortest bench once, nominal devices, at ss at −40 C and 1.98 V
(ss_cold_hv), ff at 85 C and 1.62 V (ff_hot_lv), ff with R and C high (ff_rc_high) and ss with R and
C low (ss_rc_low), with the extracted core. At commit 9054f03 (conv64 at ff_rc_high re-run at
3d68b8d after its operating point was fixed): integ_gain 76.4 to 79.5 dB; integ_pm 63.3 deg at
worst (ff_hot_lv); integ_settle 107.1 to 204.7 ns (ss_cold_hv worst); dvbe worst 0.540 % (ss_cold_hv,
−40 C); startup 12.2 / 13.1 / 12.4 / 13.2 us; vcms_pm 60.7 to 66.3 deg; vcms_residue 0.36 to 3.74 uV;
conv64 count error 0 at all four, estimate error 0.121 / 0.230 / 0.045 / 0.277 mV. clk_sweep at its slowest clock (5 kΩ, 100 ns edges; `make crossings`' second line, commit 000ad25): no bad run and no glitch at any of the four, shortest phase 474.3 ns (ff_rc_high), non-overlap 8.00 to 10.19 ns, early lead 3.35 to 4.24 ns, P1D 34.1 ns at least (ss_rc_low). Every row met.

### The model: extraction, rows and the planted circuit fault

| Item | Test or run | Status |
|---|---|---|
| Each model run extracts every parameter from the circuit at its corner and mismatch draw, in one ngspice session, and prints it (benches/model_extract.py). The parameters are VBE and ΔVBE (-40 to 85 C by 5 C, at the supplies it reads), the OTA's offset and the vcm_s buffer's at each temperature, A0 and GBW (-40, 25, 85 C), the slew rate, Q_inj, the comparator's offset, the capacitor ratios and wiring of the extracted core, and kT/C | model_cal and model_temp at every corner, 20 samples and nominal | every run printed its parameters; a run that cannot extract fails (.ci/run at commit 26e18f6) |
| The measurement and the converter against known answers (count and residue, the calibration's deviation with either sign, slewing and settling, kT/C, the worst in both orders, bad inputs) | tests/test_model_benches.py | 20 tests pass (`python3 -m pytest -q tests`, in `make test`) |
| model_cal | 20 samples at tt in CI (the locked row samples at the typical corner); at ss_cold and ff_hot by `make model_corners` (signoff/sweeps.toml, row model_cal_corners) | met: 0.519 / 0.546 / 0.546 codes at worst (row ≤ 1; three passes, one model): tt from the .ci/run at cc8336c, ss_cold and ff_hot from `make model_corners` on the same tree (build/model_corners); 0.718 / 0.694 / 0.744 at commit 26e18f6 |
| temp_error | 20 samples at every corner (the locked row, since BR6), nominal devices at every corner (temp_error_typ), all in CI | met: 1.095 / 1.750 / 1.095 C at worst (row ≤ 3 C; .ci/run at cc8336c; 1.56 / 1.51 / 1.29 C at 26e18f6) |
| temp_error_tight (stretch, 1.5 C) | the same runs | missed: 1.750 C at one ss_cold draw (BR5 below); pending (key temp_error_tight) |
| The planted circuit fault q2_area_ratio: Q2 in lt_bjt drawn with m = 8, so ΔVBE falls to the drop on R_c, and the extracted ΔVBE carries it into model_temp | its [[fault]] on temp_error_typ (model_temp, nominal devices, every corner) | caught: temp_error_typ reads 65.0028 C (at most 3), worst at tt (.ci/run at commit 26e18f6, faults group). A milder slip was tried first: one of the eight mirror units off, so ΔVBE is (kT/q) ln 7, 6.4 % short. It moved err_c at tt only from 0.76 to 1.75 C, under the row (a patched copy, `signoff sim ... model_temp --corner tt --samples 0`, build/fault_tt). For a ratio a few % off, the guard is the dvbe row (1 %), not the model |

### The logic: calibration arithmetic, CODE, VALID, recalibration

| Item | Figure | Run |
|---|---|---|
| logic_tb (C16 and CODE against model/calibration.py over 14,076 vectors, 10,800 random; 15 sequence cases) | 0 failures | `signoff sim signoff/letherm.toml logic_tb logic_reset --corner tt --out build/sim_logic` |
| logic_reset (Icarus, every flip-flop x until reset: rst_n at power-up, in mid-conversion, during the arithmetic, a 100 ns pulse; N = 64 and N = 1024) | 0 unknown samples | same |
| Planted faults half_step_sign / one_pass_dropped / uncounted_reset_cycle | logic_tb 12,729 / 27,916 / 20,591 failures | build/faults_logic (half_step_sign and uncounted_reset_cycle through `signoff run --only faults` on a copy of the configuration with the logic's three faults, stopped in its clean whole-spec run; one_pass_dropped by signoff's own item command on a patched copy) |
| conv64 at tt: the logic's CODE of the run (D_c = 29, hb = 1, TRIM = 5 on its test pins) against model.calibration's CODE of the model's count | code 30, model_code 30, code_err 0 (nominal; 30 to 32 over the 4 samples, code_err 0); count_err 0, estimate_err 0.217 mV | `signoff sim signoff/letherm.toml conv64 --corner tt --out build/conv64_rtl` |
| idd at tt with the logic's new ports | 120.78 uA | `signoff sim signoff/letherm.toml idd --corner tt --out build/idd_rtl` |

## Findings of the review of the built sensor (BR1 to BR7)

One row for each finding of the design review's "Review of the built sensor". "CI" is the
`.ci/run` on a clean clone at commit cc8336c, 3625 s (faults group: 7 of 7 planted faults caught) (its `make test`: `signoff run signoff/integ_core.toml` SIGNOFF PASS; `signoff run signoff/letherm.toml` with every row met but supply_shift at ss_cold, now pending; run folder
`build/signoff/letherm/`); other runs name their commit and folder. Figures at three corners are
tt / ss_cold / ff_hot.

| Id | Finding, in short | Test or run that covers it | Status |
|---|---|---|---|
| BR1 | The two shift-add passes leave k³·D₁ (up to 1 code at \|k\| = 0.12) where the drawn offsets give \|k\| ≈ 0.08 to 0.1 | A third serial pass, C = k·D₁·(1 − k + k²), in letherm_cal, model/calibration.py (correction16) and the logic bench's vectors; tests/test_model.py checks it against k·D₁/(1 + k) for every D_c with \|k\| ≤ 0.12 at N = 1024 (error within k⁴·D₁/(1 + k), less than 1/16 below it); the project's row model_cal_stress (model_cal with an OTA offset of ±5.4 and ±7.3 mV, 3σ and 4σ of the drawn spread, added to each corner's nominal draw); the planted fault third_pass_dropped (the third pass dropped in the logic, the model's arithmetic and the bench's reference alike, so logic_tb agrees) | met: logic_tb 0 failures over 25,558 vectors (10,800 random, 8,212 in a sweep of D_c and D₁) and 16 sequence cases (`make logic_tb` at commit 540ab77). model_cal_stress 0.560 / 0.515 / 0.564 codes at worst (row ≤ 1; CI). The fault is caught: model_cal_stress 1.62 to 1.76 codes at ±7.3 mV, every corner (a patched copy at commit de948d5, `signoff sim ... model_cal --samples 0 --at ota_add_mv=-7.3,7.3`, build/fault_tpd in a scratch tree; and CI's faults group: model_cal_stress 1.765 codes at ff_hot, +7.3 mV, 6 of its 12 points over 1 code). The spread: the OTA's offset at its input over model_cal's 20 draws at tt has σ = 1.74 mV (CI). Over 20 draws at tt with +7.3 mV added on top of each draw's own offset, 19 read 0.27 to 0.99 codes and one 1.47 codes, whose own +3.0 mV makes 10.3 mV in all, 5.7σ (model branch, commit 03a66f5, build/final_mcal_stress_tt) |
| BR2 | Two models: the 64-cycle runs checked charge_balance.run (drawn ratios, no C_p, settling, slewing), the temperature rows converter.run; Q_inj read two ways | run64's prediction is model.converter.run (noise off) with its own session's extraction (the extracted core's ratios and C_p, A0, GBW, slew rate, the offsets, the comparator's offset and Q_inj); the transfer equation in one place, model.charge_balance.conserve. Q_inj read alike by both benches (benches/afe_terms.py): lt_phases from the clock pin at 1 us, the comparator powered, the held cycles read in phi2 at reltol 2e-5, every phase's switch states checked. conv_count, conv_estimate and cal_offset then judge the model that the temperature rows use | met: conv_count 0 / 0 / 0 counts, conv_estimate 0.077 / 0.106 / 0.048 mV, cal_offset 0.150 / 0.161 / 0.144 mV worst of 4 draws (CI). One Q_inj a corner, Q_inj/C_V at 25 C, nominal: −0.023 / −0.043 / +0.122; at the corner's own temperature (25 / −40 / 85 C) the model runs read −0.023 / −0.116 / +0.181 mV and conv64's session −0.015 / −0.129 / +0.174 mV, within 13 µV of each other mV (model_temp in CI's temp_error_typ). The two benches on one draw (tt, nominal, model branch at commit 600b707, build/final_tt2): conv64's and cal64's injection run −0.0021 mV, model_cal's −0.0111 mV, within 9 µV. Held cycles whose transfers move other switches (the bit changed within them) read another Q_inj: 0.12 mV apart in cal64 at tt, sample 2 (build/merged_run64_tt at ebfb716's tree); they are grouped by the switches they move and weighed alike (afe_terms.agree) |
| BR3 | Q_inj, the comparator's offset and the slew rate read at the corner's temperature only | model_extract reads them at −40, 25 and 85 C, as A0 and GBW, and the model interpolates them (model.converter.Part over temperature); model_cal's sweep −40 → 85 → −40 C and model_temp's readings carry their drift | met: every model run prints them at the three temperatures; at tt, nominal, Q_inj/C_V −0.107 / −0.023 / +0.036 mV and the comparator's offset 0.009 / 0.009 / 0.009 (the search's resolution is 0.0195 mV) mV at −40 / 25 / 85 C (CI). The first cut's −40 C reading failed on 2 of 20 draws (−223 mV, a flip-flop of lt_phases flipping in a 20 ns step at reltol 1e-4); fixed by the tolerance and the phase check (docs/failures.md, "The model's extraction") |
| BR4 | No stated duty range; a shorter phi1 leaves the vcm_s buffer unsettled at ss_cold | The datasheet states 45 to 55 % duty and 1 MHz ±4 %; the vcm_s buffer scaled 2.5 times (lt_bias) so that it settles within t1's 422 ns at 45 % and 1.04 MHz; rows at the ends, every corner: clk_runs_duty, clk_glitches_duty, clk_phase_duty (clk_sweep at 45 and 55 %, 1.04 MHz, 5 kΩ, 100 ns), vcms_residue_duty (45 %, 1.04 MHz), and clk_bits' rows at 45 and 55 % | met: clk_phase_duty 409.5 / 404.0 / 412.9 ns (row ≥ 400), no bad run or glitch; vcms_residue_duty 0.12 / 4.38 / 0.10 µV (row ≤ 10); clk_bits 0 at every point (CI). ±5 % was tried and left phi2 at 399.85 ns at ss_cold, 55 %; the tolerance is ±4 % (docs/failures.md, "The clock's duty cycle and the vcm_s buffer"). idd rose to 167.2 µA at tt (row ≤ 220). The scaled buffer broke supply_shift at ss_cold: 0.382 C at −40 C, one draw of 36 (row 0.3 C; 0.258 / 0.382 / 0.226 C, against 0.125 / 0.211 / 0.127 C before); pending, not analysed yet (docs/failures.md, "The vcm_s buffer's scaling and the supply") |
| BR5 | Quantisation ±2 codes (1.3 C) where ±0.65 C was budgeted; stretch bar 1.5 C missed | The half step bs_N+1 on every conversion (letherm_code's D_corr16 = 16·D + 4 − 8·hb − C16); TRIM16 in sixteenths and one rounding; the tester's trim from the 25 C reading's D_corr16 (the read-out dcorr; model.calibration.trim16_for); temp_error_tight at every corner over 20 draws | temp_error met: 1.095 / 1.750 / 1.095 C (row ≤ 3 C; CI). temp_error_tight (stretch) missed at ss_cold: 1.095 / 1.750 / 1.095 C, one draw of 60 over 1.5 C (ss_cold, sample 12) (CI); quantisation term at worst 0.69 / 0.60 / 0.64 (it was 1.14 / 1.19 / 1.03 C at commit 26e18f6) C. The largest term at the worst draw is the ideal converter's (its VBE and ΔVBE after a one-point trim), not quantisation; two levers recorded, the residue not tried (docs/failures.md, "The reading's quantisation"); pending |
| BR6 | The locked temperature rows drew at tt only | Lock copied again (temp_error and temp_error_tight at tt, ss_cold and ff_hot over 20 samples); the project's stand-in rows removed (commit 85838b5) | met: `signoff lock` in CI; the rows run at every corner (CI) |
| BR7 | The 64-cycle runs' solver settings were not shown to hold over the clock range (a latch flip at 3.3 kΩ, 80 ns, ff_hot) | benches/clock.py: the clock pin's source and the settings in one place; CHOSEN writes the clock as a PWL with a breakpoint every 2 ns across each edge and a 20 ns largest step elsewhere; run64 and clk_bits take it, and the logic is clocked from the same pin. clk_bits (lt_phases, lt_comp and the logic at N = 4 from the pin, 11 cycles, against the same run at 1 ns and reltol 1e-5): rows clk_bits_differ, clk_latch_flips, clk_bits_count at the slow edge (5 kΩ, 100 ns, 45 %, 1.04 MHz) and _fast at the fast edge (0.5 kΩ, 10 ns, 55 %, 1.04 MHz), every corner | met: 0 bits that differ, 0 latch flips, 0 miscounted runs at every point (CI). BR7's own case with the chosen settings: conv64 at ff_hot, 3.3 kΩ, 80 ns, count_err 0, estimate error 0.035 mV (commit a986c3d, build/br7_conv64_chosen_ff); with the old settings clk_bits shows 3 flips there (build/clkbits_today_ff_b). Cost at the nominal clock: 846 s against 864 s of CPU for conv64 at tt |

CI's time: the run at cc8336c took 3625 s, past the hour; the clock rows' 10 ns edges at 5 kΩ went
to `make clk_grid` after it (docs/failures.md, "CI's time with the three passes, the one model and
the clock's range"). `make clk_grid` at commit a165497 (build/clk_grid): the clock rows at 0.5 kΩ
with 10 and 100 ns edges, 50 % and 1 MHz, every corner: no bad run or glitch, shortest phase 471.3
ns, non-overlap 8.70 to 9.62 ns, early 3.57 to 4.17 ns, P1D 37.3 ns at worst, the 5 kΩ figures within
0.01 ns.

Small repairs of the same issue: `xschem/xschemrc` takes sky130A when PDK is unset (README,
tools); the comparator's offset is found by a successive approximation to 19.5 µV (afe_terms),
and the datasheet gives that resolution.

## Findings against the documents

| Id | Finding, in short | Test or run that covers it | Status |
|---|---|---|---|
| D1 | integ_gain and A0 called the OTA's dc gain, though read with the + input driven (common-mode response included); logic power given twice | none: a document fault (benches/integ_loop.py's A0 reading) | corrected: what is read, one power figure |
