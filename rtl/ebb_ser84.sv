// ebb_ser84: the 8:4 stage of the eight lanes, on the fast clock (2 GHz).
//
// Each fast cycle hands four symbols a rail to the transistor 4:1 multiplexers: 16 lines a
// lane, line 16*l + 4*r + i is lane l, rail r (0 MSB main, 1 LSB main, 2 MSB post, 3 LSB post),
// stream i. Stream i carries symbol 4n+i of fast cycle n: the mux4 puts d0 out in the first
// 125 ps after ck0 rises, d1 in 125..250 ps, d2 in 250..375 ps and d3 in 375..500 ps (its
// header, "Function"), so stream i drives d_i and the symbols leave in order 0, 1, 2, 3.
// The fast cycle that starts with a rising edge of the word clock carries symbols 4..7 of
// the word registered one word clock before; the fast cycle between carries symbols 0..3 of
// the word registered at the last word edge. Post rails: post[k] = not rail[k-1], with
// rail[-1] the previous word's symbol 7, so the copy is inverted and one UI late across word
// boundaries.
//
// Phase of the fast clock: wtog_q toggles on every word edge; the fast domain samples it.
// At a fast edge that coincides with a word edge the sample taken half a word earlier equals
// wtog_q (which changes only after the edge), at the edge between them it differs, so
// second = (wtog_f_q == wtog_q) selects symbols 4..7. The selection aligns itself one fast
// cycle after reset whatever the phase of the reset's release.

`default_nettype none

module ebb_ser84
  import ebb_pkg::*;
(
  input  logic                     clk_word_i,  // word clock, 1 GHz
  input  logic                     clk_fast_i,  // fast clock, 2 GHz, rising with every rising word edge
  input  logic                     rst_ni,      // asynchronous reset, active low
  input  logic [NumLanes*16-1:0]   rails_i,     // from ebb_tx_word
  input  logic [NumLanes*2-1:0]    prev_i,      // from ebb_tx_word
  output logic [NumLanes*16-1:0]   lines_o      // the 16 lines a lane, registered on clk_fast_i
);

  logic wtog_q;
  logic wtog_f_q;
  logic second;
  logic [NumLanes*16-1:0] lines_q, lines_d;

  always_ff @(posedge clk_word_i or negedge rst_ni) begin
    if (!rst_ni) begin
      wtog_q <= 1'b0;
    end else begin
      wtog_q <= ~wtog_q;
    end
  end

  assign second = (wtog_f_q == wtog_q);

  always_comb begin
    lines_d = '0;
    for (int l = 0; l < NumLanes; l++) begin
      logic [8:0] msb, lsb;   // bit 0: previous word's symbol 7; bit j+1: symbol j
      msb = {rails_i[16*l +: 8],     prev_i[2*l]};
      lsb = {rails_i[16*l + 8 +: 8], prev_i[2*l+1]};
      for (int i = 0; i < 4; i++) begin
        if (second) begin
          lines_d[16*l + i]      = msb[5+i];
          lines_d[16*l + 4 + i]  = lsb[5+i];
          lines_d[16*l + 8 + i]  = ~msb[4+i];
          lines_d[16*l + 12 + i] = ~lsb[4+i];
        end else begin
          lines_d[16*l + i]      = msb[1+i];
          lines_d[16*l + 4 + i]  = lsb[1+i];
          lines_d[16*l + 8 + i]  = ~msb[i];
          lines_d[16*l + 12 + i] = ~lsb[i];
        end
      end
    end
  end

  always_ff @(posedge clk_fast_i or negedge rst_ni) begin
    if (!rst_ni) begin
      wtog_f_q <= 1'b0;
      lines_q  <= '0;
    end else begin
      wtog_f_q <= wtog_q;
      lines_q  <= lines_d;
    end
  end

  assign lines_o = lines_q;

endmodule
