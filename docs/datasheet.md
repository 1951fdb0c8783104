# Letherm datasheet

On-die BJT temperature sensor IP for SKY130 microcontrollers: a pnp_05v5 pair at
1:8, a first-order incremental switched-capacitor converter of 1024 cycles at
1 MHz, a calibration of its own offset at every power-up and again as the
temperature moves, and a one-point digital trim: a 10-bit CODE within ±3 C from
-40 to 85 C. Every analog block is on transistors; the integrator core (OTA,
switches, unit-capacitor array) is drawn, extracted (capacitance) and simulated
in place of its schematic in every bench, and the other blocks from their
schematics. The logic (`letherm_ctrl`) is SystemVerilog, run in the benches
through ngspice's d_cosim and placed and routed on sky130hd. The temperature
rows are judged on the project's behavioural model, whose parameters each model
run extracts from the circuit at its corner and mismatch draw.

Every figure below comes from `.ci/run` on a clean clone at commit cc8336c (3625 s
on this machine's 8 cores; its `make test`: `signoff run signoff/integ_core.toml`, SIGNOFF
PASS, and `signoff run signoff/letherm.toml` with every row met but supply_shift at ss_cold,
0.382 C against 0.3 C, now pending; run folder `build/signoff/letherm/`), unless it names
another run. Each row of the
specification, with its figure, is in "Every row of the specification" below.

## Operating conditions

| | min | typ | max |
|---|---|---|---|
| Supply VDD (1.8 V devices) | 1.62 V | 1.80 V | 1.98 V |
| Temperature | -40 C | 25 C | 85 C |
| Clock frequency (CLK high = phi1, sample) | 0.96 MHz | 1 MHz | 1.04 MHz |
| Clock duty cycle (high time over the period, at the 50 % crossings) | 45 % | 50 % | 55 % |
| Clock source: series resistance into clk_in | 0.5 kΩ | 1 kΩ (the benches) | 5 kΩ |
| Clock source: edge time (0 to 100 %) | 10 ns | 20 ns (the benches) | 100 ns |
| Conversion | | N = 1024 cycles (the benches build the logic with N = 64) | |

The clock's range is what the rows cover at every corner (design review of the built sensor, BR4
and BR7): lt_phases' phases, glitches and timing at 45 and 55 % duty with 1.04 MHz through 5 kΩ
with 100 ns edges (clk_*_duty), and at 50 % through 5 kΩ with 10 and 100 ns edges (clk_*; the
0.5 kΩ points by `make clk_grid`); the vcm_s buffer's residue at 45 % and 1.04 MHz, where t1 is on
for the shortest time (vcms_residue_duty); the comparator's bits and the logic's counts at the slow
edge (5 kΩ, 100 ns, 45 %) and the fast one (0.5 kΩ, 10 ns, 55 %), both at 1.04 MHz (clk_bits). At
1.05 MHz and 55 % phi2 came out 399.85 ns at ss_cold, under the 400 ns that the integrator's
settling row assumes, so the frequency's tolerance is ±4 %. One error follows the duty cycle that
no row judges: lt_bjt's vbe1 is still some 30 µV from its final value when t1 opens at 45 % and
1.04 MHz, ss_cold (20 µV at 50 %), and it follows the bit, so the calibration does not remove it:
72 µV referred to C_V on that transfer, about 0.06 code (vcms_kick's transfer_err_uv, CI).

## Ports of the front end (`spice/letherm_afe.spice`)

| Port | Dir | What |
|---|---|---|
| VDD, VSS | supply | 1.8 V supply and ground |
| clk_in | in | clock pin (Schmitt input in lt_phases) |
| cal, rst_int | in | from letherm_ctrl, changed on CLK's fall, latched on its rise |
| bs | out | the comparator's bit to the logic, 1 when vint < vcm |
| phi1, phi2, vint, vcm, vcm_s, vbe1, vbe2, vbp | out | observation points for benches |

## The logic (`rtl/letherm_ctrl.sv`)

Parameters N = 1024 (a power of two, 4 to 1024), WAIT = 64, RECAL_DELTA = 16,
RECAL_MAX = 256. Every flip-flop runs on CLK's fall.

| Pin | Dir | What |
|---|---|---|
| clk | in | CLK, high = phi1 |
| rst_n | in | reset, active low, asynchronous; released through two CLK falls. Hold it low for at least two CLK cycles after VDD is in range (the bias and vcm then settle in the 64-cycle wait) |
| bs | in | the comparator's bit |
| trim[15:0] | in | TRIM16, two's complement in sixteenths of a code (-2048 to +2047.94 codes), written by the tester; read each time a CODE is formed |
| test_conv, dc_load[10:0], hb_load | in | test mode (benches, production test): with test_conv high at the release the first run is a conversion, with D_c and hb from dc_load (taken as N above N) and hb_load; tie low in use |
| cal, rst_int | out | to the front end (lt_phases) |
| code[9:0] | out | CODE = (16 N + TRIM16 − D_corr16 + 8) >> 4, saturated to 0 … 1023: one rounding; changes only when a reading is published |
| valid | out | high while CODE is a reading of the present calibration |
| dcorr[L+7:0] | out | D_corr16 of the reading on code (two's complement, sixteenths of a count; 18 bits at N = 1024), changed with code: the tester's read-out for the trim |
| d, dc, hb, d_valid, dc_valid | out | debug: the last conversion's and calibration's counts, the calibration's half-step bit, one-cycle pulses |

Sequence: reset → 64-cycle wait → calibration (1024 cycles) → conversions of
1024 cycles back to back. The first conversion after a calibration, D1, sets the
correction C = k·D1·(1 − k + k²), k = (2D_c′ − N)/N, D_c′ = D_c + ¼ − ½·hb, in three
serial shift-add passes (3L + 8 = 38 cycles at N = 1024; design review of the built
sensor, BR1); D1's CODE comes 39 cycles after D1 ends, and VALID rises with it. Each
later CODE comes one cycle after its conversion ends, when that conversion's own
half-step bit bs_N+1 (hb_D) is known:

    D_corr16 = 16·D + 4 − 8·hb_D − C16          (sixteenths of a count; BR5)
    CODE     = clamp((16·N + TRIM16 − D_corr16 + 8) >> 4, 0, 1023)

so the count, the half step, the correction's fraction bits and the trim's meet in one
rounding. A conversion whose CODE has moved 16 codes or more from D1's, or the 256th
since the calibration, is not published: VALID falls one cycle after it, the next run
is a calibration, and VALID rises again with the next D1's CODE (about 2.1 ms at 1 MHz).
The rule is decided at the conversion's last fall, before its own bs_N+1 is known, on
the CODE with hb_D taken as 0 (the published CODE or one below it). While rst_n is low
CODE, VALID and dcorr are 0.

### Timing in cycles of CLK (1 MHz: one cycle is 1 us)

| Event | Cycles from the previous one | From rst_n's release |
|---|---|---|
| rst_n released (on a CLK fall it takes two falls to pass the synchroniser) | 2 | 2 |
| wait (the bias and vcm settle, C_I held in reset) | 64 | 66 |
| calibration run (cal high) | 1024 | 1090 |
| first conversion D1 | 1024 | 2114 |
| D1's CODE published, VALID rises (three shift-add passes, 3L + 8 = 38 cycles, and one) | 39 | 2153 (2.15 ms) |
| each later CODE, one cycle after its conversion ends | 1024 | every 1.024 ms |
| a recalibration: the CODE that started it is not published, VALID falls one cycle after that conversion; calibration, D1, passes | 1024 + 1024 + 39 | VALID low for 2087 cycles |

### Reset requirement

Hold rst_n low until VDD is within 1.62 to 1.98 V. The 64-cycle wait counts from the
release, and it is what lets the bias and vcm settle before the calibration: after a
10 us supply ramp the bias is at 90 % of its current within 12.8 / 14.2 / 11.5 us of
the ramp's start and vcm within 1 mV at 36 / 43 / 29 us (tt / ss_cold / ff_hot, bench
startup). After a 100 us ramp vcm settled 4 to 17 us after the ramp's end (the review
of the first cut, measured at the three corners), so a release at the ramp's end still
leaves the wait 47 us of margin. A reset at any time, in mid-conversion too, drops VALID
and CODE to 0 at once; the sequence restarts with the wait and a calibration (logic_tb
and the Icarus reset test logic_reset).

## Transfer: CODE to temperature

    T = B + A · CODE / 1024,   A = 670.24 K,   B = −282.63 C      (0.6545 C a code)

A and B are the same for every part (model/transfer.py): a line through the model's
offset-free code N − N·VBE/VREF at 25 C, with tt devices at 1.80 V, whose slope puts
the curvature's error equally above and below it, 0.175 C at worst from -40 to 85 C
(`python3 -m model.transfer` on `signoff sim signoff/letherm.toml model_temp --corner tt
--samples 0`, run folder build/model_nominal). The one-point trim makes each part read
25 C there, to a sixteenth of a code: the tester powers the part up at 25 C and 1.80 V,
waits for VALID, reads one reading's dcorr (D_corr16, which carries the count, that
conversion's half step and the correction's fraction bits), and writes

    TRIM16 = round(16 · 469.996) − (16·1024 − D_corr16) = 7520 − 16384 + D_corr16

(code_at(25 C) = (25 − B)·1024/A = 469.996; model/calibration.py, trim16_for). That
reading's own CODE is then 470 exactly, and every later CODE is rounded once from the
count, the correction and the trim together. CODE runs from about 371 at -40 C to 562
at 85 C, so TRIM16 (±2048 codes) has room for any part.

## Temperature error (model_temp)

Each reading comes from its own power-up at every 5 C from -40 to 85 C. It is taken at
1.62, 1.80 and 1.98 V after the trim at 25 C and 1.80 V, which came from another
power-up (second review, cases 1 and 2). The readings cover 20 mismatch samples and
nominal devices at each corner.

![temperature error against temperature, every corner and sample](temp_error.png)

| | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Worst \|reading − T\| over 20 mismatch samples (err_c) | 1.095 C | 1.750 C | 1.095 C | ≤ 3 C (temp_error); ≤ 1.5 C stretch (temp_error_tight) |
| Nominal devices (err_c) | 0.549 C | 0.859 C | 0.874 C | ≤ 3 C (temp_error_typ, project's row) |
| The tester's TRIM16 over the 20 samples (sixteenths of a code) | −56 to 37 | −40 to 53 | −55 to 20 | 16-bit |

The stretch bar of 1.5 C is missed by 1 of the 60 mismatch runs (ss_cold, sample 12),
whose largest term is its own VBE and ΔVBE after the one-point trim (1.22 C), not the
reading (pending, key temp_error_tight).

Made by `python3 docs/model_plots.py build/signoff/letherm/spec <model_corners>` from the run above
(and, for the offsets' plot, `make model_corners`' ss_cold and ff_hot draws, build/model_corners,
its stressed points left out: they ran in both folders).

## Calibrated and uncalibrated offset (model_cal)

The test powers up at each temperature from -40 to 85 C in 5 C steps. At each
temperature it runs the calibration, then D1 and two more conversions. On top of
that, it runs the logic's sequence over a sweep from -40 to 85 to -40 C, two
conversions a step. The sweep recalibrates as letherm_ctrl does: when CODE has moved
16 codes from D1's, or at the 256th conversion. Each conversion's offset is its count
refined by the residue, less C, compared with the offset-free count N·VBE/VREF of
the same part.

![calibrated and uncalibrated offset against temperature, every corner and sample](offsets.png)

| | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Calibrated offset, worst of power-up and sweep, 20 samples (cal_offset_codes; ss_cold and ff_hot by `make model_corners` outside CI on the benches and model of cc8336c, build/model_corners) | 0.519 | 0.546 | 0.546 | ≤ 1 code (model_cal) |
| of it: power-up at each temperature / the sweep with recalibration | 0.398 / 0.519 | 0.414 / 0.546 | 0.431 / 0.546 | |
| Uncalibrated offset, worst (uncal_offset_codes) | 42.5 | 42.7 | 42.2 | reported (stretch row model_uncal) |
| Recalibrations in the sweep (-40 → 85 → -40 C by 5 C, 103 conversions) | 16 to 19 | 16 to 19 | 16 to 20 | |
| Whole CODE (TRIM16 0) against N − N·VBE/VREF, quantisation included (code_err_codes) | 1.04 | 0.90 | 1.03 | printed |
| Calibrated offset with an OTA offset of ±5.4 and ±7.3 mV added (3.1σ and 4.2σ, σ = 1.74 mV over the 20 samples at tt), nominal devices (model_cal_stress) | 0.560 | 0.515 | 0.564 | ≤ 1 code (project's row) |

The calibration's three passes (C = k·D₁·(1 − k + k²)) leave about k⁴·D₁: with the added
7.3 mV the uncalibrated offset is 71 codes (|k| about 0.14), and the calibrated one 0.56 code at
worst; with the plan's two passes the same points read 1.62 to 1.76 codes (the planted fault
third_pass_dropped, caught in the run above).

## Error budget (the model's, term by term)

Each model_temp run also splits its readings into terms (benches/model_temp.py, budget()).
The terms are the reading of an ideal converter with that part's VBE and ΔVBE; the same
reading's move with the supply; the calibrated reading against the ideal one (the trim's
power-up residue and the reading's own, counted twice as the second review's case 1 asks);
and the logic's whole CODE and TRIM against the calibrated reading (quantisation). The table
gives the worst of each term over the 21 runs at each corner (20 samples and nominal devices). The
terms' worsts do not fall on the same reading, so they add up to more than err_c. Quantisation is
now that of the fine reading: each conversion's own half step, D_corr16 and TRIM16 in sixteenths,
one rounding (design review of the built sensor, BR5).

| Term | Source | Worst, tt / ss_cold / ff_hot | Plan's budget |
|---|---|---|---|
| Curvature of VREF after the trim (nominal devices) | model/transfer.py fit, build/model_nominal | 0.175 C | ≤ 0.8 C |
| Curvature, VBE's process shift and ΔVBE mismatch together (ideal converter, each part's VBE and ΔVBE, 1.80 V) | budget_ideal_180_c | 1.03 / 1.22 / 0.84 C | 0.8 + 0.5 + 0.1 C |
| Supply: 1.62 and 1.98 V against 1.80 V (VBE, ΔVBE) | budget_supply_c | 0.055 / 0.063 / 0.047 C | ≤ 0.3 C (with the offsets' part, supply_shift on transistors: 0.258 / 0.382 / 0.226 C, missed at ss_cold) |
| Calibration residue, twice (trim's power-up and reading's) | budget_calibration_c | 0.426 / 0.408 / 0.418 C | ±0.65 C twice |
| Quantisation: the count with its half step, C16, TRIM16, one rounding | budget_quantisation_c | 0.69 / 0.64 / 0.64 C | ±0.65 C |
| Offset drift between calibrations, Q_inj, the comparator's offset and the slew rate over temperature in it (model_cal: the sweep's worst less the power-up's, × 0.6545 C a code) | model_cal | 0.079 / 0.087 / 0.075 C | not in the plan (second review, case 3) |
| Total: err_c, worst | model_temp | 1.095 / 1.750 / 1.095 C | ≤ 3 C |

Quantisation fell from 1.14 / 1.19 / 1.03 C (commit 26e18f6, whole count and whole TRIM) to
0.69 / 0.64 / 0.64 C. The largest term is now the ideal converter's: a part's own VBE and ΔVBE,
whose slope one trim point cannot take out (1.22 C at the ss_cold draw that misses the 1.5 C
stretch bar).

## The model and the parameters it takes

`model/converter.py` runs the incremental converter cycle by cycle over many parts at once.
It follows the SC integrator of "Precision behavioural modelling of circuit components for data
converters", section 2:
- charge conservation on vg across each transfer, with the OTA's finite gain, its offset, vcm_s's
  error and the top plates' net injection Q_inj;
- the transfer's settling over the phase's 486 ns, exponential with τ = 1/(2π·β·GBW), where
  β = C_I/(C_I + C_V + C_A + C_p), turning into slewing at SR while the step asks for more;
- kT/C noise of the sampled top plates on every transfer, seeded;
- the comparator with its offset.

Calibration, trim and CODE go through `model/calibration.py`, the logic's arithmetic bit for bit
(logic_tb checks the RTL against it). Each model run extracts the parameters from the circuit at
its own corner and mismatch draw (`benches/model_extract.py`: one ngspice session of the front end,
and the comparator's offset on lt_comp alone in a short deck of its own) and prints them. Q_inj, the
comparator's offset, the slew rate, A0 and GBW are read at −40, 25 and 85 C and interpolated
(design review of the built sensor, BR3); VBE and ΔVBE at seven temperatures on a spline. The
64-cycle transistor runs (conv64, cal64) predict with the same model (converter.run, noise off)
from their own session's extraction (BR2).

| Parameter (extracted in each run) | tt, nominal | ss_cold, nominal | ff_hot, nominal |
|---|---|---|---|
| VBE at -40 / 25 / 85 C (mV) | 805.0 / 691.7 / 582.1 | 806.1 / 693.0 / 583.6 | 804.2 / 690.6 / 580.9 |
| ΔVBE at -40 / 25 / 85 C (mV) | 41.58 / 53.36 / 64.37 | 41.55 / 53.30 / 64.27 | 41.62 / 53.44 / 64.51 |
| OTA gain A0 at 10 Hz, reset configuration, read as integ_gain ("Every row of the specification"), at -40 / 25 / 85 C (dB) | 78.3 / 77.8 / 77.1 | 85.5 / 80.6 / 79.0 | 77.7 / 77.1 / 76.5 |
| OTA GBW at 25 C (MHz); slew rate, slower direction, at 25 C (V/us) | 51.0; 27.3 | 42.6; 23.6 | 61.7; 33.7 |
| Loop time constant τ at 25 C (ns), β | 8.02, 0.389 | 9.56, 0.390 | 6.67, 0.387 |
| Q_inj / C_V at -40 / 25 / 85 C (mV) | −0.107 / −0.023 / +0.036 | −0.116 / −0.043 / −0.001 | +0.056 / +0.122 / +0.181 |
| Q_inj / C_V at the corner's own temperature: model run / conv64's session (mV) | −0.023 / −0.015 | −0.116 / −0.129 | +0.181 / +0.174 |
| Comparator offset at 25 C (mV; the search's resolution is 0.0195 mV, so a nominal part reads one step) | 0.009 | 0.009 | 0.029 |
| C_A/C_V, C_I/C_V (extracted core) | 10.997, 8.045 | 10.997, 8.039 | 10.996, 8.052 |
| kT/C on x per transfer (µV rms) | 120 | 112 | 129 |

One Q_inj a corner: the model runs and the 64-cycle sessions read it alike (lt_phases from the
clock pin at 1 µs, the comparator powered, held cycles in phi2 at reltol 2e-5), within 13 µV.
Over the 60 mismatch runs (20 at each corner) the OTA's offset at its input reads −3.86 to +2.47 mV
at 25 C, and VBE at 25 C spreads from 685.4 to 696.9 mV.

## Every row of the specification

Marked by what was simulated. "extracted": the drawn integ_core as extracted
(capacitance), with the other blocks from their schematics. "schematic": schematics
only. "model": the behavioural model, with parameters extracted in each run from the
extracted core and the other blocks' schematics at that corner and draw.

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

integ_gain is read as A0 = v(vint)/(v(vcm) − v(vg)) at 10 Hz with the ac drive on the OTA's +
input (vcm) and the loop closed (benches/integ_loop.py). vg then follows vcm, so both inputs move
together: the figure includes the OTA's common-mode response and is not its differential gain (the
output's response to the − input with the + input held), which no bench of the project reads. Every
A0 in this datasheet is read this way: model_extract and run64 also drive the + input with C_I
under reset.

The table is made by `python3 docs/row_table.py` from the run folder. Rows run outside CI
(signoff/sweeps.toml): model_cal_corners, 20 samples at ss_cold and ff_hot, 0.546 / 0.546 codes
(≤ 1, met; `make model_corners` on the benches and model of cc8336c, build/model_corners); conv_count_samples and conv_estimate_samples,
4 samples at tt, count error 0 and estimate error 0.457 mV at worst (≤ 1 and ≤ 1 mV, met; in CI
until commit 26e18f6, figures from the .ci/run at commit d2f2809).

## Supply current, power and area

| | Value | Run |
|---|---|---|
| Front end while converting, tt (64 conversion cycles, transistors; the vcm_s buffer's 60-unit tail takes 78 uA of it) | 167.2 uA | idd |
| Logic at 1 MHz, tt, 1.80 V, 25 C (the flow's estimate on sky130hd, activities propagated from bs at one transition a cycle) | 25.3 uW, about 14 uA | logic_flow |
| Sensor in all | about 181 uA against 220 uA | |
| integ_core (drawn) | 14 924 um² | integ_core.toml's layout |
| letherm_ctrl (placed and routed, sky130hd) | 22 006 um² of cells, die 50 810 um² (about 225 × 225 um) | logic_flow |
| lt_bias, lt_bjt, lt_comp, lt_phases | not drawn (schematics) | |

## Main figures

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Supply current while converting (front end, 64 conversion cycles) | 167.2 uA | — | — | ≤ 220 uA at tt |
| Bias t90 after a 10 us supply ramp (nominal; worst of 4 mismatch samples) | 13.54 (13.55) us | 15.47 (15.42) us | 12.19 (12.17) us | ≤ 20 us |
| vcm settled within 1 mV, from the ramp's start | 36 us | 43 us | 29 us | before calibration (64 us) |
| vcm at the end of start-up | 0.578 V | 0.606 V | 0.561 V | |
| Unit bias current I_u (at the corner's own temperature) | 1.30 uA | 0.96 uA | 1.75 uA | |
| Q1 current I (Q2 carries 8I), at the corner's own temperature | 1.31 uA | 0.89 uA | 1.86 uA | ≥ 0.8 uA |
| lt_bias / lt_bjt supply current at 25 C (dvbe bench; lt_bias with the vcm_s buffer's 60-unit tail, over the plan's 25 uA) | 82.5 / 11.8 uA | 72.4 / 10.6 uA | 96.5 / 13.7 uA | 25 / 15 uA budgets |
| VBE at 25 C | 691.7 mV | 693.0 mV | 690.7 mV | |
| ΔVBE error against (kT/q) ln 8, worst of -40/25/85 C | 0.47 % | 0.53 % | 0.51 % | ≤ 1 % |
| Reading's move for a supply move 1.80 V → 1.62 or 1.98 V after trim and calibration, worst of -40/25/85 C and 4 samples | 0.258 C | 0.382 C | 0.226 C | ≤ 0.3 C (project's row; missed at ss_cold, pending) |
| Integrator: OTA gain A0 in the loop, + input driven (integ_gain; what it reads: "Every row of the specification") | 77.8 dB | 85.5 dB | 76.5 dB | ≥ 60 dB |
| Integrator: phase margin, worst phase (reset) | 73.5° | 82.4° | 63.2° | ≥ 55° |
| Integrator settling to 0.1 %, worst step | 148.4 ns | 224.0 ns | 113.6 ns | ≤ 250 ns |
| 64-cycle conversion: count against the model | 0 | 0 | 0 | ≤ 1 |
| 64-cycle conversion: estimate against the model (model.converter.run, BR2) | 0.077 mV | 0.106 mV | 0.048 mV | ≤ 1 mV |
| Same over 4 mismatch samples at tt: count; estimate (outside CI since 26e18f6: .ci/run at commit d2f2809) | 0; 0.137 to 0.457 mV | — | — | ≤ 1; ≤ 1 mV (project's rows) |
| 64-cycle calibration: offset on C_V, 4 mismatch samples | -18.6 to 20.1 mV | -19.9 to 19.4 mV | -17.6 to 20.3 mV | |
| 64-cycle calibration: offset against the model's prediction, worst sample | 0.150 mV | 0.161 mV | 0.144 mV | ≤ 0.5 mV |
| Terms run64's model takes from each session (conv64, nominal): A0 (read as integ_gain); Q_inj/C_V | 77.8 dB; -0.015 mV | 85.5 dB; -0.129 mV | 76.5 dB; +0.174 mV | |
| Thermal-noise resolution of one conversion, an estimate (noise bench; section below) | 0.0224 C | 0.0179 C | 0.0257 C | ≤ 0.1 C (stretch) |

The Q1 current and the unit current at ss_cold and ff_hot are read at the corner's
own temperature (-40 and 85 C; tt at 25 C). Over 1.62 to 1.98 V the unit bias current moves 0.4
to 1 % (lvt cascodes in lt_bias and lt_bjt); what remains of the supply shift is mostly
the offsets' part, (vcm_s − vcm) − V_os,OTA. Over the mismatch samples the OTA's A0 (read as
integ_gain) reads 67.8 to 113.8 dB and Q_inj/C_V −0.45 to +0.49 mV (conv64 and cal64 sessions).

The ΔVBE figures hold with nominal devices. The calibration offsets are mostly the
OTA's and the vcm_s buffer's mismatch, which the top plates see (C_V + C_A)/C_V = 12
times. They drift with temperature: 29 to 153 µV at the OTA's input from -40 to 85 C
at tt over the supply bench's 4 samples, up to 1.5 codes (second review, case 3; a
`signoff sim supply --at temp=...` run recorded in the review table).

The logic is not on transistors in these benches and its power is not in the
supply current above; its power, the flow's estimate on sky130hd, is given in "Supply current,
power and area".

## Thermal-noise resolution (stretch row noise_resolution)

An estimate, from `.noise` of the front end (bench `noise`, `benches/noise.py`, whose
header states the equations): lt_bias, lt_bjt and the extracted integ_core at the corner,
the switches held in each of the four conversion configurations (phi1 and phi2, bs = 1
and bs = 0), the top node's charge read through a 0 V source in series with t1 or t2 on a
copy of integ_core; each sample's charge over C_V, summed over the 1024 cycles of one
conversion with the bit sequence's own kernel, so that white noise adds as independent
samples, slow noise coherently, and noise common to phi1 and phi2 (the quiet vcm, the
bias line) cancels; then σ_D = σ_E/VREF and σ_T = σ_D/|dD/dT|, with dD/dT from VBE and
ΔVBE at the corner ± 2.5 K. Thermal and shot noise of every device; flicker left out of
the figure (printed beside). The figures below are from `signoff sim
signoff/letherm.toml noise --corner tt --out build/noise_sim` and `--corner
ss_cold,ff_hot --out build/noise_sim_x` at commit c1b2ea2 (extracted core); the .ci/run
named at the top gave the same res_c (0.0230 / 0.0184 / 0.0265 C).

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| rms temperature noise of one conversion, thermal (res_c) | 0.0230 C | 0.0184 C | 0.0265 C | ≤ 0.1 C (stretch) |
| rms count noise σ_D | 0.035 | 0.028 | 0.041 | |
| count slope dD/dT | −1.526 /K | −1.519 /K | −1.544 /K | |
| σ_E over one conversion (volts on C_V) | 44.8 mV | 35.2 mV | 52.7 mV | |
| of it: lt_bjt and lt_bias / integ_core (switches, OTA) | 27.3 / 35.5 mV | 21.3 / 28.1 mV | 33.3 / 40.9 mV | |
| one sample, phi1 / phi2 (bs = 1; bs = 0), against kT/(C_V + C_A) | 0.90 / 1.07 (0.92 / 1.36) mV; 0.68 mV | 0.73 / 0.87 (0.74 / 1.04) mV; 0.56 mV | 1.08 / 1.26 (1.10 / 1.61) mV; 0.81 mV | |
| res_c with every sample independent | 0.0252 C | 0.0205 C | 0.0289 C | |
| res_c with no cancellation between phi1 and phi2 (no sign assumption) | 0.0510 C | 0.0471 C | 0.0533 C | |
| res_c with flicker added (1/f held flat below 1 Hz) | 0.098 C | 0.103 C | 0.093 C | not judged |
| largest poly-resistor shares of σ_E: OTA's R_z; R_c; each of the vcm_s buffer's RB1, RB2 | 8.0; 4.7; 4.7 mV | 6.1; 3.5; 3.6 mV | 9.0; 5.8; 5.8 mV | |

Every poly resistor of lt_bias, lt_bjt and integ_core makes noise in these runs: each
has a nonzero share, and a replica of R_c shows 1.000 × 4kTR at its terminal at every
corner; a known RC read through the same sense gives sqrt(kT C) within 0.07 %. The
estimate takes each noise generator's charge in phi1 and phi2 as of one sign at low
frequency; a 1 kHz drive into vcm or vbp checks it in the same session (the two phases'
charges agree within 0.6 % for vcm and 1.8 % for vbp, so vcm's slow noise cancels);
without it (phases adding) the figure is the "no cancellation" row, still under 0.1 C.

Flicker noise is not the row's figure, but it is as large as the limit: with each
generator's 1/f held flat below 1 Hz, a conversion reads 0.093 to 0.103 C rms, mostly
from the OTA's NMOS mirror (nfet_01v8, W = 12, L = 2), whose low-frequency noise the top
plates see 12 times like its offset, and from Q1. Calibration removes the static part
only. Chopping or correlated double sampling in the integrator, or a larger mirror, are
where it would go down.

![noise: one sample's charge noise per configuration at tt; res_c and the bench's other readings per corner](noise.png)

Made by `python3 docs/noise_plots.py build/noise_sim build/noise_sim_x` from the runs above.

## Drawn integrator core

![integ_core layout: array (left), switches, OTA](integ_core_layout.png)

`layout/integ_core.tcl` (Magic, the kit's device generators), checked by `signoff run
signoff/integ_core.toml`: drc, lvs and pex pass, integ_pm on the extracted core 73.5 /
82.4 / 63.2° (tt / ss_cold / ff_hot), the planted fault ca_unit_on_cv (one C_A unit on
C_V's bottom plate) caught by lvs: SIGNOFF PASS.

| | |
|---|---|
| Area | 14 924 um² |
| Array | 40 cap_mim_m3_1 units of 4.85 um × 4.85 um (about 50 fF), common centroid, in a ring of 30 dummies |
| C_A/C_V (drawn 11) | 10.997 (−0.03 %) at every corner |
| C_I/C_V (drawn 8) | 8.045 / 8.039 / 8.052 (+0.56 / +0.48 / +0.64 %) at tt / ss_cold / ff_hot |
| Parasitic on C_V / C_A / C_I | 5.4 / 59.1 / 47.9 fF |
| Wiring capacitance on vg | 104.8 fF (46.5 fF to vint) |
| Wiring capacitance on top | 96.6 fF (58.9 fF to C_A's bottom plate) |
| OTA compensation | C_c 0.76 pF (19.5 um square MIM), R_z 5.6 kΩ |

The ratios and wiring capacitances are read from the run's extraction by `python3
layout/parasitics.py build/signoff/letherm/netlists/integ_core.spice` (Cu from the
kit's MIM model at each corner's capacitor corner). run64's 64-cycle model takes the drawn
ratios (C_I/C_V's +0.5 % moves the integrator's gain, not the count's balance); the model
benches, model_cal and model_temp, take the extracted ones in each run.

## Curves

![conv64 at tt: the integrator state after each transfer, transistors and model](conv64_tt.png)

The integrator state x = vint − vcm after each of the 64 transfers at tt, on
transistors, and the model's from the same first bit and state. Where x lies
near the comparator's threshold the two take a bit in a different cycle for a
while (the comparator's reference is vcm_s, with its offset); counts and
estimates agree at the end.

![dVBE error against temperature at each corner](dvbe.png)

Both plots are made by `python3 docs/plots.py` from the run folder.

## vcm_s buffer (design review FC5)

The buffer that drives the top plates (vcm_s) was resized after the first cut (a 24-unit
tail and a W = 128, L = 4 pair; design failures, "vcm_s buffer stability (FC5)") and scaled 2.5
times for the clock's duty range (design review of the built sensor, BR4): a 60-unit tail (78 uA
at tt) with 2.5 pF on it, a W = 320, L = 4 lvt pair, load replicas of W = 25 and five
degeneration segments a side, all at the same current densities (design failures, "The clock's
duty cycle and the vcm_s buffer").

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Buffer loop phase margin at MI2's gate, worst of phi1 and phi2 (vcms_loop) | 62.7° | 66.3° | 60.3° | ≥ 55° (project's row) |
| Closed-loop tau into the phi1 load (vcms_loop) | 9.7 ns | 10.9 ns | 8.6 ns | plan: ≤ 50 ns |
| vcm_s − vcm from its final value when t1 opens, worst kick, 50 % at 1 MHz (vcms_kick) | 0.10 uV | 0.93 uV | 0.09 uV | ≤ 10 uV (vcms_residue) |
| Same at 45 % and 1.04 MHz, t1 on for 422 ns | 0.12 uV | 4.38 uV | 0.10 uV | ≤ 10 uV (vcms_residue_duty) |
| Settling within 10 uV after t1 closes, worst kick (t1 is on for 489 ns at 50 %) | 273 ns | 385 ns | 199 ns | |
| The phase's cost on the transfer at 45 %, 1.04 MHz, worst kick, referred to C_V (transfer_err_uv, mostly vbe1's recovery in lt_bjt) | 18.6 uV | 72.2 uV | 18.2 uV | not a row (about 0.06 code at worst) |

![vcm_s buffer: recovery from C_V's kick at each corner, before and after the fix](vcms_kick.png)

The buffer's error e = vcm_s − vcm after C_V's bottom plate goes VSS → vbe1, 40 ns
into phi1 (conversion, bs = 1), against its final value, from t1's closing; dashed:
the first cut's buffer on the same tree (a scratch copy with lt_bias as at c9df382).
vbe1 recovers from that kick under the top plates, and the follower's output
resistance, in series, sets how much of it vcm_s carries. Made by
`python3 docs/vcms_plots.py build/signoff/f_kick build/signoff/fb_kick` from the
`vcms_kick` runs at the three corners at commit cef294b (`signoff sim ... vcms_kick --out`), not re-made from the run above (its buffer is the 24-unit one).

## Timing (lt_phases, bench clk_sweep)

lt_phases is built from the kit's sky130_fd_sc_hd cells (flip-flops, gates, drivers) around a
transistor Schmitt input and res_high_po RC delays. Bench clk_sweep drives the clock pin through
5 kΩ with 10 and 100 ns edges (in the run above; 0.5 kΩ by `make clk_grid`, build/clk_grid at
commit a165497, every figure within 0.01 ns of these) into lt_phases with its real loads, over
four runs of known length with rst_int and cal timed as the logic times them, at 50 % and 1 MHz
and at the duty's ends, 45 and 55 % at 1.04 MHz with 100 ns edges. Figures are the worst over the
clock points. An earlier sweep over nine points (0.5, 2 and 5 kΩ by 10, 50 and 100 ns; `signoff
sim signoff/letherm.toml clk_sweep --corner C` at commit e3d6443, schematic core) put every middle
point within 0.01 ns of the ends' span.

| Figure | tt | ss_cold | ff_hot | Limit (project's row) |
|---|---|---|---|---|
| Runs with a missing or mid-run reset, a count other than N, or a misrouted cycle | 0 | 0 | 0 | 0 (clk_runs) |
| Glitches: on-pulses under 100 ns, runts, t1/t2, v1/v0 or a1/a2 overlaps | 0 | 0 | 0 | 0 (clk_glitches) |
| Shortest phase, phi1 or phi2 (ns; slowest edges), 50 % at 1 MHz | 476.8 | 471.3 | 480.2 | ≥ 400 (clk_phase) |
| Shortest phase at 45 and 55 %, 1.04 MHz (ns; phi2 at 55 %) | 409.5 | 404.0 | 412.9 | ≥ 400 (clk_phase_duty; no bad run or glitch there: clk_runs_duty, clk_glitches_duty) |
| Non-overlap, a phase's fall to the other's early enable (ns) | 9.02 to 9.04 | 9.59 to 9.62 | 8.70 to 8.72 | 5 to 20 (clk_nonoverlap, clk_nonoverlap_max) |
| Early phase's lead over its phase's end (ns) | 3.75 to 3.79 | 4.11 to 4.17 | 3.57 to 3.61 | 3 to 5 (clk_early, clk_early_max) |
| P1D after phi1's rise (ns) | 39.3 | 41.8 | 37.3 | ≥ 30 (clk_p1d) |

cal and rst_int are taken at the end of phase 2's bottom-plate window, about 3 ns after phi1e
rises; phase 2's bottom-plate terms use the bit taken 40 ns into phi1. Simulations that hold
lt_phases need chgtol = 1e-16 or less (design failures, FC4).

lt_phases' mean current at tt, with its own supply in the whole front end (switch gates and the
comparator's clock included), over 16 us of runs: 4.98 uA with the clock through 1 kΩ with 20 ns
edges, 5.71 uA through 5 kΩ with 100 ns edges (the Schmitt input's crowbar current); budget 15 uA.
A hand ngspice deck at commit 0452ee6 (not a row; ss_cold and ff_hot not run).

## Logic on sky130hd (letherm_ctrl)

`letherm_ctrl` (N = 1024, WAIT = 64) through OpenROAD-flow-scripts on sky130hd at 1 MHz
(`make flow`: flow/config.mk, flow/constraint.sdc), repaired at the slow and the fast corner.
Figures from the .ci/run named at the top (the logic with its calibration arithmetic).
Slacks are the routed design's with the flow's extraction and 5 % derates early and late, one
corner's Liberty a session. The ports: inputs change on CLK's rise and are sampled on its fall;
outputs change on the fall and are captured on the next rise, with 200 ns (20 % of the period)
outside at most, 20 fF of load, and a clock edge of 0.5 ns at the pin (the pad's 20 ns edge needs a
Schmitt buffer ahead of the block, as lt_phases has).

| Figure | Value |
|---|---|
| Setup / hold slack, ss 1.60 V -40 C | 274.4 / 0.160 ns |
| Setup / hold slack, ff 1.95 V -40 C | 293.5 / 0.101 ns |
| DRC (router, KLayout back-end deck, Magic's full sky130A deck) | 0 / 0 / 0 |
| Antenna violations (check_antennas) | 0 nets |
| Cells (fill, taps and decaps aside) | 2365 (three-pass calibration, D_corr16, TRIM16 and the dcorr read-out) |
| Cell area / die | 22 006 um² / 50 810 um² (about 225 × 225 um) |
| Power at 1 MHz, tt 1.80 V 25 C | in "Supply current, power and area" |

![letherm_ctrl routed on sky130hd](letherm_ctrl_layout.png)

The layout: the flow's own picture of the routed block (final_routing) in the .ci/run named at the
top, scaled to 400 px by `python3 docs/flow_png.py` (its generator).

