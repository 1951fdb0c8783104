// letherm_code: CODE from a conversion's count, the calibration's correction
// and the trim, combinational (architecture, "Principle and signs" and
// "Calibration"). Bit for bit as model/calibration.py's code, which the logic
// bench checks it against.
//
//   D_corr16 = 16 D - C16                    corrected count, four fraction bits
//   CODE     = N + TRIM - ((D_corr16 + 8) >>> 4), saturated to 0 ... 1023
//              (D_corr rounded once, half up; >>> floors)
//
// TRIM is 12-bit two's complement (-2048 ... 2047), written to pins by the
// tester. The sum is formed in WW = L + 12 bits signed (22 at N = 1024), wider
// than any value it can take, before the saturation: a trim at either end, or
// a corrected count outside 0 ... N, gives CODE = 0 or 1023, never a wrapped
// value (the first review's note: the adder must be at least 12-bit signed
// before saturation).
//
// Widths (N = 2^L, D in 0..N, |C16| < 2^(L+6)): 16 D < 2^(L+5), so
// |D_corr16| < 2^(L+7) and |(D_corr16 + 8) >>> 4| < 2^(L+3); with N and TRIM
// every term stays inside +-(2^(L+7) + 2^11 + 16), which WW = L + 12 bits
// signed hold for every L from 2 to 10.

module letherm_code #(
    parameter int N = 1024  // run length, a power of two from 4 to 1024
) (
    input  logic [10:0]                 d,     // conversion count, 0..N
    input  logic signed [$clog2(N)+6:0] c16,   // correction, sixteenths of a code
    input  logic [11:0]                 trim,  // two's complement
    output logic [9:0]                  code
);

  localparam int L = $clog2(N);
  localparam int WW = L + 12;

  if (N < 4 || N > 1024 || (N & (N - 1)) != 0) begin : g_bad_n
    $error("letherm_code: parameter N is not a power of two from 4 to 1024");
  end

  wire signed [WW-1:0] d16   = WW'(signed'({1'b0, d, 4'b0000}));  // 16 D, non-negative
  wire signed [WW-1:0] corr  = d16 - WW'(c16) + WW'(8);           // D_corr16 + 8
  wire signed [WW-1:0] dround = corr >>> 4;                       // D_corr, rounded
  wire signed [WW-1:0] wide  = WW'(N) + WW'(signed'(trim)) - dround;

  assign code = (wide < 0) ? 10'd0 : (wide > WW'(1023)) ? 10'd1023 : wide[9:0];

endmodule
