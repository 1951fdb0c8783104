# Letherm

Letherm is an on-die BJT temperature sensor IP for SKY130 microcontrollers. A
sky130 pnp_05v5 pair biased at a 1:8 current ratio gives VBE and ΔVBE; a
first-order incremental switched-capacitor converter balances −VBE against
α·ΔVBE (α = C_A/C_V = 11) for 1024 cycles of a 1 MHz clock, and its count D
gives a 10-bit temperature code from −40 to 85 C. It runs from 1.62 to 1.98 V
on the 1.8 V devices, cancels its own offset at every power-up by one
calibration conversion, and takes a one-point digital trim at 25 C.

This is the first cut: every analog block on transistors, the sequencer logic,
and a bench for each transistor row of the specification. Nothing is drawn yet;
the calibration arithmetic, trim, CODE and VALID come in a later issue.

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

All figures are on the schematic (nothing is drawn yet), from the `signoff run
signoff/letherm.toml` that `.ci/run` made on a clean clone at commit 556ce80 (its
`make test`; run folder `build/signoff/letherm/`, `spec/table.md` and `spec/values.csv`
there); the earlier run at commit 87071cc gave the same figures. Corners: tt (1.80 V, 25 C), ss_cold (ss, 1.62 V, -40 C, R and C high),
ff_hot (ff, 1.98 V, 85 C, R and C low).

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| integ_gain | integ_loop.gain_db | ≥ 60 dB | 77.2 | 83.0 | 75.4 | met (schematic) |
| integ_pm | integ_loop.pm_deg | ≥ 55 deg | 74.1 | 82.2 | 62.4 | met (schematic) |
| integ_settle | integ_settle.settle_ns | ≤ 250 ns | 114.8 | 174.9 | 91.0 | met (schematic) |
| dvbe | dvbe.err_pct, worst of -40/25/85 C | ≤ 1 % | 0.467 | 0.532 | 0.514 | met |
| conv_count | conv64.count_err | ≤ 1 | 0 | 0 | 0 | met |
| conv_estimate | conv64.estimate_err_mv | ≤ 1 mV | 0.38 | 0.03 | 0.19 | met |
| startup | startup.t90_us | ≤ 20 us | 12.5 | 14.0 | 11.1 | met |
| cal_offset | cal64.offset_err_mv, worst of 4 samples | ≤ 0.5 mV | 0.251 | 0.282 | 0.256 | met (schematic) |
| model_cal | model_cal.cal_offset_codes | ≤ 1 code | — | — | — | pending: not built |
| temp_error | model_temp.err_c | ≤ 3 C | — | — | — | pending: not built |
| idd | idd.idd_ua | ≤ 220 uA (tt) | 100.1 | — | — | met |
| noise_resolution (stretch) | noise.res_c | ≤ 0.1 C | — | — | — | not built |
| logic_tb (project's own) | logic_tb.failures | 0 | 0 | — | — | met |
| supply_shift (project's own) | supply.shift_c, worst of -40/25/85 C and 4 samples | ≤ 0.3 C | 0.095 | 0.228 | 0.102 | met (second review, case 2) |

supply_shift is the reading's move, in C, when the supply goes from 1.80 V to 1.62 or
1.98 V after the trim and the power-up calibration: VBE, ΔVBE and the offsets that the
top plates bring 12 times (`benches/supply.sp`); its limit is the plan's budget margin.

The clock pin (the project's own rows clk_runs, clk_glitches, clk_phase, clk_nonoverlap,
clk_nonoverlap_max, clk_early, clk_early_max, clk_p1d; review of the first cut, FC4): bench
`benches/clk_sweep.sp` drives the clock through 0.5, 2 and 5 kΩ with 10, 50 and 100 ns edges into
lt_phases with its real loads, over four runs of known length; no run with a wrong reset or count,
no glitch, and every timing row met at all 27 points (`signoff sim signoff/letherm.toml clk_sweep
--corner C -j 2` at each corner, commit e3d6443; figures in the datasheet's Timing section).

`signoff/pending` lists every row not met and every part not built, with its
reason; the datasheet (`docs/datasheet.md`) has the block figures and plots.

## Commands

Run a conversion at typical (the sensor's main job: a 64-cycle conversion of
the whole front end on transistors, with the logic in Verilator through
ngspice's d_cosim, against the model):

    make conversion

Run the tests (pytest of the model and the cosim wrapper, the Verilator logic
bench, then every row of the specification through `signoff run`):

    make test

Both build what they need (the xschem netlists, the cosim library). While
designing, `make sim B=<bench> C=<corner>` runs one bench at one corner.

## Tools the project needs

ngspice (45, with XSPICE d_cosim and `vlnggen`), xschem, Verilator, the
sky130A kit under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and
pytest, GNU make, and `signoff`, the machine's sign-off command: it judges
every row of the specification from `signoff/letherm.toml` (which includes the
locked `signoff/letherm.limits.toml`). Only a last line of SIGNOFF PASS is
signed off; SIGNOFF OPEN means that all that fails is listed, with its
reason, in `signoff/pending`, which CI prints.

## Files

- `xschem/` the leaves (lt_bias, lt_bjt, lt_ota, lt_tg, lt_caps, lt_comp,
  lt_phases) and their symbols; `letherm_leaves.sch` is the sheet that is
  netlisted hierarchically into `build/xschem/letherm_leaves.spice`. lt_phases
  uses the kit's sky130_fd_sc_hd cells (its xschem symbols, `sky130_stdcells`);
  signoff takes each cell's subcircuit from the kit's SPICE, and a hand-run deck
  includes `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`.
- `spice/` the levels above: `integ_core.spice` (OTA, switches, capacitors:
  the block to be drawn), `letherm_afe.spice` (all analog blocks),
  `letherm_logic.spice` (the logic through d_cosim, for benches).
- `rtl/` the sequencer `letherm_ctrl.sv`, the d_cosim wrapper
  `letherm_cosim.sv` and the logic bench.
- `tests/faults/` deliberate test bugs that `signoff run` plants in a copy of
  the project (R_c cut, design review B1; the reset cycle's bit uncounted, L1):
  each must fail its row.
- `benches/` ngspice decks and command benches, `model/` the Python model,
  `tests/` pytest, `signoff/` the sign-off configuration and the pending list,
  `docs/` the review table, design failures and datasheet.
