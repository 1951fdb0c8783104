# Letherm

Letherm is an on-die BJT temperature sensor IP for SKY130 microcontrollers. A
sky130 pnp_05v5 pair biased at a 1:8 current ratio gives VBE and ΔVBE; a
first-order incremental switched-capacitor converter balances −VBE against
α·ΔVBE (α = C_A/C_V = 11) for 1024 cycles of a 1 MHz clock, and its count D
gives a 10-bit temperature code from −40 to 85 C. It runs from 1.62 to 1.98 V
on the 1.8 V devices, cancels its own offset at every power-up by one
calibration conversion, and takes a one-point digital trim at 25 C.

This edition is the whole sensor. Every analog block is on transistors, and
there is a bench for each row of the specification. The integrator core
(`integ_core`: the OTA, the seven switches and the unit-capacitor array) is
drawn in Magic, DRC- and LVS-clean, extracted, and simulated in place of its
schematic in every bench; the other blocks are simulated from their schematics.

The logic `letherm_ctrl` holds the sequencer, the calibration arithmetic (two
serial shift-add passes), the 12-bit trim, CODE, VALID and recalibration. It is
placed and routed on sky130hd with OpenROAD-flow-scripts.

The behavioural model runs the full 1024-cycle conversions over -40 to 85 C.
Each model run extracts its parameters from the circuit at its own corner and
mismatch draw, and the model judges the temperature rows: the calibrated offset
within ±1 code, and a temperature error within ±3 C after the one-point trim.

## Block diagram

```
 CLK ──► lt_phases ── phi1, phi2, switch enables t1 t2 v1 v0 a1 a2 rs (+ complements)
 (1 MHz,  ▲  ▲  ▲                   │
 1 kΩ,    │  │  bs                  ▼
 20 ns)   │  │        ┌─────────── integ_core ───────────────┐
 cal ─────┘  │        │ lt_caps: C_V = 2Cu, C_A = 22Cu,        │
 rst_int ────┘        │          C_I = 16Cu, dummies           │
  (latched on CLK↑)   │ lt_tg bottom-plate switches            │── vint ─► lt_comp ─► bs
 lt_bias ─► lt_bjt ──►│   (vbe1, vbe2, ground)                 │   vcm ──►(inp = vcm,
  │ vbp    vbe1, vbe2 │ lt_tg top-plate switches (vcm_s / vg)  │          inn = vint)
  │ vcm (quiet) ─────►│ lt_ota (two-stage Miller, + input=vcm) │
  │ vcm_s (buffered) ►└────────────────────────────────────────┘   letherm_ctrl (SystemVerilog):
  └─ start-up                                                     wait, calibration, conversions, D, D_c
```

## Results

Every figure comes from `.ci/run` on a clean clone at commit cc8336c (3625 s on this
machine's 8 cores). Its `make test` gave SIGNOFF PASS for `signoff run signoff/integ_core.toml`;
`signoff run signoff/letherm.toml` failed one row, supply_shift at ss_cold (0.382 C against 0.3 C,
one draw at -40 C), which is now on the pending list, so the same run with this list reads SIGNOFF
OPEN. The run folder is `build/signoff/letherm/`, with `spec/table.md` and `spec/values.csv` there.
Each corner's figure is the worst over what the row runs there: mismatch samples, temperatures,
clock points, kicks. The table is made by
`python3 docs/row_table.py` from that run. Corners:
- tt: 1.80 V, 25 C
- ss_cold: ss, 1.62 V, -40 C, R and C high
- ff_hot: ff, 1.98 V, 85 C, R and C low

| Row | Figure | Limit | tt | ss_cold | ff_hot | Simulated | Status |
|---|---|---|---|---|---|---|---|
| integ_gain | integ_loop.gain_db | ≥ 60 dB | 77.77 | 85.45 | 76.54 | extracted | met |
| integ_pm | integ_loop.pm_deg | ≥ 55 deg | 73.47 | 82.38 | 63.17 | extracted | met |
| integ_settle | integ_settle.settle_ns | ≤ 250 ns | 148.4 | 224 | 113.6 | extracted | met |
| dvbe | dvbe.err_pct | ≤ 1 % | 0.4675 | 0.5318 | 0.5139 | schematic | met |
| conv_count | conv64.count_err | ≤ 1 counts | 0 | 0 | 0 | extracted | met |
| conv_estimate | conv64.estimate_err_mv | ≤ 1 mV | 0.07742 | 0.1059 | 0.04826 | extracted | met |
| startup | startup.t90_us | ≤ 20 us | 13.54 | 15.47 | 12.19 | extracted | met |
| cal_offset | cal64.offset_err_mv, 4 samples | ≤ 0.5 mV | 0.1501 | 0.1608 | 0.1442 | extracted | met |
| model_cal | model_cal.cal_offset_codes, 20 samples | ≤ 1 codes | 0.5193 | — | — | model | met |
| model_uncal (stretch) | model_cal.uncal_offset_codes, 20 samples | reported | 42.55 | — | — | model | reported |
| temp_error | model_temp.err_c, 20 samples | ≤ 3 C | 1.095 | 1.75 | 1.095 | model | met |
| idd | idd.idd_ua | ≤ 220 uA | 167.2 | — | — | extracted | met |
| noise_resolution (stretch) | noise.res_c | ≤ 0.1 C | 0.02237 | 0.01791 | 0.02574 | extracted | met |
| temp_error_tight (stretch) | model_temp.err_c, 20 samples | ≤ 1.5 C | 1.095 | 1.75 | 1.095 | model | missed (stretch) |
| model_cal_stress | model_cal.cal_offset_codes | ≤ 1 codes | 0.5602 | 0.515 | 0.5635 | model | met |
| clk_runs | clk_sweep.bad_runs | ≤ 0 runs | 0 | 0 | 0 | extracted | met |
| clk_glitches | clk_sweep.glitches | ≤ 0 glitches | 0 | 0 | 0 | extracted | met |
| clk_phase | clk_sweep.min_phase_ns | ≥ 400 ns | 476.8 | 471.3 | 480.2 | extracted | met |
| clk_nonoverlap | clk_sweep.nonoverlap_min_ns | ≥ 5 ns | 9.02 | 9.588 | 8.699 | extracted | met |
| clk_nonoverlap_max | clk_sweep.nonoverlap_max_ns | ≤ 20 ns | 9.044 | 9.62 | 8.722 | extracted | met |
| clk_early | clk_sweep.early_min_ns | ≥ 3 ns | 3.747 | 4.108 | 3.569 | extracted | met |
| clk_early_max | clk_sweep.early_max_ns | ≤ 5 ns | 3.792 | 4.173 | 3.607 | extracted | met |
| clk_p1d | clk_sweep.p1d_min_ns | ≥ 30 ns | 39.34 | 41.75 | 37.28 | extracted | met |
| clk_runs_duty | clk_sweep.bad_runs | ≤ 0 runs | 0 | 0 | 0 | extracted | met |
| clk_glitches_duty | clk_sweep.glitches | ≤ 0 glitches | 0 | 0 | 0 | extracted | met |
| clk_phase_duty | clk_sweep.min_phase_ns | ≥ 400 ns | 409.5 | 404 | 412.9 | extracted | met |
| clk_bits_differ | clk_bits.bits_differ | ≤ 0 bits | 0 | 0 | 0 | schematic | met |
| clk_latch_flips | clk_bits.latch_flips | ≤ 0 cycles | 0 | 0 | 0 | schematic | met |
| clk_bits_count | clk_bits.count_mismatch | ≤ 0 runs | 0 | 0 | 0 | schematic | met |
| clk_bits_differ_fast | clk_bits.bits_differ | ≤ 0 bits | 0 | 0 | 0 | schematic | met |
| clk_latch_flips_fast | clk_bits.latch_flips | ≤ 0 cycles | 0 | 0 | 0 | schematic | met |
| clk_bits_count_fast | clk_bits.count_mismatch | ≤ 0 runs | 0 | 0 | 0 | schematic | met |
| flow_setup_slow | logic_flow.setup_slack_slow_ns | ≥ 0 ns | 274.4 | — | — | layout (sky130hd) | met |
| flow_hold_slow | logic_flow.hold_slack_slow_ns | ≥ 0 ns | 0.16 | — | — | layout (sky130hd) | met |
| flow_setup_fast | logic_flow.setup_slack_fast_ns | ≥ 0 ns | 293.5 | — | — | layout (sky130hd) | met |
| flow_hold_fast | logic_flow.hold_slack_fast_ns | ≥ 0 ns | 0.101 | — | — | layout (sky130hd) | met |
| flow_drc | logic_flow.drc_violations | ≤ 0 violations | 0 | — | — | layout (sky130hd) | met |
| flow_antenna | logic_flow.antenna_violations | ≤ 0 nets | 0 | — | — | layout (sky130hd) | met |
| vcms_pm | vcms_loop.pm_deg | ≥ 55 deg | 62.72 | 66.31 | 60.27 | extracted | met |
| vcms_residue | vcms_kick.residue_uv | ≤ 10 uV | 0.1002 | 0.9311 | 0.08691 | extracted | met |
| vcms_residue_duty | vcms_kick.residue_uv | ≤ 10 uV | 0.1225 | 4.384 | 0.103 | extracted | met |
| startup_mismatch | startup_short.t90_us, 4 samples | ≤ 20 us | 13.55 | 15.42 | 12.17 | extracted | met |
| temp_error_typ | model_temp.err_c | ≤ 3 C | 0.5489 | 0.8587 | 0.8742 | model | met |
| logic_tb | logic_tb.failures | ≤ 0 failures | 0 | — | — | RTL | met |
| logic_reset | logic_reset.unknown_outputs | ≤ 0 samples | 0 | — | — | RTL | met |
| supply_shift | supply.shift_c, 4 samples | ≤ 0.3 C | 0.2579 | 0.3818 | 0.2261 | extracted | missed |

Beside the table:
- integ_gain is read with the OTA's + input driven and the loop closed, so it includes the OTA's
  common-mode response and is not its differential gain (the datasheet, "Every row of the
  specification").
- The temperature code: the datasheet's transfer T = B + A·CODE/1024 (A = 670.24 K, B = −282.63 C). The trim at 25 C (TRIM16, from the 25 C reading's D_corr16) gives CODE 470 there.
- The logic: 25,558 vectors and 16 sequences in logic_tb (the three-pass calibration, D_corr16 with each conversion's half step, TRIM16), 0 failures; the Icarus reset test finds 0 unknown outputs; the flow routes it on sky130hd with positive slack at the slow and fast corners, 0 DRC and 0 antenna violations (2365 cells, 25.3 uW at 1 MHz).
- The planted faults no_rc, uncounted_reset_cycle, half_step_sign, one_pass_dropped, third_pass_dropped, q2_area_ratio and vcms_weak_buffer each failed their row in the same run (faults group, 7 of 7).
- Outside CI (recorded in docs/review.md): conv64 over 4 mismatch draws at tt (`make conv_samples`), model_cal over 20 draws at ss_cold and ff_hot (`make model_corners`) and the clock rows at the other corners of the clock source's range (`make clk_grid`).
- Pending (signoff/pending, printed by CI): the stretch row temp_error_tight (1.75 C at one ss_cold draw, 1.5 C bar) and supply_shift at ss_cold, which the vcm_s buffer's scaling for the duty cycle's ends (design review BR4) pushed over its 0.3 C.

## Commands

Run a conversion at typical (the sensor's main job: a 64-cycle conversion of
the whole front end on transistors, with the logic in Verilator through
ngspice's d_cosim, against the model):

    make conversion

Run the tests (pytest of the model and the cosim wrapper, the Verilator logic
bench, the logic's reset test in Icarus, then every row of the specification
through `signoff run`):

    make test

Both build what they need (the xschem netlists, the cosim library). While
designing, `make sim B=<bench> C=<corner>` runs one bench at one corner. Outside CI,
`make conv_samples` and `make model_corners` run the rows over mismatch of
`signoff/sweeps.toml`, `make clk_grid` the clock rows at the clock source's 0.5 kΩ end,
`make crossings` the corners' crossings, and `make flow` the logic's flow alone;
docs/review.md keeps what they gave.

## Tools the project needs

ngspice (45, with XSPICE d_cosim and `vlnggen`), xschem, Verilator, Icarus
Verilog (`iverilog -g2012`, the reset test), Magic (the
layout script, the flow's full DRC and, through signoff, DRC and extraction), netgen
(LVS, through signoff), KLayout (the layout's PNG, the flow's DRC), Yosys with
read_slang and OpenROAD-flow-scripts (`$FLOW_HOME`: the logic's flow on sky130hd), the sky130A kit under `$PDK_ROOT`
(`xschem/xschemrc` reads `$PDK` and takes sky130A when it is unset), Python 3
with numpy, scipy, matplotlib and pytest, GNU make, and `signoff`, the machine's
sign-off command: it judges every row of the specification from
`signoff/letherm.toml` (which includes the locked `signoff/letherm.limits.toml`)
and the drawn core from `signoff/integ_core.toml`. Only a last line of SIGNOFF
PASS is signed off; SIGNOFF OPEN means that all that fails is listed, with its
reason, in `signoff/pending`, which CI prints.

## Files

- `xschem/` the leaves (lt_bias, lt_bjt, lt_ota, lt_tg, lt_caps, lt_comp,
  lt_phases) and their symbols; `letherm_leaves.sch` is the sheet that is
  netlisted hierarchically into `build/xschem/letherm_leaves.spice`. lt_phases
  uses the kit's sky130_fd_sc_hd cells (its xschem symbols, `sky130_stdcells`);
  signoff takes each cell's subcircuit from the kit's SPICE, and a hand-run deck
  includes `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`.
- `layout/` the drawn core: `integ_core.tcl` (Magic), `parasitics.py` (ratios
  and wiring capacitance from the extraction), `png.py` (the PNG).
- `spice/` the levels above: `integ_core.spice` (OTA, switches, capacitors:
  the drawn block's schematic), `letherm_afe.spice` (all analog blocks),
  `letherm_logic.spice` (the logic through d_cosim, for benches).
- `rtl/` the sequencer `letherm_ctrl.sv`, its calibration arithmetic
  `letherm_cal.sv` (C in three serial shift-add passes) and `letherm_code.sv`
  (D_corr16 with each conversion's half step, CODE with TRIM16 in one rounding and
  saturation), the d_cosim wrapper `letherm_cosim.sv`, the
  Verilator logic bench `tb_letherm_ctrl.sv` (with its vectors from
  `model/cal_vectors.py`) and the Icarus reset test `tb_reset.sv`.
- `tests/faults/` deliberate test bugs that `signoff run` plants in a copy of
  the project (R_c cut, design review B1; the reset cycle's bit uncounted, L1;
  the half step's sign flipped, O2; two of the three shift-add passes dropped, O4; the
  third pass dropped, BR1; Q2 drawn with m = 8, the model's circuit fault; the vcm_s
  buffer's weak tail, FC5): each must fail its row.
- `benches/clock.py` the clock pin's source (frequency, duty, edge time, source resistance) and
  the 64-cycle runs' solver settings (design review BR7), in one place; `clk_bits.py` the short
  bench that shows those settings hold over the clock range (lt_phases, lt_comp and the logic
  from the pin, against a 1 ns, reltol 1e-5 run).
- `benches/` ngspice decks and command benches, `model/` the Python model,
  `tests/` pytest, `signoff/` the sign-off configuration and the pending list,
  `docs/` the review table, design failures and datasheet with its plots and their
  generators (`plots.py`, `model_plots.py`, `noise_plots.py`, `vcms_plots.py`).
- `model/` the Python model: `charge_balance.py` (the transfer equation, in one
  place, and the readings of count and residue), `converter.py` (the converter cycle
  by cycle with settling, slewing, kT/C noise and the comparator: the one model that
  the temperature rows and the 64-cycle transistor runs both judge), `calibration.py` (the logic's arithmetic, bit for
  bit, and the recalibration rule), `transfer.py` (CODE to temperature, and the fit of
  its constants), `cal_vectors.py` (the logic bench's vectors).
- `benches/model_extract.py` the model's parameters in one ngspice session of the front end a run (and the comparator's offset in a short deck of its own);
  `afe_terms.py` the readings that it and run64 share (Q_inj over held transfers with
  lt_phases from the clock pin, the comparator's offset, the slew rate, the extracted
  capacitors);
  `model_cal.py`, `model_temp.py` the model benches; `noise.py` the noise estimate;
  `logic_flow.py` the flow's figures.
- `flow/` the ORFS configuration of letherm_ctrl (config, SDC, corners, report and
  Magic DRC scripts); `make flow` runs it into build/flow.
