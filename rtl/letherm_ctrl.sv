// letherm_ctrl: the sequencer and counters of the Letherm temperature sensor.
//
// Architecture ("Timing", "Calibration") and design review L1. CLK high is
// phi1 (sample), CLK low is phi2 (transfer). The comparator decides bs at
// CLK's rise and holds it in its SR latch until the next rise; this block
// samples bs and changes cal and rst_int on CLK's fall, and lt_phases latches
// cal and rst_int on the next rise, so a cycle's routing is fixed before its
// phi1 whatever the delay of this logic.
//
// Sequence after reset:
//   rst_int high while reset; WAIT cycles (the bias and vcm settle, C_I is
//   held in reset); one calibration run (cal = 1) of N cycles; conversions
//   (cal = 0) of N cycles back to back.
//   With test_conv high when reset is released the first run is a conversion
//   (no wait, no calibration): the benches' test mode.
//
// Runs and the reset cycle (L1): a run is N cycles, k = 1..N; bit k is the
// decision at the rise of cycle k, sampled here at the fall of cycle k, and
// selects the transfer of cycle k's phi2. rst_int goes high at the fall of the
// last cycle N and low at the fall of cycle 1 of the next run, so lt_phases
// shorts C_I in the phi1 of cycle 1 (after the comparator's decision). That
// decision, bs_N+1, is both the old run's half-step bit and bit 1 of the new
// run: each run is exactly N transfers, and all of them are counted.
//
// Outputs:
//   d, d_valid    count of bs = 0 over the last conversion.
//   dc, hb,       count of bs = 0 over the calibration run, and the half-step
//   dc_valid      bit hb = bs_N+1 (1: positive residue, D_c high; design
//                 review O2: D_c' = D_c + 1/4 - hb/2).
//   A run's count is published one cycle after its last one: d (or dc and hb)
//   is updated and d_valid (or dc_valid) pulses for one cycle at the fall of
//   cycle 1 of the next run, when the run's N-th transfer is over and bs_N+1
//   is known. d holds until the next conversion ends; dc and hb until the next
//   calibration (the next reset).
//
// Every flip-flop runs on CLK's fall. rst_n is asserted asynchronously and
// released through a two-stage synchroniser on the same edge, so the sequence
// starts at the second fall after the release. While rst_n is low (or the
// synchroniser has not released), rst_int is forced high and cal low by gates
// after the flip-flops, so they hold their reset values from the first
// evaluation, whatever the flip-flops' power-up state (d_cosim evaluates the
// model only on an input change).
// The calibration arithmetic, trim, CODE and VALID come later.

module letherm_ctrl #(
    parameter int N = 1024,  // cycles a run (transfers a conversion)
    parameter int WAIT = 64  // cycles from the reset's release to the calibration run
) (
    input  logic        clk,        // CLK, high = phi1
    input  logic        rst_n,      // asynchronous, active low
    input  logic        bs,         // comparator bit, 1 when vint < vcm
    input  logic        test_conv,  // high at reset release: start in conversion
    output logic        cal,        // 1: calibration routing (lt_phases latches it on CLK's rise)
    output logic        rst_int,    // 1: short C_I in the next phi1 (latched on CLK's rise)
    output logic [10:0] d,          // count of bs = 0 over the last conversion
    output logic [10:0] dc,         // count of bs = 0 over the calibration run
    output logic        d_valid,    // one-cycle pulse when d is updated
    output logic        dc_valid,   // one-cycle pulse when dc and hb are updated
    output logic        hb          // half-step bit bs_N+1 after the calibration run
);

  localparam int CW = $clog2(N + 1);  // counter width: 0..N
  localparam int WW = (WAIT > 1) ? $clog2(WAIT + 1) : 1;

  // Elaboration checks: a clear error, not a silently wrong counter.
  initial begin
    if (N < 2 || N > 2047) $error("letherm_ctrl: N = %0d is out of range 2..2047 (d is 11 bits)", N);
    if (WAIT < 1) $error("letherm_ctrl: WAIT = %0d must be at least 1", WAIT);
  end

  // Reset synchroniser: asserted at once, released on the second fall.
  logic [1:0] rst_sync;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else rst_sync <= {rst_sync[0], 1'b1};
  end
  wire rst_q_n = rst_sync[1];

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

  // Reset forces the outputs, from the first evaluation on.
  assign cal     = cal_q & rst_q_n & rst_n;
  assign rst_int = rst_int_q | ~rst_q_n | ~rst_n;

  // The count including this fall's bit.
  wire [CW-1:0] zeros_now = zeros + {{(CW - 1) {1'b0}}, ~bs};

  always_ff @(negedge clk or negedge rst_q_n) begin
    if (!rst_q_n) begin
      state     <= S_START;
      wcount    <= '0;
      cyc       <= '0;
      zeros     <= '0;
      after_cal <= 1'b0;
      after_conv <= 1'b0;
      count_hold <= '0;
      cal_q       <= 1'b0;
      rst_int_q   <= 1'b1;
      d         <= '0;
      dc        <= '0;
      hb        <= 1'b0;
      d_valid   <= 1'b0;
      dc_valid  <= 1'b0;
    end else begin
      d_valid  <= 1'b0;
      dc_valid <= 1'b0;
      unique case (state)
        S_START: begin
          if (test_conv) begin
            // The next cycle is cycle 1 of a conversion; rst_int is still high.
            state <= S_RUN;
            cyc   <= CW'(1);
            zeros <= '0;
            cal_q   <= 1'b0;
          end else if (WAIT == 1) begin
            state <= S_RUN;
            cyc   <= CW'(1);
            zeros <= '0;
            cal_q   <= 1'b1;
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
            cal_q   <= 1'b1;  // the next cycle is cycle 1 of calibration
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
              dc        <= count_hold;
              hb        <= bs;
              dc_valid  <= 1'b1;
              after_cal <= 1'b0;
            end
            if (after_conv) begin
              d          <= count_hold;
              d_valid    <= 1'b1;
              after_conv <= 1'b0;
            end
          end
          if (cyc == CW'(N)) begin
            // Last cycle: the run's count is complete; the next cycle is
            // cycle 1 of a conversion, whose phi1 resets C_I.
            count_hold <= 11'(zeros_now);
            if (cal_q) after_cal <= 1'b1;
            else after_conv <= 1'b1;
            rst_int_q <= 1'b1;
            cal_q     <= 1'b0;
            cyc     <= CW'(1);
            zeros   <= '0;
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
