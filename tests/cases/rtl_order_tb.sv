// Test input of tests/test_rtl_order.py: the top in Icarus, its tx lines printed on every
// falling edge of the fast clock. First 24 word clocks of PRBS (the reset state), then PRBS
// off by a register write and known mission words, a new word a lane every word clock.
// Prints "L <time ps> <clk_word> <tx_lines_o hex>" and "W <time ps> <wdata_i hex>" (W at the
// rising word edge that registers the word).
`timescale 1ps/1ps
module rtl_order_tb;
  logic         clk_word = 1'b1;
  logic         clk_fast = 1'b1;   // both clocks rise at 0 mod 1000 ps
  logic         rst_n    = 1'b0;
  logic [127:0] lines;
  logic [127:0] wdata    = '0;
  logic         req      = 1'b0;
  logic         we       = 1'b0;
  logic [7:0]   addr     = '0;
  logic [15:0]  wreg     = '0;
  integer       w;

  always #500 clk_word = ~clk_word;
  always #250 clk_fast = ~clk_fast;

  ebb_quad_top dut (
    .clk_word_i    (clk_word),
    .clk_fast_i    (clk_fast),
    .rst_ni        (rst_n),
    .tx_lines_o    (lines),
    .rx_q_i        ('0),
    .lvl_msb_o     (),
    .lvl_lsb_o     (),
    .deemph_o      (),
    .pi_s_o        (),
    .pi_t_o        (),
    .th_c_o        (),
    .pk_o          (),
    .wdata_i       (wdata),
    .train_start_i (1'b0),
    .train_done_o  (),
    .train_busy_o  (),
    .reg_req_i     (req),
    .reg_we_i      (we),
    .reg_addr_i    (addr),
    .reg_wdata_i   (wreg),
    .reg_rdata_o   (),
    .reg_err_o     ()
  );

  always @(negedge clk_fast) begin
    if (rst_n) $display("L %0t %0d %032h", $time, clk_word, lines);
  end

  always @(posedge clk_word) begin
    if (rst_n && !dut.prbs_sel) $display("W %0t %032h", $time, wdata);
  end

  initial begin
    #4100 rst_n = 1'b1;
    repeat (24) @(negedge clk_word);
    req = 1'b1; we = 1'b1; addr = 8'h00; wreg = 16'h0000;     // CTRL: PRBS off
    @(negedge clk_word);
    req = 1'b0; we = 1'b0;
    for (w = 0; w < 24; w = w + 1) begin
      // a different word on every lane and every word clock
      wdata = {8{16'(16'h9e37 * (w + 1))}} ^ {16'h0101, 16'h0202, 16'h0404, 16'h0808,
                                             16'h1010, 16'h2020, 16'h4040, 16'h8080};
      @(negedge clk_word);
    end
    repeat (3) @(negedge clk_word);
    $finish;
  end
endmodule
