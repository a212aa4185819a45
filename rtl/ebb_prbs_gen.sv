// ebb_prbs_gen: parallel PRBS7 generator, 16 bits a word clock, shared by the eight lanes.
//
// Polynomial x^7 + x^6 + 1 from the seed 7'h7F (the stimulus reference's seed "lane"); the
// first word after reset holds the reference's first 16 bits. word_o carries them as the
// lanes' words do: symbol j is the bit pair (2j+1, 2j), MSB first, so time bit t[2j] is word
// bit 2j+1 and t[2j+1] is word bit 2j.

`default_nettype none

module ebb_prbs_gen
  import ebb_pkg::*;
(
  input  logic        clk_i,    // word clock, 1 GHz
  input  logic        rst_ni,   // asynchronous reset, active low
  input  logic        en_i,     // advance one word
  output logic [15:0] word_o    // the current word
);

  logic [6:0]  state_q, state_d;
  logic [15:0] bits;

  assign bits = prbs7_bits(state_q);

  always_comb begin
    for (int j = 0; j < NumSyms; j++) begin
      word_o[2*j+1] = bits[2*j];
      word_o[2*j]   = bits[2*j+1];
    end
  end

  assign state_d = en_i ? prbs7_after(state_q) : state_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= Prbs7Seed;
    end else begin
      state_q <= state_d;
    end
  end

endmodule
