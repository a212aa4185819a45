// cut_centre_tb: the training's datapath (ebb_train_alu) alone at the final pass's centre in
// Icarus, for tests/test_rtl_cut_centre.py: the two passes that the schedule makes, OpTCutH (the
// heights into the record) and then OpTCentre at ArgT3 on the record that it gave, as the ring
// hands it back (the codes and flags of the first pass to the second). Reads the cases from the file
// named by +cases=FILE, a line a case: found mask (hex), ladders' open mask (hex), then lo and hi
// of slicers 0..5 (decimal); prints "th t0 .. t5 offa X cut C eye E" a case.
`default_nettype none

module cut_centre_tb;
  import ebb_pkg::*;

  rec_t   rec_i, rec_o;
  codes_t codes_i, codes_o;
  flags_t flags_i, flags_o;
  res_t   res_i;
  logic   apply, eval_w;
  op_e    op;
  logic [4:0] arg;

  ebb_train_alu dut (
    .op_i(op), .arg_i(arg), .apply_i(apply), .eval_i(eval_w), .rec_i(rec_i), .codes_i(codes_i),
    .flags_i(flags_i), .res_i(res_i), .rec_o(rec_o), .codes_o(codes_o), .flags_o(flags_o)
  );

  integer fd, n, found, popa, lo [0:5], hi [0:5];
  string  fname;

  initial begin
    if (!$value$plusargs("cases=%s", fname)) begin
      $display("error: no +cases=FILE");
      $finish;
    end
    fd = $fopen(fname, "r");
    if (fd == 0) begin
      $display("error: cannot open %s", fname);
      $finish;
    end
    apply  = 1'b1;
    eval_w = 1'b0;
    res_i  = '0;
    codes_i = '0;
    flags_i = '0;
    flags_i.active = 1'b1;
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%h %h %d %d %d %d %d %d %d %d %d %d %d %d\n", found, popa,
                  lo[0], hi[0], lo[1], hi[1], lo[2], hi[2], lo[3], hi[3], lo[4], hi[4], lo[5], hi[5]);
      if (n != 14) begin
        $display("error: a case line of 14 fields needed, read %0d", n);
        $finish;
      end
      rec_i = '0;
      rec_i.found = found[5:0];
      rec_i.popa  = popa[5:0];
      rec_i.lo = {lo[5][4:0], lo[4][4:0], lo[3][4:0], lo[2][4:0], lo[1][4:0], lo[0][4:0]};
      rec_i.hi = {hi[5][4:0], hi[4][4:0], hi[3][4:0], hi[2][4:0], hi[1][4:0], hi[0][4:0]};
      codes_i = '0;
      flags_i = '0;
      flags_i.active = 1'b1;
      op  = OpTCutH;
      arg = 5'd0;
      #1;
      if (codes_o != codes_i || flags_o != flags_i) begin
        $display("error: OpTCutH changed the codes or the flags");
        $finish;
      end
      rec_i   = rec_o;
      codes_i = codes_o;
      flags_i = flags_o;
      op      = OpTCentre;
      arg     = ArgT3;
      #1;
      $display("th %0d %0d %0d %0d %0d %0d offa %0d cut %0d eye %0d", codes_o.th[0], codes_o.th[1],
               codes_o.th[2], codes_o.th[3], codes_o.th[4], codes_o.th[5], rec_o.offa,
               flags_o.cut, flags_o.to_eye);
    end
    $fclose(fd);
    $finish;
  end
endmodule
