// Test input of the reset bench (tests/test_reset_bench.py): every output known after reset,
// 6 bits. The bench must count 0 unknown of 6.
`default_nettype none
module reset_clean_top (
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
      x_o  <= 1'b0;
    end else begin
      ok_o <= d_i;
      x_o  <= d_i[0] ^ x_o;
    end
  end
  assign z_o = ok_o[1];
endmodule
