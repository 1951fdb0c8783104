# Letherm

Letherm is an on-die BJT temperature sensor IP for SKY130 microcontrollers. A
sky130 pnp_05v5 pair biased at a 1:8 current ratio gives VBE and ΔVBE; a
first-order incremental switched-capacitor converter balances −VBE against
α·ΔVBE (α = C_A/C_V = 11) for 1024 cycles of a 1 MHz clock, and its count D
gives a 10-bit temperature code from −40 to 85 C. It runs from 1.62 to 1.98 V
on the 1.8 V devices, cancels its own offset at every power-up by one
calibration conversion, and takes a one-point digital trim at 25 C.

This edition: every analog block on transistors, the sequencer logic, a bench
for each transistor row of the specification, and the integrator core
(`integ_core`: the OTA, the seven switches and the unit-capacitor array) drawn
in Magic, DRC- and LVS-clean, extracted, and simulated in place of its
schematic in every bench. The other blocks are simulated from their
schematics. The calibration arithmetic, trim, CODE and VALID come in a later
issue.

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

Every figure is on the extracted integrator core (capacitance) with the other blocks
from their schematics, from `.ci/run` on a clean clone at commit 6050e43 (its `make test`) (its `signoff run
signoff/letherm.toml`, SIGNOFF OPEN: all that fails is on the pending list; run folder
`build/signoff/letherm/`, `spec/table.md` and `spec/values.csv` there). Corners: tt
(1.80 V, 25 C), ss_cold (ss, 1.62 V, -40 C, R and C high), ff_hot (ff, 1.98 V, 85 C,
R and C low).

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| integ_gain | integ_loop.gain_db | ≥ 60 dB | 77.8 | 85.5 | 76.5 | met |
| integ_pm | integ_loop.pm_deg | ≥ 55 deg | 73.5 | 82.4 | 63.2 | met |
| integ_settle | integ_settle.settle_ns | ≤ 250 ns | 145.5 | 222.4 | 110.5 | met |
| dvbe | dvbe.err_pct, worst of -40/25/85 C | ≤ 1 % | 0.468 | 0.532 | 0.514 | met |
| conv_count | conv64.count_err | ≤ 1 | 0 | 0 | 0 | met |
| conv_estimate | conv64.estimate_err_mv | ≤ 1 mV | 0.213 | 0.138 | 0.163 | met |
| startup | startup.t90_us | ≤ 20 us | 12.77 | 14.20 | 11.52 | met |
| cal_offset | cal64.offset_err_mv, worst of 4 samples | ≤ 0.5 mV | 0.291 | 0.330 | 0.331 | met |
| model_cal | model_cal.cal_offset_codes | ≤ 1 code | — | — | — | pending: not built |
| temp_error | model_temp.err_c | ≤ 3 C | — | — | — | pending: not built |
| idd | idd.idd_ua | ≤ 220 uA (tt) | 120.8 | — | — | met |
| noise_resolution (stretch) | noise.res_c, an estimate | ≤ 0.1 C | 0.0230 | 0.0184 | 0.0265 | met in `signoff sim ... noise` at commit c1b2ea2 (after the .ci/run above; datasheet, "Thermal-noise resolution") |
| logic_tb (project's own) | logic_tb.failures | 0 | 0 | — | — | met |
| logic_reset (project's own) | logic_reset.unknown_outputs | 0 | 0 | — | — | met (one corner: the RTL in Icarus) |
| supply_shift (project's own) | supply.shift_c, worst of -40/25/85 C and 4 samples | ≤ 0.3 C | 0.125 | 0.211 | 0.127 | met |
| conv_count_samples (project's own) | conv64.count_err, 4 samples at tt | ≤ 1 | 0 | — | — | met |
| conv_estimate_samples (project's own) | conv64.estimate_err_mv, 4 samples at tt | ≤ 1 mV | 0.463 | — | — | met |
| startup_mismatch (project's own) | startup_short.t90_us, 4 samples | ≤ 20 us | 12.74 | 14.12 | 11.44 | met |
| vcms_pm (project's own) | vcms_loop.pm_deg | ≥ 55 deg | 63.0 | 66.3 | 60.5 | met |
| vcms_residue (project's own) | vcms_kick.residue_uv | ≤ 10 uV | 0.42 | 4.50 | 0.37 | met |
| clk_phase (project's own) | clk_sweep.min_phase_ns, 0.5 and 5 kΩ by 10 and 100 ns edges | ≥ 400 ns | 476.8 | 471.3 | 480.2 | met |

The clock rows (clk_runs and clk_glitches 0 everywhere, clk_nonoverlap 8.70 to 9.62 ns,
clk_early 3.57 to 4.17 ns, clk_p1d 37.3 ns at least) are in the datasheet's Timing
section. supply_shift is the reading's move, in C, when the supply goes from 1.80 V to
1.62 or 1.98 V after the trim and the power-up calibration (`benches/supply.sp`); its
limit is the plan's budget margin. The planted faults no_rc, uncounted_reset_cycle and
vcms_weak_buffer each failed their row in the same run (faults group).
The logic rows with the calibration arithmetic, CODE and VALID (logic_tb: 14,076
vectors against model/calibration.py and 15 sequence cases; logic_reset) come from
`signoff sim signoff/letherm.toml logic_tb logic_reset --corner tt --out build/sim_logic`
on the rtl branch, not from that CI run; see docs/review.md (O2, O4) for the faults
half_step_sign and one_pass_dropped.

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
designing, `make sim B=<bench> C=<corner>` runs one bench at one corner.

## Tools the project needs

ngspice (45, with XSPICE d_cosim and `vlnggen`), xschem, Verilator, Icarus
Verilog (`iverilog -g2012`, the reset test), Magic (the
layout script and, through signoff, DRC and extraction), netgen (LVS, through
signoff), KLayout (the layout's PNG), the sky130A kit under `$PDK_ROOT`, Python 3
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
  `letherm_cal.sv` (C in two serial shift-add passes) and `letherm_code.sv`
  (CODE with trim and saturation), the d_cosim wrapper `letherm_cosim.sv`, the
  Verilator logic bench `tb_letherm_ctrl.sv` (with its vectors from
  `model/cal_vectors.py`) and the Icarus reset test `tb_reset.sv`.
- `tests/faults/` deliberate test bugs that `signoff run` plants in a copy of
  the project (R_c cut, design review B1; the reset cycle's bit uncounted, L1;
  the half step's sign flipped, O2; one shift-add pass dropped, O4): each must
  fail its row.
- `benches/` ngspice decks and command benches, `model/` the Python model,
  `tests/` pytest, `signoff/` the sign-off configuration and the pending list,
  `docs/` the review table, design failures and datasheet.
