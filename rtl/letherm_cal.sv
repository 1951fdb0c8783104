// letherm_cal: the offset correction C16 of Letherm's calibration, in three
// serial shift-add passes (architecture, "Calibration"; design review O1, O2,
// O4 and, of the built sensor, BR1). Bit for bit as model/calibration.py's
// correction16, which the logic bench checks it against.
//
// For a run length N = 2^L:
//   half step (O2)  D_c' = D_c + 1/4 - hb/2,   in quarters Q = 4 D_c + 1 - 2 hb
//                   (hb = bs_N+1 = 1: positive residue, D_c is high)
//   scale           k = (2 D_c' - N)/N = K / 2^(L+1),   K = Q - 2N
//   pass 1          P1 = K D1                  serial over D1's L+1 bits
//   pass 2          P2 = P1 (2^(L+1) - K)      serial over the L+4 bits of
//                                              R = 2^(L+1) - K (two's complement)
//   pass 3          S = P1 2^(2L+2) - P2 K     serial over the L+3 bits of K
//                                              (two's complement), the sum
//                                              starting from P1 2^(2L+2)
//   S = K D1 (2^(2L+2) - 2^(L+1) K + K^2), so C = k D1 (1 - k + k^2)
//   = S / 2^(3L+3), kept with four fraction bits, rounded once toward -inf:
//                   C16 = S >>> (3L - 1)
// Why three passes (BR1): with two, C = k D1 (1 - k) leaves k^3 D1/(1 + k)
// against the exact k D1/(1 + k): 0.9 to 1.1 codes at |k| = 0.12, D1 = 560,
// N = 1024, where the drawn offsets give |k| up to 0.1. The third leaves
// k^4 D1/(1 + k), under 0.25 code at |k| = 0.12 for any D1.
//
// Handshake: start is sampled on CLK's fall with dc, hb and d1 (K is kept in
// a register, so the inputs may change after it); busy is high from the next
// fall until done, a one-cycle pulse at the fall that writes c16, 3L + 8 falls
// after the start (L + 1, L + 4 and L + 3 steps: 26 at N = 64, 38 at
// N = 1024). c16 holds until the next done. A start while busy is ignored.
// Inputs above N (only a test load can give them) are taken as N, so the
// widths below always hold.
//
// Widths (N = 2^L, D_c, D1 in 0..N): Q in -1..4N+1, K in -2N-1..2N+1 (L+3 bits
// signed), R = 4N - Q in -1..4N+1 (L+4 bits signed), |P1| <= (2N+1) N < 2^(2L+2),
// |P2| <= (2N+1) N (4N+1) < 2^(3L+4), and since 2^(2L+2) - 2^(L+1) K + K^2 is
// at most 12N^2 + 6N + 1 (at K = -2N-1), |S| <= (2N+1) N (12N^2 + 6N + 1)
// < 32 N^4 = 2^(4L+5) for N >= 4: S fits AW = 4L+6 bits signed (46 at
// N = 1024) and |C16| <= 48N + 49 < 2^(L+6) fits L+7 bits. The accumulator
// works modulo 2^AW (adds, subtracts and left shifts only), so a shifted
// multiplicand that passes AW bits in pass 3 still leaves the exact S.
// P1 2^(2L+2) needs no register of its own: at the end of pass 2 the
// multiplicand holds P1 << (L+3) (under 2^(3L+5), no wrap), and one fixed
// shift by L-1 gives it.
//
// Every flip-flop runs on CLK's fall, reset asynchronously by rst_n (the
// controller's synchronised reset).

module letherm_cal #(
    parameter int N = 1024  // run length, a power of two from 4 to 1024
) (
    input  logic              clk,
    input  logic              rst_n,  // asynchronous, active low
    input  logic              start,  // sampled on CLK's fall: begin with dc, hb, d1
    input  logic [10:0]       dc,     // calibration count D_c, 0..N
    input  logic              hb,     // half-step bit bs_N+1 of the calibration run
    input  logic [10:0]       d1,     // first conversion after the calibration, 0..N
    output logic              busy,   // a computation is under way
    output logic              done,   // one-cycle pulse: c16 has just been written
    output logic signed [$clog2(N)+6:0] c16  // C in sixteenths of a code
);

  localparam int L = $clog2(N);
  localparam int KW = L + 3;      // K, signed
  localparam int RW = L + 4;      // R = 2^(L+1) - K, signed; also holds D1 (L+1 bits) and K
  localparam int AW = 4 * L + 6;  // S, P2 and the shifted multiplicand, signed
  localparam int SW = $clog2(RW + 1);  // step counter: 0..L+3

  // Elaboration check: the shifts are by L, so N must be 2^L, 4..1024.
  if (N < 4 || N > 1024 || (N & (N - 1)) != 0) begin : g_bad_n
    $error("letherm_cal: parameter N is not a power of two from 4 to 1024");
  end

  typedef enum logic [1:0] {
    C_IDLE,
    C_PASS1,  // acc += D1[i] ? K << i : 0,          i = 0..L
    C_PASS2,  // acc += R[i] ? P1 << i : 0, i = 0..L+2; the sign bit i = L+3 subtracts
    C_PASS3   // acc -= K[i] ? P2 << i : 0, i = 0..L+1; the sign bit i = L+2 adds
  } cstate_t;

  cstate_t              cstate;
  logic signed [AW-1:0] acc;   // the running sum of the pass
  logic signed [AW-1:0] mc;    // multiplicand, shifted left one place a step
  logic        [RW-1:0] mq;    // multiplier, shifted right one place a step (bit 0 is used)
  logic        [SW-1:0] step;  // the multiplier bit that this fall takes
  logic signed [KW-1:0] kq;    // K as sampled at the start, for R and pass 3

  // The inputs, with counts above N taken as N.
  wire [10:0] dc_in = (dc > 11'(N)) ? 11'(N) : dc;
  wire [RW-1:0] d1_in = (d1 > 11'(N)) ? RW'(N) : RW'(d1);

  // Half step (O2) and scale: K = 4 D_c + 1 - 2 hb - 2N; R = 2^(L+1) - K from the kept K.
  wire signed [KW-1:0] k_val = KW'(signed'({2'b00, dc_in, 2'b01}))   // 4 D_c + 1
                               - KW'(signed'({1'b0, hb, 1'b0}))     // - 2 hb
                               - KW'(2 * N);
  wire signed [RW-1:0] r_val = RW'(2 * N) - RW'(kq);

  // One step of a pass: the multiplicand if the multiplier's bit is set. Pass 2
  // adds and pass 3 subtracts, and each pass's last step (its multiplier's sign
  // bit, weighing -2^i) does the other.
  wire                  last1 = (step == SW'(L));      // D1's bit L: pass 1 ends
  wire                  last2 = (step == SW'(L + 3));  // R's sign bit: pass 2 ends
  wire                  last3 = (step == SW'(L + 2));  // K's sign bit: pass 3 ends
  wire                  sub   = (cstate == C_PASS2 && last2) || (cstate == C_PASS3 && !last3);
  wire signed [AW-1:0]  term  = mq[0] ? mc : '0;
  wire signed [AW-1:0]  acc_next = sub ? acc - term : acc + term;

  assign busy = (cstate != C_IDLE);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cstate <= C_IDLE;
      acc    <= '0;
      mc     <= '0;
      mq     <= '0;
      step   <= '0;
      kq     <= '0;
      done   <= 1'b0;
      c16    <= '0;
    end else begin
      done <= 1'b0;
      unique case (cstate)
        C_IDLE: begin
          if (start) begin
            // Pass 1: multiplicand K, multiplier D1.
            cstate <= C_PASS1;
            acc    <= '0;
            mc     <= AW'(k_val);
            mq     <= d1_in;
            kq     <= k_val;
            step   <= '0;
          end
        end
        C_PASS1, C_PASS2, C_PASS3: begin
          if (cstate == C_PASS1 && last1) begin
            // acc_next = P1. Pass 2: multiplicand P1, multiplier R.
            cstate <= C_PASS2;
            acc    <= '0;
            mc     <= acc_next;
            mq     <= r_val;
            step   <= '0;
          end else if (cstate == C_PASS2 && last2) begin
            // acc_next = P2; mc = P1 << (L+3). Pass 3: multiplicand P2,
            // multiplier K, the sum starting from P1 2^(2L+2).
            cstate <= C_PASS3;
            acc    <= mc <<< (L - 1);
            mc     <= acc_next;
            mq     <= RW'(kq);
            step   <= '0;
          end else if (cstate == C_PASS3 && last3) begin
            // acc_next = S: four fraction bits of C = S / 2^(3L+3).
            cstate <= C_IDLE;
            acc    <= acc_next;
            c16    <= (L + 7)'(acc_next >>> (3 * L - 1));
            done   <= 1'b1;
          end else begin
            // One step of a pass: the next multiplier bit and the multiplicand's weight.
            acc  <= acc_next;
            mc   <= mc <<< 1;
            mq   <= mq >> 1;
            step <= step + 1'b1;
          end
        end
        default: cstate <= C_IDLE;
      endcase
    end
  end

endmodule
