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

Every figure comes from `.ci/run` on a clean clone at commit 26e18f6 (3414 s on this
machine's 8 cores). Its `make test` gave SIGNOFF PASS for `signoff run signoff/integ_core.toml`
and SIGNOFF PASS for `signoff run signoff/letherm.toml`; the run folder is `build/signoff/letherm/`,
with `spec/table.md` and `spec/values.csv` there. Each corner's figure is the worst over what the
row runs there: mismatch samples, temperatures, clock points. The table is made by
`python3 docs/row_table.py` from that run. Corners:
- tt: 1.80 V, 25 C
- ss_cold: ss, 1.62 V, -40 C, R and C high
- ff_hot: ff, 1.98 V, 85 C, R and C low

| Row | Figure | Limit | tt | ss_cold | ff_hot | Simulated | Status |
|---|---|---|---|---|---|---|---|
| integ_gain | integ_loop.gain_db | ≥ 60 dB | 77.77 | 85.45 | 76.54 | extracted | met |
| integ_pm | integ_loop.pm_deg | ≥ 55 deg | 73.49 | 82.4 | 63.2 | extracted | met |
| integ_settle | integ_settle.settle_ns | ≤ 250 ns | 145.5 | 222.4 | 110.5 | extracted | met |
| dvbe | dvbe.err_pct | ≤ 1 % | 0.4675 | 0.5318 | 0.5139 | schematic | met |
| conv_count | conv64.count_err | ≤ 1 counts | 0 | 0 | 0 | extracted | met |
| conv_estimate | conv64.estimate_err_mv | ≤ 1 mV | 0.2161 | 0.1354 | 0.1664 | extracted | met |
| startup | startup.t90_us | ≤ 20 us | 12.77 | 14.2 | 11.52 | extracted | met |
| cal_offset | cal64.offset_err_mv, 4 samples | ≤ 0.5 mV | 0.286 | 0.3257 | 0.3048 | extracted | met |
| model_cal | model_cal.cal_offset_codes, 20 samples | ≤ 1 codes | 0.718 | — | — | model | met |
| model_uncal (stretch) | model_cal.uncal_offset_codes, 20 samples | reported | 45.51 | — | — | model | reported |
| temp_error | model_temp.err_c, 20 samples | ≤ 3 C | 1.562 | — | — | model | met |
| idd | idd.idd_ua | ≤ 220 uA | 120.8 | — | — | extracted | met |
| noise_resolution (stretch) | noise.res_c | ≤ 0.1 C | 0.02296 | 0.01836 | 0.02647 | extracted | met |
| temp_error_tight (stretch) | model_temp.err_c, 20 samples | ≤ 1.5 C | 1.562 | — | — | model | missed (stretch) |
| clk_runs | clk_sweep.bad_runs | ≤ 0 runs | 0 | 0 | 0 | extracted | met |
| clk_glitches | clk_sweep.glitches | ≤ 0 glitches | 0 | 0 | 0 | extracted | met |
| clk_phase | clk_sweep.min_phase_ns | ≥ 400 ns | 476.8 | 471.3 | 480.2 | extracted | met |
| clk_nonoverlap | clk_sweep.nonoverlap_min_ns | ≥ 5 ns | 9.02 | 9.588 | 8.699 | extracted | met |
| clk_nonoverlap_max | clk_sweep.nonoverlap_max_ns | ≤ 20 ns | 9.044 | 9.62 | 8.722 | extracted | met |
| clk_early | clk_sweep.early_min_ns | ≥ 3 ns | 3.747 | 4.108 | 3.569 | extracted | met |
| clk_early_max | clk_sweep.early_max_ns | ≤ 5 ns | 3.792 | 4.173 | 3.607 | extracted | met |
| clk_p1d | clk_sweep.p1d_min_ns | ≥ 30 ns | 39.34 | 41.75 | 37.28 | extracted | met |
| flow_setup_slow | logic_flow.setup_slack_slow_ns | ≥ 0 ns | 275.3 | — | — | layout (sky130hd) | met |
| flow_hold_slow | logic_flow.hold_slack_slow_ns | ≥ 0 ns | 0.533 | — | — | layout (sky130hd) | met |
| flow_setup_fast | logic_flow.setup_slack_fast_ns | ≥ 0 ns | 293.8 | — | — | layout (sky130hd) | met |
| flow_hold_fast | logic_flow.hold_slack_fast_ns | ≥ 0 ns | 0.126 | — | — | layout (sky130hd) | met |
| flow_drc | logic_flow.drc_violations | ≤ 0 violations | 0 | — | — | layout (sky130hd) | met |
| flow_antenna | logic_flow.antenna_violations | ≤ 0 nets | 0 | — | — | layout (sky130hd) | met |
| vcms_pm | vcms_loop.pm_deg | ≥ 55 deg | 63.04 | 66.32 | 60.53 | extracted | met |
| vcms_residue | vcms_kick.residue_uv | ≤ 10 uV | 0.421 | 4.423 | 0.3707 | extracted | met |
| startup_mismatch | startup_short.t90_us, 4 samples | ≤ 20 us | 12.74 | 14.12 | 11.44 | extracted | met |
| temp_error_typ | model_temp.err_c | ≤ 3 C | 0.8587 | 0.8587 | 0.7602 | model | met |
| temp_error_corners | model_temp.err_c, 20 samples | ≤ 3 C | — | 1.513 | 1.292 | model | met |
| temp_error_tight_corners (stretch) | model_temp.err_c, 20 samples | ≤ 1.5 C | — | 1.513 | 1.292 | model | missed (stretch) |
| logic_tb | logic_tb.failures | ≤ 0 failures | 0 | — | — | RTL | met |
| logic_reset | logic_reset.unknown_outputs | ≤ 0 samples | 0 | — | — | RTL | met |
| supply_shift | supply.shift_c, 4 samples | ≤ 0.3 C | 0.1249 | 0.2114 | 0.127 | extracted | met |

Beside the table:
- The temperature code: the datasheet's transfer T = B + A·CODE/1024 (A = 670.24 K, B = −282.63 C). The trim at 25 C gives CODE 470 there.
- The logic: 14,076 vectors and 15 sequences in logic_tb, 0 failures; the Icarus reset test finds 0 unknown outputs; the flow routes it on sky130hd with positive slack at the slow and fast corners, 0 DRC and 0 antenna violations (1708 cells, 20.8 uW at 1 MHz).
- The planted faults no_rc, uncounted_reset_cycle, half_step_sign, one_pass_dropped, q2_area_ratio and vcms_weak_buffer each failed their row in the same run (faults group).
- Outside CI (signoff/sweeps.toml, recorded in docs/review.md): conv64 over 4 mismatch draws at tt (`make conv_samples`) and model_cal over 20 draws at ss_cold and ff_hot (`make model_corners`, worst 0.694 / 0.744 codes).
- The stretch row temp_error_tight (1.5 C) is missed, and stays on the pending list with its figure.

## The drawn integrator core

![integ_core layout](docs/integ_core_layout.png)

`layout/integ_core.tcl` (`make layout`) places the kit's own devices with Magic's
sky130 generators and wires them: the 40-unit cap_mim_m3_1 array in a common-centroid
pattern inside a ring of 30 dummies (C_V 2, C_A 22, C_I 16 units), the OTA with its
input pair in a two-row common centroid and its mirror interleaved (D A B B A D), a
shorted dummy at each row's end, the Miller capacitor and nulling resistor beside
the second stage, and the seven transmission gates beside the array. Its own
sign-off, `signoff run signoff/integ_core.toml` (drc, lvs, pex, the locked row integ_pm
on the extracted core, and the planted layout fault ca_unit_on_cv that lvs must catch),
gave SIGNOFF PASS in the same run.

| | |
|---|---|
| Area | 14 924 um² |
| C_A/C_V (drawn 11) | 10.997, −0.03 % at every corner |
| C_I/C_V (drawn 8) | 8.045 / 8.039 / 8.052 at tt / ss_cold / ff_hot (+0.56 / +0.48 / +0.64 %) |
| Wiring capacitance on vg | 104.8 fF (46.5 fF of it to vint) |
| Wiring capacitance on top | 96.6 fF (58.9 fF of it to C_A's bottom plate) |

Ratios and wiring capacitances are read from the run's extracted netlist by
`python3 layout/parasitics.py build/signoff/letherm/netlists/integ_core.spice`; the PNG
is made by `klayout -zz -r layout/png.py -rd gds=build/layout/integ_core.gds -rd
out=docs/integ_core_layout.png`.

`signoff/pending` lists every row not met and every part not built, with its
reason; the datasheet (`docs/datasheet.md`) has the block figures and plots;
`docs/review.md` the design review's findings with the runs that cover them.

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
