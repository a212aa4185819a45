// Test input of the reset bench (tests/test_reset_bench.py): a module with two unknown outputs
// after reset, x_o (a flip-flop without reset that feeds back its own value) and z_o
// (undriven), beside four outputs that reset to 0. The bench must count 2 of 6 bits.
`default_nettype none
module reset_unknown_top (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic [3:0] d_i,
  output logic [3:0] ok_o,
  output logic       x_o,
  output logic       z_o
);
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ok_o <= '0;
    end else begin
      ok_o <= d_i;
    end
  end
  always_ff @(posedge clk_i) begin
    x_o <= d_i[0] ^ x_o;
  end
  assign z_o = 1'bz;
endmodule
