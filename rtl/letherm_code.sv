// letherm_code: the corrected count D_corr16 and CODE of a conversion, from its
// count, its own half-step bit, the calibration's correction and the trim,
// combinational (architecture, "Principle and signs" and "Calibration"; design
// review of the built sensor, BR5). Bit for bit as model/calibration.py's
// dcorr16 and code, which the logic bench checks it against.
//
//   D_corr16 = 16 D + 4 - 8 hb - C16     corrected count in sixteenths: the
//                                        half step D' = D + 1/4 - hb/2 of this
//                                        conversion (hb its own bs_N+1) less C
//   CODE     = (16 N + TRIM16 - D_corr16 + 8) >>> 4, saturated to 0 ... 1023
//              (one rounding, half up, at the end; >>> floors)
//
// TRIM16 is a 16-bit two's complement trim in sixteenths of a code (-32768 ...
// 32767, -2048 ... +2047.9375 codes), written to pins by the tester. The sum
// is formed in WW = 19 bits signed, wider than any value it can take, before
// the saturation: a trim at either end, or a corrected count outside 0 ... N,
// gives CODE = 0 or 1023, never a wrapped value (the first review's note: the
// adder must be wide enough before saturation).
//
// Widths (N = 2^L <= 1024, D in 0..N, |C16| < 2^(L+6)): 16 D <= 2^(L+4), so
// |D_corr16| < 2^(L+4) + 4 + 2^(L+6) < 2^(L+7): L+8 bits signed. The sum's
// terms stay within 2^(L+4) + 2^15 + 2^(L+7) + 8 <= 180,232 < 2^18 for every
// L up to 10, which WW = 19 bits signed hold.

module letherm_code #(
    parameter int N = 1024  // run length, a power of two from 4 to 1024
) (
    input  logic [10:0]                 d,      // conversion count, 0..N
    input  logic                        hb,     // the conversion's own bs_N+1
    input  logic signed [$clog2(N)+6:0] c16,    // correction, sixteenths of a code
    input  logic [15:0]                 trim,   // TRIM16, two's complement, sixteenths of a code
    output logic signed [$clog2(N)+7:0] dcorr,  // D_corr16, sixteenths of a count
    output logic [9:0]                  code
);

  localparam int L = $clog2(N);
  localparam int DW = L + 8;
  localparam int WW = 19;

  if (N < 4 || N > 1024 || (N & (N - 1)) != 0) begin : g_bad_n
    $error("letherm_code: parameter N is not a power of two from 4 to 1024");
  end

  // 16 D + 4 - 8 hb: D with 0100 appended (16 D + 4), less 8 hb.
  wire signed [DW-1:0] d16   = DW'(signed'({1'b0, d, 4'b0100})) - DW'(signed'({1'b0, hb, 3'b000}));
  assign dcorr = d16 - DW'(c16);

  wire signed [WW-1:0] wide = (WW'(16 * N) + WW'(signed'(trim)) - WW'(dcorr) + WW'(8)) >>> 4;

  assign code = (wide < 0) ? 10'd0 : (wide > WW'(1023)) ? 10'd1023 : wide[9:0];

endmodule
