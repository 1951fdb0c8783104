// letherm_cosim: letherm_ctrl for ngspice's d_cosim through Verilator
// (`ngspice vlnggen`), with ONE input vector and ONE output vector, since
// vlnggen orders the ports of the top module its own way.
//
// Bit order (tests/test_cosim_bits.py holds it; spice/letherm_logic.spice
// follows it). d_cosim maps the first node of its input list to the MSB of
// din and the first node of its output list to the MSB of dout, so the
// instance lists nodes from the MSB down:
//
//   din[3:0]   = {test_conv, bs, rst_n, clk}
//     din[3] test_conv   din[2] bs   din[1] rst_n   din[0] clk
//
//   dout[26:0] = {cal, rst_int, d_valid, dc_valid, hb, d[10:0], dc[10:0]}
//     dout[26] cal       dout[25] rst_int   dout[24] d_valid
//     dout[23] dc_valid  dout[22] hb
//     dout[21:11] d[10:0]                   dout[10:0] dc[10:0]
//
// Parameters N and WAIT pass through to letherm_ctrl (the benches build it
// with -GN=64 -GWAIT=4; see mk/cosim.mk).

module letherm_cosim #(
    parameter int N = 1024,
    parameter int WAIT = 64
) (
    input  logic [3:0]  din,
    output logic [26:0] dout
);

  logic        cal, rst_int, d_valid, dc_valid, hb;
  logic [10:0] d, dc;

  letherm_ctrl #(
      .N(N),
      .WAIT(WAIT)
  ) u_ctrl (
      .clk      (din[0]),
      .rst_n    (din[1]),
      .bs       (din[2]),
      .test_conv(din[3]),
      .cal      (cal),
      .rst_int  (rst_int),
      .d        (d),
      .dc       (dc),
      .d_valid  (d_valid),
      .dc_valid (dc_valid),
      .hb       (hb)
  );

  assign dout = {cal, rst_int, d_valid, dc_valid, hb, d, dc};

endmodule
