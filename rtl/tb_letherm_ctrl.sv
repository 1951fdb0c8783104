// tb_letherm_ctrl: Verilator logic bench of letherm_ctrl, letherm_cal and
// letherm_code (make logic_tb).
//
// 1. The arithmetic against the model, bit for bit (tb_vectors; design review
//    O2, O4, BR1, BR5). make logic_tb writes build/logic_tb/cal_vectors.txt
//    with model/cal_vectors.py from model/calibration.py: 10,800 seeded random
//    (D_c, hb_c, D1, D, hb, TRIM16) vectors over N = 4 ... 1024; a sweep of
//    every D_c in 0 ... N with both hb_c at each N (every k that D_c can give,
//    |k| up to 1 + 1/(2N)); and edges (D_c at 0, N/2 +- 1 and N; D1, D at 0
//    and N; TRIM16 at -32768, 0, 32767; the trims at both ends of the sixteen
//    that put the rounded sum at -1, 0, 1, 1022, 1023, 1024). One tb_vectors
//    for each N starts letherm_cal with (D_c, hb_c, D1) and compares its C16
//    with the model's and the time it takes (done 3L + 8 falls after start),
//    then drives letherm_code with (D, hb, the model's C16, TRIM16) and
//    compares D_corr16 and CODE. The bench's own reference functions (package
//    tb_ref, which the sequence checks below use) are compared with the same
//    vectors. Every line of the file must be read and belong to an N that a
//    tb_vectors takes, at least 10,000 must be random and at least 8,000 of
//    the sweep.
//
// 2. The sequence (tb_harness). Each harness drives one letherm_ctrl with a
//    1 MHz clock (CLK high = phi1) and a behavioural first-order incremental
//    modulator in place of the integrator and the comparator (architecture,
//    "Principle and signs"):
//      at CLK's rise  the comparator decides bs = (vint < vcm) on the vint left
//                     by the last transfer, and lt_phases latches cal and
//                     rst_int; a latched rst_int then resets vint to vcm
//                     (after the decision, design review L1);
//      in phi2        the transfer that the bit selects:
//                     conversion bs = 1: vint += (C_V/C_I) VBE       ("-VBE")
//                     conversion bs = 0: vint -= (C_A/C_I) dVBE      ("+alpha dVBE")
//                     calibration bs = 1: vint += (C_V/C_I) VBE
//                     calibration bs = 0: vint -= (C_V/C_I) VBE
//                     and in both modes the offset charge, vint -= (C_V/C_I) V_os
//                     (so D_c = N/2 - N V_os/(2 VBE), as in the architecture).
//    vint is held relative to vcm; VBE may step at each run (a temperature
//    ramp). The harness counts the transfers of each run itself (from the
//    resets it applies) and checks:
//    - every run is exactly N transfers, and the first run after the release
//      starts after WAIT + 2 falls (two in the reset synchroniser), or 3 in
//      test_conv (no wait, no calibration);
//    - d and dc equal the behavioural count of bs = 0 over the run, and satisfy
//      the charge balance (C_I/C_V) V_res = D VREF - N VBE + N V_os
//      (calibration: 2 D_c VBE - N VBE + N V_os) to 1e-9 V;
//    - hb is the decision bs_N+1 at the rise after the calibration run, which is
//      also bit 1 of the first conversion;
//    - cal, rst_int, code and valid change only on CLK's fall; rst_int rises at
//      the fall of a run's cycle N and falls at the fall of cycle 1 (L1);
//    - d_valid and dc_valid are one-cycle pulses at the fall of cycle 1 of the
//      run after the counted one (letherm_ctrl's header);
//    - CODE, dcorr and VALID at every fall, against the bench's own sequence
//      of the logic's rules, with CODE and D_corr16 from tb_ref, the run's own
//      counts and its own bs_N+1: D1's CODE (C from D_c, hb, D1) at the fall
//      3L + 9 after D1's run, with VALID rising; each later CODE at the fall
//      after its run; the recalibration rule on CODE' (hb taken as 0:
//      |CODE' - CODE_ref| >= RECAL_DELTA, or the RECAL_MAX-th conversion):
//      that CODE not published, VALID falling at the fall after the run, the
//      next run a calibration; no change of CODE, dcorr or VALID at any other
//      fall; in test mode dc and hb show dc_load and hb_load;
//    - a reset in the middle of a conversion forces rst_int = 1, cal = 0,
//      CODE = 0, VALID = 0 at once, and the sequence restarts with a
//      calibration; VALID stays low until the first conversion after it.
//    The cases: the full sequence (N = 1024, WAIT = 64) at 25, -40 and 85 C;
//    the benches' short one (N = 64, WAIT = 4) in calibration, in test mode and
//    with WAIT = 1; a temperature ramp at N = 1024 (VBE down 4 mV a run, CODE
//    up about 1.5 codes a run) that must recalibrate on CODE's move at least
//    twice; the bound of 256 conversions at N = 64, and a bound of 4 at N = 16
//    three times; TRIM16 at 32767 and -32768, the ends of its 16 bits (CODE
//    saturates at 1023 and 0); a test load above N; a large offset at N = 1024
//    (|k| near 0.12, where the third pass matters); N = 8 and N = 4, where the
//    arithmetic outlasts a run.
//
// The C++ main (tb_letherm_ctrl.cpp) prints "failures = <n>" last and exits
// non-zero when n > 0.

`timescale 1ns / 1ps

// The model's arithmetic (model/calibration.py), for the sequence checks; the
// vectors check these functions too.
package tb_ref;
  function automatic int log2(input int n);
    int l = 0;
    while ((1 << l) < n) l++;
    return l;
  endfunction

  function automatic longint c16(input int n, input int d_c, input int hb, input int d1);
    longint k, p1, p2, p3;
    int l = log2(n);
    k = longint'(4 * d_c + 1 - 2 * hb) - 2 * longint'(n);
    p1 = k * longint'(d1);                          // pass 1
    p2 = p1 * ((longint'(1) << (l + 1)) - k);       // pass 2
    p3 = p2 * k;                                    // pass 3 (|S| < 2^46 at N = 1024)
    return ((p1 <<< (2 * l + 2)) - p3) >>> (3 * l - 1);  // floors, as Python's >>
  endfunction

  function automatic longint dcorr(input int d, input int hb, input longint c16v);
    return 16 * longint'(d) + 4 - 8 * longint'(hb) - c16v;
  endfunction

  function automatic int code(input int n, input int d, input int hb, input longint c16v, input int trim16);
    longint wide = (16 * longint'(n) + longint'(trim16) - dcorr(d, hb, c16v) + 8) >>> 4;
    return (wide < 0) ? 0 : (wide > 1023) ? 1023 : int'(wide);
  endfunction
endpackage

// ------------------------------------------------------------------ vectors
module tb_vectors #(
    parameter int N = 64
) (
    output int failures,
    output int taken,    // vectors of this N
    output int lines,    // vectors in the file (any N)
    output int randoms,  // random vectors the file declares
    output int sweeps,   // sweep vectors the file declares
    output bit done
);
  localparam int L = tb_ref::log2(N);
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, hb = 1'b0, hb_d = 1'b0;
  logic [10:0] dc = '0, d1 = '0, d = '0;
  logic [15:0] trim = '0;
  logic signed [L+6:0] c16, c16_model = '0;
  logic signed [L+7:0] dcorr;
  logic busy, cal_done;
  logic [9:0] code;

  letherm_cal #(.N(N)) u_cal (
      .clk(clk), .rst_n(rst_n), .start(start), .dc(dc), .hb(hb), .d1(d1),
      .busy(busy), .done(cal_done), .c16(c16));
  letherm_code #(.N(N)) u_code (.d(d), .hb(hb_d), .c16(c16_model), .trim(trim), .dcorr(dcorr), .code(code));

  always #5 clk = ~clk;  // pure logic: a 100 MHz clock keeps the run short

  task automatic fail(input string what);
    failures++;
    if (failures <= 10) $display("FAIL vectors N = %0d: %s", N, what);
  endtask

  initial begin
    string path;
    int fd, r, edges, falls;
    int vn, vdc, vhb, vd1, vd, vhbd, vtrim, vcode;
    longint vc16, vdcorr;
    failures = 0;
    taken = 0;
    lines = 0;
    randoms = 0;
    sweeps = 0;
    done = 0;
    if (!$value$plusargs("vectors=%s", path)) path = "build/logic_tb/cal_vectors.txt";
    fd = $fopen(path, "r");
    if (fd == 0) begin
      fail($sformatf("cannot open the vector file %s (make logic_tb writes it)", path));
      done = 1;
    end else begin
      r = $fscanf(fd, "vectors %d %d %d\n", randoms, sweeps, edges);
      if (r != 3) begin
        fail($sformatf("%s: the first line is not 'vectors R S E'", path));
        randoms = 0;
        sweeps = 0;
      end else begin
        #20 rst_n = 1'b1;
        while (!$feof(fd)) begin
          r = $fscanf(fd, "%d %d %d %d %d %d %d %d %d %d\n", vn, vdc, vhb, vd1, vd, vhbd, vtrim, vc16,
                      vdcorr, vcode);
          if (r != 10) begin
            fail($sformatf("%s: vector line %0d is not ten numbers", path, lines + 1));
            break;
          end
          lines++;
          if (vn != N) continue;
          taken++;
          // The bench's reference against the model.
          if (tb_ref::c16(N, vdc, vhb, vd1) != vc16 || tb_ref::dcorr(vd, vhbd, vc16) != vdcorr
              || tb_ref::code(N, vd, vhbd, vc16, vtrim) != vcode)
            fail($sformatf("tb_ref differs from the model at D_c %0d hb_c %0d D1 %0d D %0d hb %0d TRIM16 %0d",
                           vdc, vhb, vd1, vd, vhbd, vtrim));
          // letherm_cal: start on one fall, done 3L + 8 falls later.
          @(posedge clk);
          dc = 11'(vdc);
          hb = 1'(vhb);
          d1 = 11'(vd1);
          start = 1'b1;
          @(negedge clk);
          #1 start = 1'b0;
          falls = 0;
          while (!cal_done && falls < 4 * L + 30) begin
            @(negedge clk);
            #1 falls++;
            if (!busy && !cal_done) break;
          end
          if (!cal_done)
            fail($sformatf("letherm_cal gave no done for D_c %0d hb %0d D1 %0d (busy %0d after %0d falls)",
                           vdc, vhb, vd1, busy, falls));
          else begin
            if (falls != 3 * L + 8)
              fail($sformatf("letherm_cal took %0d falls where 3L + 8 = %0d", falls, 3 * L + 8));
            if (longint'(c16) != vc16)
              fail($sformatf("C16 = %0d where the model has %0d (D_c %0d, hb %0d, D1 %0d)",
                             c16, vc16, vdc, vhb, vd1));
          end
          // letherm_code, with the model's C16.
          d = 11'(vd);
          hb_d = 1'(vhbd);
          trim = 16'(vtrim);
          c16_model = (L + 7)'(vc16);
          #1;
          if (longint'(dcorr) != vdcorr)
            fail($sformatf("D_corr16 = %0d where the model has %0d (D %0d, hb %0d, C16 %0d)",
                           dcorr, vdcorr, vd, vhbd, vc16));
          if (int'(code) != vcode)
            fail($sformatf("CODE = %0d where the model has %0d (D %0d, hb %0d, C16 %0d, TRIM16 %0d)",
                           code, vcode, vd, vhbd, vc16, vtrim));
        end
        if (lines != randoms + sweeps + edges)
          fail($sformatf("%s holds %0d vectors where its first line declares %0d", path, lines,
                         randoms + sweeps + edges));
      end
      $fclose(fd);
      $display("vectors N = %0d: %0d vectors, %0d failures", N, taken, failures);
      done = 1;
    end
  end
endmodule

// ----------------------------------------------------------------- sequence
module tb_harness #(
    parameter string NAME = "case",
    parameter int    N = 64,
    parameter int    WAIT = 4,
    parameter bit    TEST_CONV = 0,
    parameter int    CONVERSIONS = 3,   // conversions run after the release
    parameter bit    RERESET = 0,       // reset again in the middle of a conversion
    parameter real   VBE = 0.65,        // V, at the first run
    parameter real   VBE_STEP = 0.0,    // V added to VBE at each later run (a temperature ramp)
    parameter real   DVBE = 0.0538,     // V, (kT/q) ln 8 at 25 C
    parameter real   VOS = 0.02,        // V, offset referred to C_V
    parameter int    TRIM = 0,          // TRIM16, sixteenths of a code: -32768 .. 32767
    parameter int    DC_LOAD = 0,       // test mode loads
    parameter int    HB_LOAD = 0,
    parameter int    RECAL_DELTA = 16,
    parameter int    RECAL_MAX = 256,
    parameter int    MIN_DELTA_RECALS = 0,  // recalibrations on CODE's move the case must show
    parameter int    MIN_BOUND_RECALS = 0   // recalibrations on the bound the case must show
) (
    output int failures,
    output bit done
);
  localparam real CV = 2.0, CA = 22.0, CI = 16.0;
  localparam real ALPHA = CA / CV;
  localparam real PERIOD = 1000.0;  // ns
  localparam int  L = tb_ref::log2(N);

  logic clk = 1'b0, rst_n = 1'b0, bs = 1'b0, test_conv = TEST_CONV;
  logic [15:0] trim = 16'(TRIM);
  logic [10:0] dc_load = 11'(DC_LOAD);
  logic hb_load = 1'(HB_LOAD);
  logic cal, rst_int, d_valid, dc_valid, hb, valid;
  logic [9:0] code;
  logic [10:0] d, dc;
  logic signed [L+7:0] dcorr;

  letherm_ctrl #(.N(N), .WAIT(WAIT), .RECAL_DELTA(RECAL_DELTA), .RECAL_MAX(RECAL_MAX)) dut (.*);

  // The clock: rises at k*PERIOD + PERIOD/2, falls at (k+1)*PERIOD.
  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------- the model
  real vint = 0.0;            // relative to vcm
  real vbe = VBE;             // VBE of the run under way
  bit  cal_l = 0, rst_l = 0;  // as lt_phases latched them at the last rise
  real v_start = 0.0;         // vint after the run's reset
  real run_vbe = VBE;
  int  run_transfers = 0, run_zeros = 0, run_decisions = 0, runs_started = 0;
  bit  run_cal = 0, in_run = 0;
  int  runs_cal = 0, runs_conv = 0, cal_starts = 0, falls_since_release = -1;
  int  last_cal_count = -1, first_conv_bit = -1, last_conv_count = -1;
  bit  expect_dc = 0, expect_d = 0;
  realtime last_fall = -1.0;

  // The logic's rules, as the bench follows them (letherm_ctrl's header).
  int     fall_no = 0;        // falls of CLK since time 0
  int     exp_dc = 0, exp_hb = 0;
  bit     d1_next = 0;        // the next conversion to end is D1
  bit     c_ok = 0;           // D1's CODE is out; later conversions are published
  int     ok_after = 0;       // ... if they end after this fall
  longint exp_c16 = 0;
  int     code_ref = 0, conv_count = 0;
  int     pub_fall = -1, pub_code = 0, drop_fall = -1;
  longint pub_dcorr = 0, last_dcorr = 0;
  bit     pub_is_d1 = 0, recal_due = 0;
  int     recals_delta = 0, recals_bound = 0, published = 0;
  int     last_code = 0;
  bit     last_valid = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL %s at %0.3f us: %s", NAME, $realtime / 1000.0, what);
  endtask

  // A conversion of count dd ends at this rise, whose decision hbd is its
  // bs_N+1; its last fall is fall_no.
  task automatic conversion_rules(input int dd, input int hbd);
    int code_now, cnt, move;
    if (d1_next) begin
      exp_c16 = tb_ref::c16(N, (exp_dc > N) ? N : exp_dc, exp_hb, dd);
      pub_code = tb_ref::code(N, dd, hbd, exp_c16, TRIM);
      pub_dcorr = tb_ref::dcorr(dd, hbd, exp_c16);
      pub_fall = fall_no + 3 * L + 9;
      pub_is_d1 = 1;
      d1_next = 0;
    end else if (c_ok && fall_no > ok_after) begin
      code_now = tb_ref::code(N, dd, 0, exp_c16, TRIM);  // CODE': hb taken as 0
      cnt = conv_count + 1;
      move = (code_now > code_ref) ? code_now - code_ref : code_ref - code_now;
      if (move >= RECAL_DELTA || cnt >= RECAL_MAX) begin
        if (move >= RECAL_DELTA) recals_delta++;
        else recals_bound++;
        drop_fall = fall_no + 1;
        recal_due = 1;
        c_ok = 0;
      end else begin
        pub_fall = fall_no + 1;
        pub_code = tb_ref::code(N, dd, hbd, exp_c16, TRIM);
        pub_dcorr = tb_ref::dcorr(dd, hbd, exp_c16);
        pub_is_d1 = 0;
        conv_count = cnt;
      end
    end
    // Else C is still being computed (N <= 8): the conversion is not published.
  endtask

  // End of a run, at the rise that starts the next one, whose decision hbd
  // is the run's bs_N+1.
  task automatic end_run(input int hbd);
    real v_res, lhs, rhs, vref;
    vref = run_vbe + ALPHA * DVBE;
    if (run_transfers != N)
      fail($sformatf("run of %0d transfers where N = %0d", run_transfers, N));
    v_res = v_start - vint;
    lhs = (CI / CV) * v_res;
    if (run_cal) rhs = 2.0 * run_zeros * run_vbe - N * run_vbe + N * VOS;
    else rhs = run_zeros * vref - N * run_vbe + N * VOS;
    if (lhs - rhs > 1e-9 || rhs - lhs > 1e-9)
      fail($sformatf("charge balance off: %g against %g", lhs, rhs));
    if (run_cal) begin
      real ideal = N / 2.0 - N * VOS / (2.0 * run_vbe);
      if (run_zeros - ideal > 2.0 || ideal - run_zeros > 2.0)
        fail($sformatf("calibration count %0d far from %g", run_zeros, ideal));
      last_cal_count = run_zeros;
      runs_cal++;
    end else begin
      real ideal = N * (run_vbe - VOS) / vref;
      if (run_zeros - ideal > 2.0 || ideal - run_zeros > 2.0)
        fail($sformatf("conversion count %0d far from %g", run_zeros, ideal));
      last_conv_count = run_zeros;
      expect_d = 1;
      runs_conv++;
      conversion_rules(run_zeros, hbd);
    end
  endtask

  always @(posedge clk) begin
    bit decision;
    decision = (vint < 0.0);        // comparator: bs = 1 when vint < vcm
    cal_l = cal;                    // lt_phases latches on the rise
    rst_l = rst_int;
    if (!rst_n) in_run = 0;         // an interrupted run is not checked
    if (rst_l) begin
      if (in_run && run_transfers > 1) end_run(int'(decision));
      else if (in_run && run_transfers == 1 && run_cal)
        fail("a calibration run of one transfer");
      vint = 0.0;                   // the reset of C_I, after the decision
      v_start = vint;
      if (expect_dc == 0 && run_cal == 1 && in_run) begin
        first_conv_bit = int'(decision);// bs_N+1 of the calibration run
        expect_dc = 1;
        exp_dc = last_cal_count;    // the next conversion is D1
        exp_hb = first_conv_bit;
        d1_next = 1;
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
        if (TEST_CONV) begin
          exp_dc = DC_LOAD;         // the first conversion is D1, with the loads
          exp_hb = HB_LOAD;
          d1_next = 1;
        end
        if (cal_l) cal_starts++;
      end else if (in_run && recal_due) begin
        if (!cal_l) fail("no calibration after a recalibration decision");
        else cal_starts++;
        recal_due = 0;
      end else if (cal_l && falls_since_release >= 0)
        fail($sformatf("calibration %0d falls after the release with no recalibration due", falls_since_release));
      if (in_run) begin
        runs_started++;
        if (runs_started > 1) vbe = vbe + VBE_STEP;
        run_vbe = vbe;
      end
    end
    if (in_run) begin
      run_decisions++;
      if (decision == 0) run_zeros++;
    end
    #20 bs = decision;              // the comparator's latch holds it ~20 ns on
  end

  always @(negedge clk) begin
    last_fall = $realtime;
    fall_no++;
    if (falls_since_release >= 0) falls_since_release++;
    #10;                            // phi2: the transfer that the bit selects
    if (cal_l) vint += (bs ? (CV / CI) * vbe : -(CV / CI) * vbe);
    else vint += (bs ? (CV / CI) * vbe : -(CA / CI) * DVBE);
    vint -= (CV / CI) * VOS;
    if (in_run) run_transfers++;
  end

  // ---------------------------------------------------------- output checks
  // cal, rst_int, code and valid change only on CLK's fall (the asynchronous
  // reset aside).
  always @(cal or rst_int or code or valid) begin
    if (rst_n && $realtime != last_fall && $realtime > 0)
      fail($sformatf("cal/rst_int/code/valid changed off a fall (last fall at %0.3f us)", last_fall / 1000.0));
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

  // d_valid / dc_valid: one cycle high; CODE and VALID against the rules;
  // checked in the middle of phi2.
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
                 N / 2.0 - N * VOS / (2.0 * run_vbe));
      end
      expect_dc = 0;
    end else dcv_cycles = 0;
    if (dcv_cycles > 1) fail("dc_valid high for more than one cycle");

    if (rst_n) begin
      if (fall_no == pub_fall) begin
        if (valid !== 1'b1) fail($sformatf("VALID is %b where CODE %0d is due", valid, pub_code));
        if (code !== 10'(pub_code)) fail($sformatf("CODE = %0d where the model's arithmetic gives %0d", code, pub_code));
        if (longint'(dcorr) != pub_dcorr)
          fail($sformatf("dcorr = %0d where the model's D_corr16 is %0d", dcorr, pub_dcorr));
        if (pub_is_d1) begin
          if (last_valid) fail("VALID was already high before D1's CODE");
          if (dc !== 11'(exp_dc) || hb !== 1'(exp_hb))
            fail($sformatf("dc, hb = %0d, %0d where D1's CODE is formed from %0d, %0d", dc, hb, exp_dc, exp_hb));
          c_ok = 1;
          ok_after = fall_no;
          code_ref = pub_code;
          conv_count = 1;
        end
        if (TRIM == 32767 && code !== 10'd1023) fail("TRIM16 = 32767 does not saturate CODE at 1023");
        if (TRIM == -32768 && code !== 10'd0) fail("TRIM16 = -32768 does not saturate CODE at 0");
        published++;
        pub_fall = -1;
      end else if (fall_no == drop_fall) begin
        if (valid !== 1'b0) fail("VALID still high after a recalibration decision");
        if (code !== 10'(last_code) || longint'(dcorr) != last_dcorr)
          fail("CODE or dcorr changed at a recalibration decision");
        drop_fall = -1;
      end else if (valid !== last_valid || code !== 10'(last_code) || longint'(dcorr) != last_dcorr) begin
        fail($sformatf("CODE %0d -> %0d, dcorr %0d -> %0d, VALID %b -> %b at a fall with no publish",
                       last_code, code, last_dcorr, dcorr, last_valid, valid));
      end
      last_valid = valid;
      last_code = int'(code);
      last_dcorr = longint'(dcorr);
    end
  end

  // ----------------------------------------------------------------- stimulus
  task automatic release_reset();
    #(PERIOD * 1.3);
    rst_n = 1'b1;
    falls_since_release = 0;
    in_run = 0;
    run_cal = 0;
  endtask

  task automatic restart_rules();
    d1_next = 0;
    c_ok = 0;
    pub_fall = -1;
    drop_fall = -1;
    recal_due = 0;
    last_code = 0;
    last_dcorr = 0;
    last_valid = 0;
  endtask

  initial begin
    failures = 0;
    done = 0;
    release_reset();
    wait (runs_conv >= CONVERSIONS);
    if (cal_starts != (TEST_CONV ? 0 : 1) + recals_delta + recals_bound - (recal_due ? 1 : 0))
      fail($sformatf("%0d calibrations where the rules call for %0d", cal_starts,
                     (TEST_CONV ? 0 : 1) + recals_delta + recals_bound - (recal_due ? 1 : 0)));
    if (RERESET) begin
      // Reset in the middle of a conversion: the sequence starts again.
      repeat (N / 2) @(posedge clk);
      #(PERIOD * 0.3) rst_n = 1'b0;
      in_run = 0;
      falls_since_release = -1;
      #1;
      if (rst_int !== 1'b1 || cal !== 1'b0 || code !== 10'd0 || valid !== 1'b0 || dcorr !== '0)
        fail("reset does not force rst_int = 1, cal = 0, CODE = 0, VALID = 0, dcorr = 0");
      restart_rules();
      runs_cal = 0;
      runs_conv = 0;
      cal_starts = 0;
      recals_delta = 0;
      recals_bound = 0;
      expect_dc = 0;
      expect_d = 0;
      release_reset();
      wait (runs_conv >= 1);
      if (runs_cal != 1) fail("no calibration after the second reset");
    end
    // D1's CODE may still be due (it comes 3L + 9 falls after D1's run).
    repeat (3 * L + 11) @(negedge clk);
    #200;
    if (pub_fall >= 0 || drop_fall >= 0) fail("a CODE or a VALID fall still due at the end");
    if (published == 0) fail("no CODE was published");
    if (recals_delta < MIN_DELTA_RECALS)
      fail($sformatf("%0d recalibrations on CODE's move where the case needs %0d", recals_delta, MIN_DELTA_RECALS));
    if (recals_bound < MIN_BOUND_RECALS)
      fail($sformatf("%0d recalibrations on the bound where the case needs %0d", recals_bound, MIN_BOUND_RECALS));
    $display("%s: N = %0d, WAIT = %0d, test_conv = %0d, TRIM = %0d: %0d conversions, %0d CODEs published, last CODE %0d (VALID %b), recalibrations %0d on CODE's move and %0d on the bound, last d = %0d, %0d failures",
             NAME, N, WAIT, TEST_CONV, TRIM, runs_conv, published, code, valid, recals_delta, recals_bound, d, failures);
    done = 1;
  end
endmodule

module tb_letherm_ctrl;
  import "DPI-C" function void tb_report(input int failures);
  localparam int NH = 16;  // harnesses
  localparam int NV = 9;   // vector units
  localparam int VN[NV] = '{4, 8, 16, 32, 64, 128, 256, 512, 1024};
  int f[NH];
  bit dn[NH];
  int vf[NV], vtaken[NV], vlines[NV], vrand[NV], vsweep[NV];
  bit vdn[NV];

  // The arithmetic against the model, one unit for each N.
  for (genvar i = 0; i < NV; i++) begin : g_vec
    tb_vectors #(.N(VN[i])) v (vf[i], vtaken[i], vlines[i], vrand[i], vsweep[i], vdn[i]);
  end

  // TRIM is TRIM16, in sixteenths of a code (83 = 5 3/16 codes).
  // The full sequence at 25 C, -40 C and 85 C (VBE, dVBE of the pair), then
  // the benches' short one, in calibration and in test_conv.
  tb_harness #(.NAME("full_25C"), .N(1024), .WAIT(64), .CONVERSIONS(2), .RERESET(1), .TRIM(83),
               .VBE(0.650), .DVBE(0.0538), .VOS(0.025)) h0 (f[0], dn[0]);
  tb_harness #(.NAME("full_m40C"), .N(1024), .WAIT(64), .CONVERSIONS(1), .TRIM(-4807),
               .VBE(0.760), .DVBE(0.0421), .VOS(-0.030)) h1 (f[1], dn[1]);
  tb_harness #(.NAME("full_85C"), .N(1024), .WAIT(64), .CONVERSIONS(1), .TRIM(0),
               .VBE(0.530), .DVBE(0.0646), .VOS(0.001)) h2 (f[2], dn[2]);
  tb_harness #(.NAME("short"), .N(64), .WAIT(4), .CONVERSIONS(4), .RERESET(1), .TRIM(83),
               .VBE(0.650), .DVBE(0.0538), .VOS(0.010)) h3 (f[3], dn[3]);
  tb_harness #(.NAME("short_test_conv"), .N(64), .WAIT(4), .TEST_CONV(1), .CONVERSIONS(4),
               .DC_LOAD(29), .HB_LOAD(1), .TRIM(-9),
               .VBE(0.650), .DVBE(0.0538), .VOS(0.0)) h4 (f[4], dn[4]);
  tb_harness #(.NAME("short_wait1"), .N(64), .WAIT(1), .CONVERSIONS(2),
               .VBE(0.700), .DVBE(0.0480), .VOS(-0.005)) h5 (f[5], dn[5]);
  // Recalibration on CODE's move: VBE falls 4 mV a run (about 1.5 codes).
  tb_harness #(.NAME("ramp_1024"), .N(1024), .WAIT(64), .CONVERSIONS(26), .TRIM(88),
               .VBE(0.700), .VBE_STEP(-0.004), .DVBE(0.0538), .VOS(0.028),
               .MIN_DELTA_RECALS(2)) h6 (f[6], dn[6]);
  // Recalibration on the bound: 256 conversions at N = 64, and a bound of 4 at N = 16.
  tb_harness #(.NAME("bound_64"), .N(64), .WAIT(4), .CONVERSIONS(262), .TRIM(80),
               .VBE(0.650), .DVBE(0.0538), .VOS(0.015), .MIN_BOUND_RECALS(1)) h7 (f[7], dn[7]);
  tb_harness #(.NAME("bound_16_of_4"), .N(16), .WAIT(4), .CONVERSIONS(14), .RECAL_MAX(4),
               .VBE(0.650), .DVBE(0.0538), .VOS(0.015), .MIN_BOUND_RECALS(3)) h8 (f[8], dn[8]);
  // TRIM16 at the ends of its 16 bits: CODE saturates.
  tb_harness #(.NAME("trim_max"), .N(64), .WAIT(4), .TEST_CONV(1), .CONVERSIONS(3),
               .DC_LOAD(40), .HB_LOAD(0), .TRIM(32767),
               .VBE(0.650), .DVBE(0.0538), .VOS(0.0)) h9 (f[9], dn[9]);
  tb_harness #(.NAME("trim_min"), .N(64), .WAIT(4), .CONVERSIONS(3), .TRIM(-32768),
               .VBE(0.650), .DVBE(0.0538), .VOS(0.02)) h10 (f[10], dn[10]);
  // A test load above N (taken as N), and a large offset (D_c far from N/2).
  tb_harness #(.NAME("load_above_n"), .N(64), .WAIT(4), .TEST_CONV(1), .CONVERSIONS(2),
               .DC_LOAD(2000), .HB_LOAD(0), .TRIM(0),
               .VBE(0.650), .DVBE(0.0538), .VOS(0.0)) h11 (f[11], dn[11]);
  tb_harness #(.NAME("large_offset"), .N(256), .WAIT(4), .CONVERSIONS(3), .TRIM(0),
               .VBE(0.600), .DVBE(0.0538), .VOS(0.080)) h12 (f[12], dn[12]);
  // Short runs: the arithmetic outlasts a run (conversions skipped until C is known).
  tb_harness #(.NAME("n8"), .N(8), .WAIT(2), .CONVERSIONS(6), .TRIM(51),
               .VBE(0.650), .DVBE(0.0538), .VOS(0.01)) h13 (f[13], dn[13]);
  tb_harness #(.NAME("n4"), .N(4), .WAIT(1), .CONVERSIONS(8), .TRIM(-37),
               .VBE(0.650), .DVBE(0.0538), .VOS(0.01)) h14 (f[14], dn[14]);
  // The product's length with the offset of BR1's tail: V_os = 78 mV on VBE = 0.65 V,
  // k near -0.12 (D_c near 451), where the third pass carries a code.
  tb_harness #(.NAME("large_offset_1024"), .N(1024), .WAIT(64), .CONVERSIONS(3), .TRIM(-21),
               .VBE(0.650), .DVBE(0.0538), .VOS(0.078)) h15 (f[15], dn[15]);

  initial begin
    int total, taken, randoms;
    wait (dn.and() == 1'b1 && vdn.and() == 1'b1);
    total = 0;
    foreach (f[i]) total += f[i];
    taken = 0;
    foreach (vf[i]) begin
      total += vf[i];
      taken += vtaken[i];
    end
    randoms = vrand[0];
    if (vsweep[0] < 8000) begin
      $display("FAIL vectors: %0d sweep vectors, fewer than 8,000", vsweep[0]);
      total++;
    end
    // Every vector must have been checked, and the file must hold enough.
    if (taken != vlines[0]) begin
      $display("FAIL vectors: %0d checked of the %0d in the file (an N with no unit?)", taken, vlines[0]);
      total++;
    end
    if (randoms < 10000) begin
      $display("FAIL vectors: %0d random vectors, fewer than 10,000", randoms);
      total++;
    end
    $display("vectors: %0d checked (%0d random, %0d sweep), sequence cases: %0d", taken, randoms, vsweep[0], NH);
    tb_report(total);
    $finish;
  end

  // A hung bench is a failure, not a silent pass.
  initial begin
    #(64'd200_000_000);
    $display("FAIL timeout: the harnesses did not finish");
    tb_report(-1);
    $finish;
  end
endmodule
