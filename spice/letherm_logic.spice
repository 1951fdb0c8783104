* letherm_logic: the sequencer letherm_ctrl (rtl/letherm_ctrl.sv), run by
* Verilator inside ngspice's d_cosim, with analog ports, so that a bench can
* drop it in beside the front end and read D, D_c, CODE and VALID as voltages.
*
* Build first: make cosim (N = 64, WAIT = 4 for the benches; mk/cosim.mk).
* The library is named by the generated file included here, by a path relative
* to this file: it holds the .model line with the library's absolute path, so
* the subcircuit works under signoff sim, in a command bench's own ngspice
* run and in a plain ngspice run from any folder. A deck must define the
* parameter vdd (signoff's header does).
*
* Ports (all analog, 0 / vdd):
*   inputs  clk        CLK, high = phi1 (the clock source's node)
*           rst_n      reset, active low (asynchronous, released on CLK's fall
*                      through a two-stage synchroniser)
*           bs         comparator bit (lt_comp q), 1 when vint < vcm
*           test_conv  high at reset release: start in conversion (test mode)
*           trim0..trim15          TRIM16, two's complement in sixteenths of a code, LSB first
*           dc_load0..dc_load6     test mode: D_c for the first conversion, LSB first
*                                  (7 bits, as the counts: N <= 64; the upper four are 0)
*           hb_load                test mode: hb for the first conversion
*   outputs cal rst_int              to lt_phases (changed on CLK's fall)
*           d_valid dc_valid hb      one-cycle pulses; half-step bit
*           d0..d6 dc0..dc6          D and D_c, LSB first (7 bits: N <= 64, see the
*                                    wrapper's header)
*           code0..code9 valid       CODE, LSB first, and VALID (letherm_ctrl's header)
* letherm_ctrl's dcorr (D_corr16, the tester's read-out) is not carried: the
* output vector is full at 30 bits (the wrapper's header).
* A deck ties the inputs it does not use to 0 (ground) or to a node at vdd.
*
* Bit order of the wrapper rtl/letherm_cosim.sv (tests/test_cosim_bits.py):
* d_cosim maps the first node of each list to the vector's MSB, so
*   din[27:0]  = {hb_load, dc_load[6:0], trim[15:0], test_conv, bs, rst_n, clk}
*   dout[29:0] = {valid, code[9:0], cal, rst_int, d_valid, dc_valid, hb, d[6:0], dc[6:0]}
* and the node lists below run from the MSB down.
*
* Delays, set on purpose (XSPICE's default is 1 ns everywhere):
*   adc_bridge  threshold vdd/2, 10 ps: a CMOS input switches at its
*               threshold; the clock's 20 ns edge sets the timing, not this.
*   d_cosim     COSIM_DELAY in mk/cosim.mk (5 ns): the logic's clock to output.
*   dac_bridge  1 ns edges: a buffered logic output; fast against the 500 ns
*               that lt_phases leaves before it latches cal and rst_int, slow
*               enough not to force tiny time steps.
* If the library cannot be loaded, ngspice prints "d_cosim failed to load
* simulation binary" and the outputs stay at 0: benches must treat that
* message as an error (signoff does).

.include ../build/cosim/letherm_cosim_model.spice

.subckt letherm_logic clk rst_n bs test_conv
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ dc_load0 dc_load1 dc_load2 dc_load3 dc_load4 dc_load5 dc_load6
+ hb_load cal rst_int d_valid dc_valid hb
+ d0 d1 d2 d3 d4 d5 d6 dc0 dc1 dc2 dc3 dc4 dc5 dc6
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid
ain [hb_load
+  dc_load6 dc_load5 dc_load4 dc_load3 dc_load2 dc_load1 dc_load0
+  trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+  test_conv bs rst_n clk]
+ [dhbl
+  ddcl6 ddcl5 ddcl4 ddcl3 ddcl2 ddcl1 ddcl0
+  dtr15 dtr14 dtr13 dtr12 dtr11 dtr10 dtr9 dtr8 dtr7 dtr6 dtr5 dtr4 dtr3 dtr2 dtr1 dtr0
+  dtc dbs drst dclk] letherm_logic_in
.model letherm_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-11 fall_delay=1e-11
alog [dhbl
+  ddcl6 ddcl5 ddcl4 ddcl3 ddcl2 ddcl1 ddcl0
+  dtr15 dtr14 dtr13 dtr12 dtr11 dtr10 dtr9 dtr8 dtr7 dtr6 dtr5 dtr4 dtr3 dtr2 dtr1 dtr0
+  dtc dbs drst dclk]
+ [dvalid dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+  dcal drst_int ddv ddcv dhb
+  dd6 dd5 dd4 dd3 dd2 dd1 dd0
+  ddc6 ddc5 ddc4 ddc3 ddc2 ddc1 ddc0] null letherm_cosim_lib
aout [dvalid dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+  dcal drst_int ddv ddcv dhb
+  dd6 dd5 dd4 dd3 dd2 dd1 dd0
+  ddc6 ddc5 ddc4 ddc3 ddc2 ddc1 ddc0]
+ [valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+  cal rst_int d_valid dc_valid hb
+  d6 d5 d4 d3 d2 d1 d0
+  dc6 dc5 dc4 dc3 dc2 dc1 dc0] letherm_logic_out
.model letherm_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-12 t_rise=1e-9 t_fall=1e-9
.ends letherm_logic
