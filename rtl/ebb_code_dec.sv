// ebb_code_dec: one lane's code numbers to the bits of its blocks, combinational from the
// code registers ("ebb-quad: conventions of the circuits, benches and scripts", "Codes"):
// level n -> l0..l(n-1) high; de-emphasis k -> d0..d(k-1) high; PI c -> quadrant c / 16 on
// s1 s0 (s0 the LSB) and t0..t(k-1) high for k = c mod 16. The threshold codes pass through
// as binary (c0 the LSB) in ebb_quad_top. The outputs follow the code registers through this
// logic alone, so they move once a word clock at most and only when a code changes.

`default_nettype none

module ebb_code_dec
  import ebb_pkg::*;
(
  input  logic [2:0]  msb_i,
  input  logic [2:0]  lsb_i,
  input  logic [2:0]  de_i,
  input  logic [5:0]  pi_i,
  output logic [3:0]  lm_o,   // lm0..lm3
  output logic [3:0]  ll_o,   // ll0..ll3
  output logic [6:0]  d_o,    // d0..d6
  output logic [1:0]  s_o,    // s0 s1
  output logic [15:0] t_o     // t0..t15
);

  logic [15:0] lm_t, ll_t, d_t;

  assign lm_t = therm16({2'b00, msb_i});
  assign ll_t = therm16({2'b00, lsb_i});
  assign d_t  = therm16({2'b00, de_i});
  assign t_o  = therm16({1'b0, pi_i[3:0]});
  assign lm_o = lm_t[3:0];
  assign ll_o = ll_t[3:0];
  assign d_o  = d_t[6:0];
  assign s_o  = pi_i[5:4];

  // upper thermometer bits of the narrow codes are never used
  logic unused_therm;
  assign unused_therm = ^{lm_t[15:4], ll_t[15:4], d_t[15:7]};

endmodule
