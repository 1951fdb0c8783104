// letherm_ctrl: the sequencer, counters and calibration arithmetic of the
// Letherm temperature sensor: CODE[9:0] and VALID.
//
// Architecture ("Timing", "Calibration", "Blocks and ports"), design review
// L1, O1, O2, O4 and, of the built sensor, BR1 and BR5. CLK high is phi1
// (sample), CLK low is phi2 (transfer). The comparator decides bs at CLK's
// rise and holds it in its SR latch until the next rise; this block samples
// bs and changes cal and rst_int on CLK's fall, and lt_phases latches cal and
// rst_int on the next rise, so a cycle's routing is fixed before its phi1
// whatever the delay of this logic.
//
// Sequence after reset:
//   rst_int high while reset; WAIT cycles (the bias and vcm settle, C_I is
//   held in reset); one calibration run (cal = 1) of N cycles; conversions
//   (cal = 0) of N cycles back to back. The first conversion after a
//   calibration is D1: the correction C is formed from D_c, hb and D1 by
//   letherm_cal (three serial shift-add passes, 3L + 8 cycles from D1's last
//   fall), and D1's CODE is published at the fall after it is done, 3L + 9
//   falls after D1's last (cycle 27 of the next run at N = 64, 39 at
//   N = 1024); VALID rises with it. Each later conversion's CODE is published
//   one cycle after its run ends, with d_valid, when its own bs_N+1 is known.
//   Recalibration (architecture, "Calibration"; second review, case 3): when a
//   conversion ends with |CODE' - CODE_ref| >= RECAL_DELTA, CODE_ref being D1's
//   published CODE, or when it is the RECAL_MAX-th conversion since the
//   calibration (D1 is the first), its CODE is not published, VALID falls at
//   the fall after the run (cycle 1 of the next), and the next run is a
//   calibration; its first conversion is the new D1. CODE' is the CODE of the
//   count with hb taken as 0: the rule is decided at the run's last fall,
//   where the next run's routing is set, one fall before the run's own bs_N+1
//   is known (CODE' is the published CODE or one below it). CODE holds its
//   last value while VALID is low. A conversion that ends while C is still
//   being computed (only for N <= 8, where the three passes outlast a run) is
//   not published either.
//   With test_conv high when reset is released the first run is a conversion
//   (no wait, no calibration) and D_c, hb are taken from dc_load, hb_load:
//   the benches' test mode. That conversion is D1; later recalibrations are
//   real calibrations.
//
// Runs and the reset cycle (L1): a run is N cycles, k = 1..N; bit k is the
// decision at the rise of cycle k, sampled here at the fall of cycle k, and
// selects the transfer of cycle k's phi2. rst_int goes high at the fall of the
// last cycle N and low at the fall of cycle 1 of the next run, so lt_phases
// shorts C_I in the phi1 of cycle 1 (after the comparator's decision). That
// decision, bs_N+1, is both the old run's half-step bit and bit 1 of the new
// run: each run is exactly N transfers, and all of them are counted.
//
// CODE (letherm_cal, letherm_code; model/calibration.py holds the same arithmetic):
//   C16      = (K D1 (2^(2L+2) - 2^(L+1) K + K^2)) >>> (3L - 1),
//              K = 4 D_c + 1 - 2 hb - 2N (O2), so C = k D1 (1 - k + k^2),
//              k = (2 D_c' - N)/N, D_c' = D_c + 1/4 - hb/2 (O1, O4, BR1);
//   D_corr16 = 16 D + 4 - 8 hb_D - C16, hb_D the conversion's own bs_N+1 (BR5);
//   CODE     = clamp((16 N + TRIM16 - D_corr16 + 8) >>> 4, 0, 1023).
//   TRIM16 is 16-bit two's complement in sixteenths of a code; the sum is
//   wide, so a trim at either end saturates CODE at 0 or 1023. The trim pins
//   are read when a CODE is formed. The architecture's "Timing" names
//   TRIM[9:0] and a VALID that pulses with each CODE; this block follows the
//   later issues: a 16-bit TRIM16 with four fraction bits, and VALID a level
//   that is high while CODE holds a reading of the present calibration.
//
// Outputs:
//   code, valid   the reading and its validity (above).
//   dcorr         D_corr16 of the conversion whose CODE is on code, changed
//                 with it (the tester's read-out at 25 C, from which it writes
//                 TRIM16 = round(16 CODE_25C) - (16 N - D_corr16); model/calibration.py,
//                 trim16_for). L + 8 bits two's complement.
//   d, d_valid    count of bs = 0 over the last conversion.
//   dc, hb,       count of bs = 0 over the calibration run, and the half-step
//   dc_valid      bit hb = bs_N+1 (1: positive residue, D_c high; design
//                 review O2: D_c' = D_c + 1/4 - hb/2). In test mode dc and hb
//                 show dc_load and hb_load from the release on (no dc_valid);
//                 letherm_cal takes a D_c above N as N.
//   A run's count is published one cycle after its last one: d (or dc and hb)
//   is updated and d_valid (or dc_valid) pulses for one cycle at the fall of
//   cycle 1 of the next run, when the run's N-th transfer is over and bs_N+1
//   is known. d holds until the next conversion ends; dc and hb until the next
//   calibration.
//
// Every flip-flop runs on CLK's fall. rst_n is asserted asynchronously and
// released through a two-stage synchroniser on the same edge, so the sequence
// starts at the second fall after the release. While rst_n is low (or the
// synchroniser has not released), gates after the flip-flops force rst_int
// high and every other output low (CODE 0, VALID 0, dcorr 0), from the first
// evaluation, whatever the flip-flops' power-up state (d_cosim evaluates the
// model only on an input change). A reset in mid-conversion (or in the middle
// of the arithmetic) drops VALID at once; it rises again only with the CODE
// of the first conversion after the next calibration.

module letherm_ctrl #(
    parameter int N = 1024,          // cycles a run (transfers a conversion), 2^L, 4..1024
    parameter int WAIT = 64,         // cycles from the reset's release to the calibration run
    parameter int RECAL_DELTA = 16,  // |CODE - CODE_ref| that starts a recalibration
    parameter int RECAL_MAX = 256    // conversions after a calibration that start one in any case
) (
    input  logic        clk,        // CLK, high = phi1
    input  logic        rst_n,      // asynchronous, active low
    input  logic        bs,         // comparator bit, 1 when vint < vcm
    input  logic        test_conv,  // high at reset release: start in conversion (test mode)
    input  logic [15:0] trim,       // TRIM16, two's complement, sixteenths of a code, written by the tester
    input  logic [10:0] dc_load,    // test mode: D_c for the first conversion
    input  logic        hb_load,    // test mode: hb for the first conversion
    output logic        cal,        // 1: calibration routing (lt_phases latches it on CLK's rise)
    output logic        rst_int,    // 1: short C_I in the next phi1 (latched on CLK's rise)
    output logic [9:0]  code,       // CODE, changed only when a reading is published
    output logic        valid,      // 1: code is a reading of the present calibration
    output logic signed [$clog2(N)+7:0] dcorr,  // D_corr16 of the reading on code
    output logic [10:0] d,          // count of bs = 0 over the last conversion
    output logic [10:0] dc,         // count of bs = 0 over the calibration run
    output logic        d_valid,    // one-cycle pulse when d is updated
    output logic        dc_valid,   // one-cycle pulse when dc and hb are updated
    output logic        hb          // half-step bit bs_N+1 after the calibration run
);

  localparam int L = $clog2(N);
  localparam int CW = $clog2(N + 1);  // counter width: 0..N
  localparam int WW = (WAIT > 1) ? $clog2(WAIT + 1) : 1;
  localparam int RCW = $clog2(RECAL_MAX + 1);  // conversions since the calibration: 0..RECAL_MAX

  // Elaboration checks: a clear error, not a silently wrong counter (one
  // string each: Icarus takes no format arguments in elaboration tasks).
  if (N < 4 || N > 1024 || (N & (N - 1)) != 0) begin : g_bad_n
    $error("letherm_ctrl: parameter N is not a power of two from 4 to 1024");
  end
  if (WAIT < 1) begin : g_bad_wait
    $error("letherm_ctrl: parameter WAIT must be at least 1");
  end
  if (RECAL_DELTA < 1 || RECAL_DELTA > 1023) begin : g_bad_delta
    $error("letherm_ctrl: parameter RECAL_DELTA is outside 1 .. 1023");
  end
  if (RECAL_MAX < 2 || RECAL_MAX > 65535) begin : g_bad_max
    $error("letherm_ctrl: parameter RECAL_MAX is outside 2 .. 65535 (D1 itself is conversion 1)");
  end

  // Reset synchroniser: asserted at once, released on the second fall.
  logic [1:0] rst_sync;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else rst_sync <= {rst_sync[0], 1'b1};
  end
  wire rst_q_n = rst_sync[1];
  wire run_ok = rst_q_n & rst_n;  // 0 while reset or not yet released

  typedef enum logic [1:0] {
    S_START,  // first fall after the release: choose wait or test conversion
    S_WAIT,   // waiting for the bias and vcm, C_I held in reset
    S_RUN     // a run of N cycles (calibration when cal = 1)
  } state_t;

  state_t          state;
  logic [WW-1:0]   wcount;     // wait cycles seen
  logic [CW-1:0]   cyc;        // index of the cycle that ends at this fall, 1..N
  logic [CW-1:0]   zeros;      // bs = 0 seen in the run so far, before this fall
  logic            after_cal;  // the run under way follows the calibration run
  logic            after_conv; // the run under way follows a conversion
  logic [10:0]     count_hold; // the last run's count, published at cycle 1 of the next
  logic            cal_q, rst_int_q;
  logic [10:0]     d_q, dc_q;
  logic            hb_q, d_valid_q, dc_valid_q;

  // Calibration state.
  logic            d1_due;     // the next conversion to end is D1
  logic            c_ok;       // C16 of the present calibration is known, D1's CODE published
  logic [10:0]     d1_hold;    // D1, for its CODE when letherm_cal is done
  logic            d1_hb;      // D1's own bs_N+1, for its CODE
  logic            d1_hb_due;  // D1 has just ended: its bs_N+1 comes at this fall
  logic [9:0]      code_q;     // CODE as published
  logic signed [L+7:0] dcorr_q;  // D_corr16 as published
  logic            valid_q;
  logic [9:0]      code_ref;   // D1's CODE: the reference for RECAL_DELTA
  logic [RCW-1:0]  conv_count; // conversions since the calibration, D1 included
  logic            pub;        // publish the CODE of count_hold and bs at the next fall (cycle 1)
  logic            drop;       // VALID falls at the next fall (recalibration)

  // Reset forces the outputs, from the first evaluation on.
  assign cal      = cal_q & run_ok;
  assign rst_int  = rst_int_q | ~run_ok;
  assign code     = code_q & {10{run_ok}};
  assign valid    = valid_q & run_ok;
  assign dcorr    = dcorr_q & {(L + 8) {run_ok}};
  assign d        = d_q & {11{run_ok}};
  assign dc       = dc_q & {11{run_ok}};
  assign hb       = hb_q & run_ok;
  assign d_valid  = d_valid_q & run_ok;
  assign dc_valid = dc_valid_q & run_ok;

  // The count including this fall's bit.
  wire [CW-1:0] zeros_now = zeros + {{(CW - 1) {1'b0}}, ~bs};

  // This fall ends a conversion (cycle N with cal low).
  wire conv_end = (state == S_RUN) && (cyc == CW'(N)) && !cal_q;

  // The arithmetic unit: started at the fall that ends D1, with D1 = zeros_now.
  logic              cal_busy, cal_done;
  logic signed [L+6:0] c16;
  wire               cal_start = conv_end && d1_due && !cal_busy;

  letherm_cal #(.N(N)) u_cal (
      .clk  (clk),
      .rst_n(rst_q_n),
      .start(cal_start),
      .dc   (dc_q),
      .hb   (hb_q),
      .d1   (11'(zeros_now)),
      .busy (cal_busy),
      .done (cal_done),
      .c16  (c16)
  );

  // CODE and D_corr16 of the count at hand: D1 with its own bs_N+1 while its
  // correction is under way (used when it is done); else at cycle 1 of a run
  // the conversion that ended at the last fall, with this fall's bit, its
  // bs_N+1 (published); else the conversion that ends at this fall, with hb
  // taken as 0 (CODE', for the recalibration rule only).
  logic [9:0]        code_now;
  logic signed [L+7:0] dcorr_now;
  wire               at_cycle1 = (state == S_RUN) && (cyc == CW'(1));
  letherm_code #(.N(N)) u_code (
      .d    (!c_ok ? d1_hold : at_cycle1 ? count_hold : 11'(zeros_now)),
      .hb   (!c_ok ? d1_hb : at_cycle1 & bs),
      .c16  (c16),
      .trim (trim),
      .dcorr(dcorr_now),
      .code (code_now)
  );

  // The recalibration rule (model/calibration.py, recalibrate), for the
  // conversion that ends at this fall, counted as conversion conv_count + 1,
  // on CODE' (hb taken as 0).
  wire signed [10:0] code_diff = signed'({1'b0, code_now}) - signed'({1'b0, code_ref});
  wire [10:0] code_move = code_diff[10] ? 11'(-code_diff) : code_diff;
  wire [RCW-1:0] count_next = conv_count + 1'b1;
  wire recal_now = (code_move >= 11'(RECAL_DELTA)) || (count_next >= RCW'(RECAL_MAX));

  always_ff @(negedge clk or negedge rst_q_n) begin
    if (!rst_q_n) begin
      state      <= S_START;
      wcount     <= '0;
      cyc        <= '0;
      zeros      <= '0;
      after_cal  <= 1'b0;
      after_conv <= 1'b0;
      count_hold <= '0;
      cal_q      <= 1'b0;
      rst_int_q  <= 1'b1;
      d_q        <= '0;
      dc_q       <= '0;
      hb_q       <= 1'b0;
      d_valid_q  <= 1'b0;
      dc_valid_q <= 1'b0;
      d1_due     <= 1'b0;
      c_ok       <= 1'b0;
      d1_hold    <= '0;
      d1_hb      <= 1'b0;
      d1_hb_due  <= 1'b0;
      code_q     <= '0;
      dcorr_q    <= '0;
      valid_q    <= 1'b0;
      code_ref   <= '0;
      conv_count <= '0;
      pub        <= 1'b0;
      drop       <= 1'b0;
    end else begin
      d_valid_q  <= 1'b0;
      dc_valid_q <= 1'b0;

      // D1's correction is done: publish D1's CODE, which is the reference
      // for the recalibration rule, and count D1 as conversion 1.
      if (cal_done) begin
        code_q     <= code_now;
        dcorr_q    <= dcorr_now;
        valid_q    <= 1'b1;
        code_ref   <= code_now;
        conv_count <= RCW'(1);
        c_ok       <= 1'b1;
      end

      unique case (state)
        S_START: begin
          if (test_conv) begin
            // The next cycle is cycle 1 of a conversion, which is D1, with
            // D_c and hb from the test pins; rst_int is still high.
            state  <= S_RUN;
            cyc    <= CW'(1);
            zeros  <= '0;
            cal_q  <= 1'b0;
            dc_q   <= dc_load;
            hb_q   <= hb_load;
            d1_due <= 1'b1;
          end else if (WAIT == 1) begin
            state <= S_RUN;
            cyc   <= CW'(1);
            zeros <= '0;
            cal_q <= 1'b1;
          end else begin
            state  <= S_WAIT;
            wcount <= WW'(1);
          end
        end
        S_WAIT: begin
          // This fall ends wait cycle wcount + 1.
          if (wcount == WW'(WAIT - 1)) begin
            state <= S_RUN;
            cyc   <= CW'(1);
            zeros <= '0;
            cal_q <= 1'b1;  // the next cycle is cycle 1 of calibration
          end else begin
            wcount <= wcount + 1'b1;
          end
        end
        S_RUN: begin
          if (cyc == CW'(1)) begin
            // The reset of this run's phi1 is done.
            rst_int_q <= 1'b0;
            if (after_cal) begin
              // Bit 1 of the first conversion is the calibration run's bs_N+1.
              dc_q       <= count_hold;
              hb_q       <= bs;
              dc_valid_q <= 1'b1;
              after_cal  <= 1'b0;
            end
            if (after_conv) begin
              d_q        <= count_hold;
              d_valid_q  <= 1'b1;
              after_conv <= 1'b0;
            end
            // Bit 1 of this run is D1's bs_N+1, when D1 has just ended.
            if (d1_hb_due) begin
              d1_hb     <= bs;
              d1_hb_due <= 1'b0;
            end
            // The last conversion's CODE and D_corr16, with this fall's bit as
            // its bs_N+1, or VALID's fall before a recalibration.
            if (pub) begin
              code_q  <= code_now;
              dcorr_q <= dcorr_now;
              valid_q <= 1'b1;
              pub     <= 1'b0;
            end
            if (drop) begin
              valid_q <= 1'b0;
              drop    <= 1'b0;
            end
          end
          if (cyc == CW'(N)) begin
            // Last cycle: the run's count is complete; the next cycle is
            // cycle 1 of the next run, whose phi1 resets C_I.
            count_hold <= 11'(zeros_now);
            rst_int_q  <= 1'b1;
            cal_q      <= 1'b0;
            cyc        <= CW'(1);
            zeros      <= '0;
            if (cal_q) begin
              // A calibration ends: the next conversion is D1.
              after_cal <= 1'b1;
              d1_due    <= 1'b1;
            end else begin
              after_conv <= 1'b1;
              if (cal_start) begin
                // D1 ends: letherm_cal starts at this fall.
                d1_hold   <= 11'(zeros_now);
                d1_hb_due <= 1'b1;
                d1_due    <= 1'b0;
              end else if (c_ok) begin
                if (recal_now) begin
                  // Not published: VALID falls, the next run is a calibration.
                  cal_q <= 1'b1;
                  c_ok  <= 1'b0;
                  drop  <= 1'b1;
                end else begin
                  pub        <= 1'b1;
                  conv_count <= count_next;
                end
              end
              // Else C is still being computed (N <= 8): not published.
              // (d1_due with letherm_cal busy cannot occur: a calibration
              // follows only a done computation.)
            end
          end else begin
            cyc   <= cyc + 1'b1;
            zeros <= zeros_now;
          end
        end
        default: state <= S_START;
      endcase
    end
  end

endmodule
