// tb_reset: the reset test of letherm_ctrl in Icarus (make logic_reset).
//
// Icarus (iverilog -g2012) starts every flip-flop at x, where Verilator starts
// them at 0, so this bench shows what a gate-level start looks like: any
// output that a flip-flop left unreset would reach is x here. Two cases, at the
// benches' parameters (N = 64, WAIT = 4) and the product's (N = 1024,
// WAIT = 64), each with a behavioural modulator (as in tb_letherm_ctrl) on bs:
//   1. power-up: rst_n driven low at time 0 with the clock running, released
//      after 3.3 cycles; the sequence runs to its first CODE (VALID high);
//   2. reset in the middle of a conversion (async, between clock edges): at
//      once rst_int = 1, cal = 0, CODE = 0, VALID = 0, and after the release
//      VALID stays low until a calibration run and the conversion after it
//      have ended, then rises with a CODE;
//   3. reset while letherm_cal is computing C (VALID still low after a
//      calibration), the same checks;
//   4. a reset pulse of 100 ns inside phi2, then a release in test mode
//      (test_conv high): VALID rises after the first conversion, with no
//      calibration run.
// Every output (cal, rst_int, code, valid, dcorr, d, dc, d_valid, dc_valid, hb) is
// sampled every 50 ns from 1 ns after time 0 to the end; each sample with an
// x or z bit counts one unknown output. The bench prints
// "unknown_outputs = <n>" last; any other failed check is printed as FAIL and
// makes the run end through $fatal (non-zero exit), as does a case that does
// not finish within its bound of clock cycles.

`timescale 1ns / 1ps

module tb_reset_case #(
    parameter string NAME = "case",
    parameter int    N = 64,
    parameter int    WAIT = 4
) (
    output int unknown,
    output int failures,
    output bit done
);
  localparam real PERIOD = 1000.0;  // ns; CLK high (phi1) first
  localparam real CV = 2.0, CA = 22.0, CI = 16.0, VBE = 0.65, DVBE = 0.0538, VOS = 0.02;
  localparam int  L = $clog2(N);

  logic clk = 1'b1, rst_n, bs = 1'b0, test_conv = 1'b0, hb_load = 1'b1;
  logic [15:0] trim = 16'd83;  // TRIM16: 5 3/16 codes
  logic [10:0] dc_load = 11'(N / 2 - 3);
  logic cal, rst_int, valid, d_valid, dc_valid, hb;
  logic [9:0] code;
  logic [10:0] d, dc;
  logic signed [L+7:0] dcorr;

  letherm_ctrl #(.N(N), .WAIT(WAIT)) dut (
      .clk(clk), .rst_n(rst_n), .bs(bs), .test_conv(test_conv), .trim(trim),
      .dc_load(dc_load), .hb_load(hb_load), .cal(cal), .rst_int(rst_int),
      .code(code), .valid(valid), .dcorr(dcorr), .d(d), .dc(dc), .d_valid(d_valid),
      .dc_valid(dc_valid), .hb(hb));

  always #(PERIOD / 2) clk = ~clk;  // falls at 0.5 us, 1.5 us, ...

  // Behavioural modulator: decision at CLK's rise, transfer in phi2.
  real vint = 0.0;
  logic cal_l = 1'b0, rst_l = 1'b1;
  always @(posedge clk) begin
    cal_l = cal;
    rst_l = rst_int;
    #20 bs = (vint < 0.0);
    if (rst_l === 1'b1) vint = 0.0;
  end
  always @(negedge clk) begin
    #10;
    if (cal_l === 1'b1) vint += (bs ? (CV / CI) * VBE : -(CV / CI) * VBE);
    else vint += (bs ? (CV / CI) * VBE : -(CA / CI) * DVBE);
    vint -= (CV / CI) * VOS;
  end

  // Every output, every 50 ns.
  wire [38+L+8:0] outs = {cal, rst_int, code, valid, dcorr, d, dc, d_valid, dc_valid, hb};
  initial begin
    unknown = 0;
    #1;
    forever begin
      if ((^outs) === 1'bx) begin
        unknown++;
        if (unknown <= 10)
          $display("UNKNOWN %s at %0.3f us: cal %b rst_int %b code %b valid %b dcorr %b d %b dc %b d_valid %b dc_valid %b hb %b",
                   NAME, $realtime / 1000.0, cal, rst_int, code, valid, dcorr, d, dc, d_valid, dc_valid, hb);
      end
      #50;
    end
  end

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s at %0.3f us: %s", NAME, $realtime / 1000.0, what);
  endtask

  // Reset asserted now (between edges): the outputs at once.
  task automatic assert_reset();
    rst_n = 1'b0;
    #1;
    if (rst_int !== 1'b1 || cal !== 1'b0 || code !== 10'd0 || valid !== 1'b0 || dcorr !== '0 || d_valid !== 1'b0
        || dc_valid !== 1'b0 || d !== 11'd0 || dc !== 11'd0 || hb !== 1'b0)
      fail("reset does not force rst_int = 1 and every other output to 0 at once");
  endtask

  // After a release: VALID must stay low until a calibration run (unless in
  // test mode) and a conversion have ended, then rise within the bound.
  task automatic expect_valid_after_release(input bit test_mode);
    int cycles, conv_ends;
    bit saw_cal;
    cycles = 0;
    conv_ends = 0;
    saw_cal = 0;
    while (valid !== 1'b1 && cycles < WAIT + 4 * N + 40) begin
      @(negedge clk);
      #100;
      cycles++;
      if (cal === 1'b1) saw_cal = 1;
      if (d_valid === 1'b1 && (saw_cal || test_mode)) conv_ends++;
    end
    if (valid !== 1'b1) fail($sformatf("VALID not high %0d cycles after the release", cycles));
    else begin
      if (!test_mode && !saw_cal) fail("VALID rose with no calibration run after the release");
      if (test_mode && saw_cal) fail("test mode ran a calibration");
      if (conv_ends < 1) fail("VALID rose before a conversion had ended");
      if (code > 10'd1023 || (^code) === 1'bx) fail("CODE not defined with VALID");
      if ((^dcorr) === 1'bx) fail("dcorr not defined with VALID");
    end
  endtask

  initial begin
    failures = 0;
    done = 0;
    rst_n = 1'bx;
    #0 rst_n = 1'b0;  // power-up: low from time 0
    // 1. power-up reset, held 3.3 cycles with the clock running.
    #(PERIOD * 3.3);
    rst_n = 1'b1;
    expect_valid_after_release(0);
    // 2. reset in the middle of a conversion.
    @(posedge d_valid);
    repeat (N / 2) @(posedge clk);
    #(PERIOD * 0.3);
    assert_reset();
    #(PERIOD * 2.4);
    rst_n = 1'b1;
    expect_valid_after_release(0);
    // 3. reset while letherm_cal computes C: wait for a calibration to end,
    //    then for the end of D1, then a few cycles into the arithmetic.
    #(PERIOD * 0.2);
    assert_reset();
    #(PERIOD * 2.0);
    rst_n = 1'b1;
    @(posedge dc_valid);
    @(posedge d_valid);  // D1 has ended; C is being computed
    repeat (L) @(negedge clk);
    #(PERIOD * 0.3);
    if (valid !== 1'b0) fail("VALID high while C is being computed");
    assert_reset();
    #(PERIOD * 1.6);
    rst_n = 1'b1;
    expect_valid_after_release(0);
    // 4. a 100 ns pulse inside phi2, released in test mode.
    @(negedge clk);
    #200;
    test_conv = 1'b1;
    assert_reset();
    #99 rst_n = 1'b1;
    expect_valid_after_release(1);
    if (dc !== dc_load || hb !== hb_load) fail("test mode: dc, hb are not dc_load, hb_load");
    test_conv = 1'b0;
    repeat (3) @(negedge clk);
    $display("%s: N = %0d, WAIT = %0d: last CODE %0d, %0d unknown samples, %0d failures",
             NAME, N, WAIT, code, unknown, failures);
    done = 1;
  end
endmodule

module tb_reset;
  int unk[2], fl[2];
  bit dn[2];

  tb_reset_case #(.NAME("bench_n64"), .N(64), .WAIT(4)) c0 (unk[0], fl[0], dn[0]);
  tb_reset_case #(.NAME("product_n1024"), .N(1024), .WAIT(64)) c1 (unk[1], fl[1], dn[1]);

  initial begin
    wait (dn[0] && dn[1]);
    #100;
    $display("tb_reset: %0d other checks failed", fl[0] + fl[1]);
    $display("unknown_outputs = %0d", unk[0] + unk[1]);
    if (fl[0] + fl[1] > 0) $fatal(1, "tb_reset: %0d checks failed", fl[0] + fl[1]);
    $finish;
  end

  // A case that hangs is a failure: about 20 conversions at N = 1024.
  initial begin
    #(64'd25_000_000);
    $fatal(1, "tb_reset: time-out, a case did not finish (done %b %b)", dn[0], dn[1]);
  end
endmodule
