// letherm_cosim: letherm_ctrl for ngspice's d_cosim through Verilator
// (`ngspice vlnggen`), with ONE input vector and ONE output vector, since
// vlnggen orders the ports of the top module its own way.
//
// Bit order (tests/test_cosim_bits.py holds it; spice/letherm_logic.spice
// follows it). d_cosim maps the first node of its input list to the MSB of
// din and the first node of its output list to the MSB of dout, so the
// instance lists nodes from the MSB down:
//
//   din[27:0]  = {hb_load, dc_load[6:0], trim[15:0], test_conv, bs, rst_n, clk}
//     din[27] hb_load    din[26:20] dc_load[6:0]    din[19:4] trim[15:0]
//     din[3] test_conv   din[2] bs   din[1] rst_n   din[0] clk
//
//   dout[29:0] = {valid, code[9:0], cal, rst_int, d_valid, dc_valid, hb, d[6:0], dc[6:0]}
//     dout[29] valid     dout[28:19] code[9:0]
//     dout[18] cal       dout[17] rst_int   dout[16] d_valid
//     dout[15] dc_valid  dout[14] hb
//     dout[13:7] d[6:0]                     dout[6:0] dc[6:0]
//
// At most 32 bits a vector: ngspice's Verilator shim (verilator_shim.cpp, which
// vlnggen compiles in) tests each output bit with (1 << i) in a 32-bit int, so
// bits 32 and up of a wider vector read as bits 0 and up (design failures,
// "CODE and VALID through d_cosim"). So the wrapper carries the counts d, dc
// and dc_load with 7 bits (0 ... 127), which holds every count of a run of
// N <= 64: the benches' N = 64 (architecture B4); dc_load's four upper bits
// are tied to 0. The 16-bit TRIM16 fills din to 28 bits, and dcorr (D_corr16,
// L + 8 bits) is left out: dout is full at 30 bits. A larger N is an
// elaboration error here; the logic bench and the flow take letherm_ctrl
// itself, with 11-bit counts and dcorr.
// Parameters N and WAIT pass through to letherm_ctrl (the benches build it
// with -GN=64 -GWAIT=4; see mk/cosim.mk); RECAL_DELTA and RECAL_MAX keep
// their defaults (16, 256), which no 64-cycle bench reaches.

module letherm_cosim #(
    parameter int N = 1024,
    parameter int WAIT = 64
) (
    input  logic [27:0] din,
    output logic [29:0] dout
);

  if (N > 64) begin : g_bad_n
    $error("letherm_cosim: parameter N above 64 needs counts wider than the 7 bits the cosim carries");
  end

  logic        cal, rst_int, d_valid, dc_valid, hb, valid;
  logic [9:0]  code;
  logic [10:0] d, dc;
  logic signed [$clog2(N)+7:0] dcorr;

  letherm_ctrl #(
      .N(N),
      .WAIT(WAIT)
  ) u_ctrl (
      .clk      (din[0]),
      .rst_n    (din[1]),
      .bs       (din[2]),
      .test_conv(din[3]),
      .trim     (din[19:4]),
      .dc_load  ({4'b0000, din[26:20]}),
      .hb_load  (din[27]),
      .cal      (cal),
      .rst_int  (rst_int),
      .code     (code),
      .valid    (valid),
      .dcorr    (dcorr),
      .d        (d),
      .dc       (dc),
      .d_valid  (d_valid),
      .dc_valid (dc_valid),
      .hb       (hb)
  );

  // Bits 10..7 of d and dc are 0 for N <= 64 (counts 0 ... N); dcorr is not carried.
  /* verilator lint_off UNUSEDSIGNAL */
  wire [7:0] counts_high = {d[10:7], dc[10:7]};
  wire [$clog2(N)+7:0] dcorr_unused = dcorr;
  /* verilator lint_on UNUSEDSIGNAL */

  assign dout = {valid, code, cal, rst_int, d_valid, dc_valid, hb, d[6:0], dc[6:0]};

endmodule
