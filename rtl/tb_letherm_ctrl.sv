// tb_letherm_ctrl: Verilator logic bench of letherm_ctrl (make logic_tb).
//
// Each harness drives one letherm_ctrl with a 1 MHz clock (CLK high = phi1)
// and a behavioural first-order incremental modulator in place of the
// integrator and the comparator (architecture, "Principle and signs"):
//   at CLK's rise   the comparator decides bs = (vint < vcm) on the vint left
//                   by the last transfer, and lt_phases latches cal and
//                   rst_int; a latched rst_int then resets vint to vcm
//                   (after the decision, design review L1);
//   in phi2         the transfer that the bit selects:
//                   conversion bs = 1: vint += (C_V/C_I) VBE       ("-VBE")
//                   conversion bs = 0: vint -= (C_A/C_I) dVBE      ("+alpha dVBE")
//                   calibration bs = 1: vint += (C_V/C_I) VBE
//                   calibration bs = 0: vint -= (C_V/C_I) VBE
//                   and in both modes the offset charge, vint -= (C_V/C_I) V_os
//                   (so D_c = N/2 - N V_os/(2 VBE), as in the architecture).
// vint is held relative to vcm. The harness counts the transfers of each run
// itself (from the resets it applies) and checks:
//   - every run is exactly N transfers, and the first run after the release
//     starts after WAIT + 2 falls (two in the reset synchroniser), or 3 in
//     test_conv (no wait, no calibration, cal never high);
//   - d and dc equal the behavioural count of bs = 0 over the run, and satisfy
//     the charge balance (C_I/C_V) V_res = D VREF - N VBE + N V_os
//     (calibration: 2 D_c VBE - N VBE + N V_os) to 1e-9 V;
//   - hb is the decision bs_N+1 at the rise after the calibration run, which is
//     also bit 1 of the first conversion;
//   - cal and rst_int change only on CLK's fall; rst_int rises at the fall of
//     a run's cycle N and falls at the fall of cycle 1 (L1);
//   - d_valid and dc_valid are one-cycle pulses at the fall of cycle 1 of the
//     run after the counted one (letherm_ctrl's header); the sequence restarts with a calibration after a reset in
//     the middle of a conversion.
// The C++ main (tb_letherm_ctrl.cpp) prints "failures = <n>" last and exits
// non-zero when n > 0.

`timescale 1ns / 1ps

module tb_harness #(
    parameter string NAME = "case",
    parameter int    N = 64,
    parameter int    WAIT = 4,
    parameter bit    TEST_CONV = 0,
    parameter int    CONVERSIONS = 3,   // conversions checked after the calibration
    parameter bit    RERESET = 0,       // reset again in the middle of a conversion
    parameter real   VBE = 0.65,        // V
    parameter real   DVBE = 0.0538,     // V, (kT/q) ln 8 at 25 C
    parameter real   VOS = 0.02         // V, offset referred to C_V
) (
    output int failures,
    output bit done
);
  localparam real CV = 2.0, CA = 22.0, CI = 16.0;
  localparam real ALPHA = CA / CV;
  localparam real VREF = VBE + ALPHA * DVBE;
  localparam real PERIOD = 1000.0;  // ns

  logic clk = 1'b0, rst_n = 1'b0, bs = 1'b0, test_conv = TEST_CONV;
  logic cal, rst_int, d_valid, dc_valid, hb;
  logic [10:0] d, dc;

  letherm_ctrl #(.N(N), .WAIT(WAIT)) dut (.*);

  // The clock: rises at k*PERIOD + PERIOD/2, falls at (k+1)*PERIOD.
  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------- the model
  real vint = 0.0;            // relative to vcm
  bit  cal_l = 0, rst_l = 0;  // as lt_phases latched them at the last rise
  real v_start = 0.0;         // vint after the run's reset
  int  run_transfers = 0, run_zeros = 0, run_decisions = 0;
  bit  run_cal = 0, in_run = 0;
  int  runs_cal = 0, runs_conv = 0, falls_since_release = -1;
  int  last_cal_count = -1, first_conv_bit = -1, last_conv_count = -1;
  bit  expect_dc = 0, expect_d = 0;
  int  conv_ref[$];           // behavioural counts of finished conversions
  realtime last_fall = -1.0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s at %0.3f us: %s", NAME, $realtime / 1000.0, what);
  endtask

  // End of a run, at the rise that starts the next one.
  task automatic end_run();
    real v_res, lhs, rhs;
    if (run_transfers != N)
      fail($sformatf("run of %0d transfers where N = %0d", run_transfers, N));
    v_res = v_start - vint;
    lhs = (CI / CV) * v_res;
    if (run_cal) rhs = 2.0 * run_zeros * VBE - N * VBE + N * VOS;
    else rhs = run_zeros * VREF - N * VBE + N * VOS;
    if (lhs - rhs > 1e-9 || rhs - lhs > 1e-9)
      fail($sformatf("charge balance off: %g against %g", lhs, rhs));
    if (run_cal) begin
      real ideal = N / 2.0 - N * VOS / (2.0 * VBE);
      if (run_zeros - ideal > 2.0 || ideal - run_zeros > 2.0)
        fail($sformatf("calibration count %0d far from %g", run_zeros, ideal));
      last_cal_count = run_zeros;
      runs_cal++;
    end else begin
      real ideal = N * (VBE - VOS) / VREF;
      if (run_zeros - ideal > 2.0 || ideal - run_zeros > 2.0)
        fail($sformatf("conversion count %0d far from %g", run_zeros, ideal));
      conv_ref.push_back(run_zeros);
      last_conv_count = run_zeros;
      expect_d = 1;
      runs_conv++;
    end
  endtask

  always @(posedge clk) begin
    bit decision;
    decision = (vint < 0.0);        // comparator: bs = 1 when vint < vcm
    cal_l = cal;                    // lt_phases latches on the rise
    rst_l = rst_int;
    if (!rst_n) in_run = 0;         // an interrupted run is not checked
    if (rst_l) begin
      if (in_run && run_transfers > 1) end_run();
      else if (in_run && run_transfers == 1 && run_cal)
        fail("a calibration run of one transfer");
      vint = 0.0;                   // the reset of C_I, after the decision
      v_start = vint;
      if (expect_dc == 0 && run_cal == 1 && in_run) begin
        first_conv_bit = int'(decision);// bs_N+1 of the calibration run
        expect_dc = 1;
      end
      run_transfers = 0;
      run_zeros = 0;
      run_decisions = 0;
      run_cal = cal_l;
      in_run = 1;
      // The wait: C_I held in reset, nothing counted.
      if (falls_since_release < 2 + (TEST_CONV ? 1 : WAIT) && !cal_l)
        in_run = 0;
      if (falls_since_release == 2 + (TEST_CONV ? 1 : WAIT)) begin
        if (TEST_CONV && cal_l) fail("test_conv: the first run is a calibration");
        if (!TEST_CONV && !cal_l) fail("the first run after the wait is not a calibration");
      end else if (cal_l && falls_since_release >= 0)
        fail($sformatf("calibration starts after %0d falls, not WAIT + 2 = %0d", falls_since_release, WAIT + 2));
    end
    if (cal_l && TEST_CONV) fail("cal high in test_conv");
    if (in_run) begin
      run_decisions++;
      if (decision == 0) run_zeros++;
    end
    #20 bs = decision;              // the comparator's latch holds it ~20 ns on
  end

  always @(negedge clk) begin
    last_fall = $realtime;
    if (falls_since_release >= 0) falls_since_release++;
    #10;                            // phi2: the transfer that the bit selects
    if (cal_l) vint += (bs ? (CV / CI) * VBE : -(CV / CI) * VBE);
    else vint += (bs ? (CV / CI) * VBE : -(CA / CI) * DVBE);
    vint -= (CV / CI) * VOS;
    if (in_run) run_transfers++;
  end

  // ---------------------------------------------------------- output checks
  // cal and rst_int change only on CLK's fall (ignoring the asynchronous reset).
  always @(cal or rst_int) begin
    if (rst_n && $realtime != last_fall && $realtime > 0)
      fail($sformatf("cal/rst_int changed off a fall (last fall at %0.3f us)", last_fall / 1000.0));
  end

  // rst_int edges relative to the run (checked just after the fall).
  logic rst_int_q = 1'b1;
  always @(negedge clk) begin
    #1;
    if (rst_n && falls_since_release > 2) begin
      if (rst_int && !rst_int_q && !(in_run && run_decisions == N))
        fail($sformatf("rst_int rose at the fall of cycle %0d, not of cycle N = %0d", run_decisions, N));
      if (!rst_int && rst_int_q && !(in_run && run_decisions == 1))
        fail($sformatf("rst_int fell at the fall of cycle %0d, not of cycle 1", run_decisions));
    end
    rst_int_q = rst_int;
  end

  // d_valid / dc_valid: one cycle high, checked in the middle of phi2.
  int dv_cycles = 0, dcv_cycles = 0;
  always @(negedge clk) begin
    #100;
    if (d_valid) begin
      dv_cycles++;
      if (!expect_d || run_decisions != 1)
        fail($sformatf("d_valid at cycle %0d without a finished conversion", run_decisions));
      else if (d != 11'(last_conv_count))
        fail($sformatf("d = %0d where the conversion held %0d zeros", d, last_conv_count));
      expect_d = 0;
    end else begin
      dv_cycles = 0;
      if (expect_d && in_run && run_decisions >= 2) begin
        fail("no d_valid at cycle 1 after a conversion");
        expect_d = 0;
      end
    end
    if (dv_cycles > 1) fail("d_valid high for more than one cycle");
    if (dc_valid) begin
      dcv_cycles++;
      if (!expect_dc || run_decisions != 1)
        fail($sformatf("dc_valid at cycle %0d without a finished calibration", run_decisions));
      else begin
        if (dc != 11'(last_cal_count))
          fail($sformatf("dc = %0d where the calibration run holds %0d zeros", dc, last_cal_count));
        if (hb != 1'(first_conv_bit))
          fail($sformatf("hb = %0d where bs_N+1 = %0d", hb, first_conv_bit));
        $display("%s: dc = %0d, hb = %0d (ideal N/2 - N Vos/(2 VBE) = %g)", NAME, dc, hb,
                 N / 2.0 - N * VOS / (2.0 * VBE));
      end
      expect_dc = 0;
    end else dcv_cycles = 0;
    if (dcv_cycles > 1) fail("dc_valid high for more than one cycle");
  end

  // ----------------------------------------------------------------- stimulus
  task automatic release_reset();
    #(PERIOD * 1.3);
    rst_n = 1'b1;
    falls_since_release = 0;
    in_run = 0;
    run_cal = 0;
  endtask

  initial begin
    int target;
    failures = 0;
    done = 0;
    release_reset();
    target = CONVERSIONS;
    wait (runs_conv >= target);
    if (!TEST_CONV && runs_cal != 1) fail($sformatf("%0d calibration runs before the conversions", runs_cal));
    if (TEST_CONV && runs_cal != 0) fail("test_conv ran a calibration");
    if (RERESET) begin
      // Reset in the middle of a conversion: the sequence starts again.
      repeat (N / 2) @(posedge clk);
      #(PERIOD * 0.3) rst_n = 1'b0;
      in_run = 0;
      falls_since_release = -1;
      #1;
      if (rst_int !== 1'b1 || cal !== 1'b0) fail("reset does not force rst_int = 1, cal = 0");
      runs_cal = 0;
      runs_conv = 0;
      expect_dc = 0;
      expect_d = 0;
      release_reset();
      wait (runs_conv >= 1);
      if (runs_cal != 1) fail("no calibration after the second reset");
    end
    @(negedge clk);
    #200;
    $display("%s: N = %0d, WAIT = %0d, test_conv = %0d: %0d conversions, last d = %0d (ideal N (VBE - Vos)/VREF = %g), %0d failures",
             NAME, N, WAIT, TEST_CONV, runs_conv, d, N * (VBE - VOS) / VREF, failures);
    done = 1;
  end
endmodule

module tb_letherm_ctrl;
  import "DPI-C" function void tb_report(input int failures);
  int f[6];
  bit dn[6];

  // The full sequence at 25 C, -40 C and 85 C (VBE, dVBE of the pair), then
  // the benches' short one, in calibration and in test_conv.
  tb_harness #(.NAME("full_25C"), .N(1024), .WAIT(64), .CONVERSIONS(2), .RERESET(1),
               .VBE(0.650), .DVBE(0.0538), .VOS(0.025)) h0 (f[0], dn[0]);
  tb_harness #(.NAME("full_m40C"), .N(1024), .WAIT(64), .CONVERSIONS(1),
               .VBE(0.760), .DVBE(0.0421), .VOS(-0.030)) h1 (f[1], dn[1]);
  tb_harness #(.NAME("full_85C"), .N(1024), .WAIT(64), .CONVERSIONS(1),
               .VBE(0.530), .DVBE(0.0646), .VOS(0.001)) h2 (f[2], dn[2]);
  tb_harness #(.NAME("short"), .N(64), .WAIT(4), .CONVERSIONS(4), .RERESET(1),
               .VBE(0.650), .DVBE(0.0538), .VOS(0.010)) h3 (f[3], dn[3]);
  tb_harness #(.NAME("short_test_conv"), .N(64), .WAIT(4), .TEST_CONV(1), .CONVERSIONS(4),
               .VBE(0.650), .DVBE(0.0538), .VOS(0.0)) h4 (f[4], dn[4]);
  tb_harness #(.NAME("short_wait1"), .N(64), .WAIT(1), .CONVERSIONS(2),
               .VBE(0.700), .DVBE(0.0480), .VOS(-0.005)) h5 (f[5], dn[5]);

  initial begin
    int total;
    wait (dn.and() == 1'b1);
    total = 0;
    foreach (f[i]) total += f[i];
    tb_report(total);
    $finish;
  end

  // A hung bench is a failure, not a silent pass.
  initial begin
    #(64'd20_000_000);
    $display("FAIL timeout: the harnesses did not finish");
    tb_report(-1);
    $finish;
  end
endmodule
