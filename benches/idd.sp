* idd: supply current while converting, whole front end on transistors with the
* logic by d_cosim (N = 64, WAIT = 4; make cosim), 64 conversion cycles.
* The logic starts in conversion (test_conv high), so every cycle measured is a
* conversion cycle, reset cycles included as in use. The clock pin is driven as in
* use: 1 MHz through 1 kOhm with 20 ns edges, starting high (phi1, C_I under reset,
* at the operating point). The logic's own supply is not on
* transistors here; the datasheet adds it from the flow.
.include ../spice/letherm_afe.spice
.include ../spice/letherm_logic.spice
vdd vdd 0 {vdd}
vclk clks 0 pulse({vdd} 0 0.5u 20n 20n 480n 1u)
rclk clks clk_in 1k
vrst rst_n 0 pwl(0 0 1.7u 0 1.72u {vdd})
vtc test_conv 0 {vdd}
xafe vdd 0 clk_in cal rst_int bs phi1 phi2 vint vcm vcm_s vbe1 vbe2 vbp letherm_afe
* TRIM, dc_load and hb_load tied to 0: the arithmetic they feed drives no analog node
xlog clks rst_n bs test_conv
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0
+ 0 cal rst_int d_valid dc_valid hb
+ d0 d1 d2 d3 d4 d5 d6 dc0 dc1 dc2 dc3 dc4 dc5 dc6
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid letherm_logic
.save i(vdd) v(phi2)
.control
* noopiter: the transient's operating point goes straight to gmin stepping. From ngspice's start,
* Newton fails on this deck anyway, after the itl1 = 5000 iterations of signoff's options, and the
* flip-flops and latches are held by their .ic through it (idd's operating point: 1.8 s against
* 29 s of CPU, the same start; build/optest2).
option noopiter
set num_threads=1
tran 2n 68u 0 5n
* mean over 64 whole cycles, from the 3rd clock rise (the run under way) on
meas tran iavg avg i(vdd) from=3u to=67u
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
