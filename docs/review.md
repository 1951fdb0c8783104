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
| O3 | Residue sign and comparator polarity | conv64 and cal64 agreement; a 64-cycle run whose D lies inside 1..N-1 | STATUS_O3 |
| O4 | Second-order scaling error at the worst of 20 samples | model_cal at its 20 samples; logic_tb against the model's arithmetic | open: not built; pending |
| O5 | cal64 prediction without the finite-gain leak | cal64 at every corner and sample, the model's own 64-cycle run with A0, V_os, Q_inj | STATUS_O5 |
| L1 | The reset cycle made an uncounted transfer | conv64 checks transfers counted = phi2 pulses = N and the logic's count = the bits; conv_estimate row; logic_tb | STATUS_L1 |
| L2 | vcm carried bottom-plate charge, unsettled at calibration | startup prints vcm's settling; buffered vcm_s for the top plates; conv64/cal64 agreement | STATUS_L2 |
| B1 | ΔVBE budget without the card's reverse Early and high injection | dvbe row at -40, 25, 85 C at every corner, with R_c in Q1's emitter | STATUS_B1 |
| B2 | Settling could not close at ss_cold | integ_settle and integ_loop at every corner (schematic now; extracted once drawn) | STATUS_B2 |
| B3 | vbe1 recovery at low bias current | I >= 0.8 uA at every corner (dvbe prints I); cal64 at ss_cold | STATUS_B3 |
| B4 | 1088 dead cycles in conv64 and idd | N and WAIT are logic parameters; benches build the cosim with N = 64, WAIT = 4; the full sequence runs only in the Verilator logic bench; CI time printed by .ci/run | STATUS_B4 |
