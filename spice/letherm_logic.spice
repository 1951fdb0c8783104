* letherm_logic: the sequencer letherm_ctrl (rtl/letherm_ctrl.sv), run by
* Verilator inside ngspice's d_cosim, with analog ports, so that a bench can
* drop it in beside the front end and read D and D_c as voltages at the end.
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
*           test_conv  high at reset release: start in conversion
*   outputs cal rst_int              to lt_phases (changed on CLK's fall)
*           d_valid dc_valid hb      one-cycle pulses; half-step bit
*           d0..d10 dc0..dc10        D and D_c, LSB first
*
* Bit order of the wrapper rtl/letherm_cosim.sv (tests/test_cosim_bits.py):
* d_cosim maps the first node of each list to the vector's MSB, so
*   din[3:0]   = {test_conv, bs, rst_n, clk}
*   dout[26:0] = {cal, rst_int, d_valid, dc_valid, hb, d[10:0], dc[10:0]}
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

.subckt letherm_logic clk rst_n bs test_conv cal rst_int d_valid dc_valid hb
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dc10
ain [test_conv bs rst_n clk] [dtc dbs drst dclk] letherm_logic_in
.model letherm_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-11 fall_delay=1e-11
alog [dtc dbs drst dclk]
+ [dcal drst_int ddv ddcv dhb
+  dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+  ddc10 ddc9 ddc8 ddc7 ddc6 ddc5 ddc4 ddc3 ddc2 ddc1 ddc0] null letherm_cosim_lib
aout [dcal drst_int ddv ddcv dhb
+  dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+  ddc10 ddc9 ddc8 ddc7 ddc6 ddc5 ddc4 ddc3 ddc2 ddc1 ddc0]
+ [cal rst_int d_valid dc_valid hb
+  d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+  dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] letherm_logic_out
.model letherm_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-12 t_rise=1e-9 t_fall=1e-9
.ends letherm_logic
