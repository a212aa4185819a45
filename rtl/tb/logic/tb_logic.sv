// tb_logic: the logic bench's wrapper of ebb_quad_top for cocotb (rtl/tb/logic/test_logic.py).
//
// It makes the two clocks (the word clock, 1 GHz, and the fast clock, 2 GHz, both rising at
// 0 mod 1000 ps, as from one source) so that their edges come from the simulator, not from
// Python, and gathers the code outputs into one vector (codes_all) so that the bench reads them
// in one access a word clock. Everything else passes through by name.
`timescale 1ps/1ps
`default_nettype none

module tb_logic (
  output logic          clk_word,
  output logic          clk_fast,
  input  logic          rst_ni,
  output logic [127:0]  tx_lines_o,
  input  logic [191:0]  rx_q_i,
  output logic [519:0]  codes_all,   // pk_o, th_c_o, pi_t_o, pi_s_o, deemph_o, lvl_lsb_o, lvl_msb_o (LSB)
  input  logic [127:0]  wdata_i,
  input  logic          train_start_i,
  output logic          train_done_o,
  output logic          train_busy_o,
  input  logic          reg_req_i,
  input  logic          reg_we_i,
  input  logic [7:0]    reg_addr_i,
  input  logic [15:0]   reg_wdata_i,
  output logic [15:0]   reg_rdata_o,
  output logic          reg_err_o
);

  logic [31:0]  lvl_msb, lvl_lsb;
  logic [55:0]  deemph;
  logic [15:0]  pi_s;
  logic [127:0] pi_t;
  logic [239:0] th_c;
  logic [15:0]  pk;

  initial begin
    clk_word = 1'b1;
    clk_fast = 1'b1;
  end
  always begin
    #250 clk_fast = 1'b0;
    #250 clk_fast = 1'b1;
  end
  always begin
    #500 clk_word = 1'b0;
    #500 clk_word = 1'b1;
  end

  ebb_quad_top u_top (
    .clk_word_i    (clk_word),
    .clk_fast_i    (clk_fast),
    .rst_ni        (rst_ni),
    .tx_lines_o    (tx_lines_o),
    .rx_q_i        (rx_q_i),
    .lvl_msb_o     (lvl_msb),
    .lvl_lsb_o     (lvl_lsb),
    .deemph_o      (deemph),
    .pi_s_o        (pi_s),
    .pi_t_o        (pi_t),
    .th_c_o        (th_c),
    .pk_o          (pk),
    .wdata_i       (wdata_i),
    .train_start_i (train_start_i),
    .train_done_o  (train_done_o),
    .train_busy_o  (train_busy_o),
    .reg_req_i     (reg_req_i),
    .reg_we_i      (reg_we_i),
    .reg_addr_i    (reg_addr_i),
    .reg_wdata_i   (reg_wdata_i),
    .reg_rdata_o   (reg_rdata_o),
    .reg_err_o     (reg_err_o)
  );

  assign codes_all = {pk, th_c, pi_t, pi_s, deemph, lvl_lsb, lvl_msb};

endmodule
