// ebb_tx_word: the transmit word path of the eight lanes, on the word clock (1 GHz).
//
// Each lane's 16-bit word (the shared PRBS7 word, or the lane's mission word when PRBS is
// off) becomes 8 PAM4 symbols: symbol j is the Gray pair (msb, lsb) = word bits (2j+1, 2j),
// level = 2*msb + (msb xor lsb) (00, 01, 11, 10 -> 0, 1, 2, 3). The driver's rails are
// MSB rail = level / 2 = msb and LSB rail = level mod 2 = msb xor lsb. The rails are
// registered here; prev_o keeps the rails of the word's last symbol (7) into the next word,
// for the post-cursor copy of its first symbol (ebb_ser84 forms post[k] = not rail[k-1]).

`default_nettype none

module ebb_tx_word
  import ebb_pkg::*;
(
  input  logic                     clk_i,        // word clock, 1 GHz
  input  logic                     rst_ni,       // asynchronous reset, active low
  input  logic                     prbs_sel_i,   // 1: send the PRBS word on every lane
  input  logic [15:0]              prbs_word_i,  // shared PRBS7 word
  input  logic [NumLanes*16-1:0]   wdata_i,      // mission words, lane l at bits 16*l ..
  output logic [NumLanes*16-1:0]   rails_o,      // lane l: MSB rail [16l+7:16l], LSB rail [16l+15:16l+8], bit j = symbol j
  output logic [NumLanes*2-1:0]    prev_o        // lane l: {LSB rail, MSB rail} of the previous word's symbol 7
);

  logic [NumLanes*16-1:0] rails_q, rails_d;
  logic [NumLanes*2-1:0]  prev_q, prev_d;

  always_comb begin
    rails_d = '0;
    prev_d  = '0;
    for (int l = 0; l < NumLanes; l++) begin
      logic [15:0] w;
      w = prbs_sel_i ? prbs_word_i : wdata_i[16*l +: 16];
      for (int j = 0; j < NumSyms; j++) begin
        rails_d[16*l + j]     = w[2*j+1];             // MSB rail = Gray msb
        rails_d[16*l + 8 + j] = w[2*j+1] ^ w[2*j];    // LSB rail = msb xor lsb
      end
      prev_d[2*l]   = rails_q[16*l + 7];
      prev_d[2*l+1] = rails_q[16*l + 15];
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rails_q <= '0;
      prev_q  <= '0;
    end else begin
      rails_q <= rails_d;
      prev_q  <= prev_d;
    end
  end

  assign rails_o = rails_q;
  assign prev_o  = prev_q;

endmodule
