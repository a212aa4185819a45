// ebb_train_lanes: the eight lanes' side of the training: their codes and flags in fixed
// registers, their search registers in a ring that passes every lane through one shared
// datapath (ebb_train_alu), on the word clock (1 GHz).
//
// The ring turns by one lane every word clock, always: ring_q[0] holds the lane head_q, and
// ring_q[i] the lane head_q + i (mod 8). The schedule (ebb_train_ctrl) holds each apply and
// each eval for a burst of 8 word clocks, so every lane passes the datapath exactly once a
// burst; the datapath writes the head lane's codes and flags back into its fixed registers.
// Places 1, 3, 5, 7 of the ring hold their records inverted (see ring_d).
// Each lane thus takes its own decisions from its own counts, and the lanes train in
// parallel with one copy of the arithmetic. Register writes of codes (checked by ebb_regs:
// in range, training not busy) go straight into the fixed registers.

`default_nettype none

module ebb_train_lanes
  import ebb_pkg::*;
(
  input  logic                     clk_i,       // word clock, 1 GHz
  input  logic                     rst_ni,      // asynchronous reset, active low
  // shared schedule
  input  op_e                      op_i,
  input  logic [4:0]               arg_i,
  input  logic                     apply_i,     // held for a burst of 8 word clocks
  input  logic                     eval_i,      // held for a burst of 8 word clocks
  // checkers
  input  logic [NumLanes-1:0]      lock_i,
  input  logic [NumLanes*48-1:0]   serr_i,
  // register writes
  input  logic [NumLanes-1:0]      we_lvl_i,
  input  logic [NumLanes-1:0]      we_pi_i,
  input  logic [NumLanes-1:0]      we_tha_i,
  input  logic [NumLanes-1:0]      we_thb_i,
  input  logic [15:0]              wdata_i,
  // codes and flags of every lane
  output logic [NumLanes*CodesBits-1:0] codes_o,   // lane l: codes_t at [CodesBits*l +: CodesBits]
  output logic [NumLanes*FlagsBits-1:0] flags_o,   // lane l: flags_t at [FlagsBits*l +: FlagsBits]
  // read-back of one lane's search results
  input  logic [2:0]               rd_lane_i,
  output logic [35:0]              rd_offb_o,
  output logic [5:0]               rd_offa_o,
  output logic [5:0]               rd_height_o
);

  // Reset codes: level 2/3 and thresholds at nominal as the lane's first runs, de-emphasis 1 (it
  // was 4: through the receive equaliser's peaking de-emphasis 4 equalises twice and the model's
  // eye of a lane opened over 3 PI codes at tt, and the trim timed out; docs/failures.md), PI 0.
  localparam logic [2:0] MsbReset = 3'd2;
  localparam logic [2:0] LsbReset = 3'd3;
  localparam logic [2:0] DeReset  = 3'd1;
  // the receive equaliser's peaking code 1 (PkReset, ebb_pkg): its response before the code
  localparam codes_t CodesReset = {PkReset, MsbReset, LsbReset, DeReset, 6'd0,
                                   {NumSlicers{ThNomCode}}};
  // every search register 0 but the offsets before trim, 63 (none measured)
  localparam rec_t RecReset = rec_t'(RecBits'({NumSlicers{6'd63}}) << NumSlicers);

  // Flat vectors of the eight lanes (lane l, or ring place i, at [W*l +: W])
  logic [NumLanes*CodesBits-1:0] codes_q, codes_d;
  logic [NumLanes*FlagsBits-1:0] flags_q, flags_d;
  logic [NumLanes*RecBits-1:0]   ring_q, ring_d;
  logic [2:0]                    head_q;
  logic [5:0]                    open_h;

  codes_t     codes_h, codes_alu;
  flags_t     flags_h, flags_alu;
  res_t       res_h;
  rec_t       rec_alu;
  logic [47:0] serr_h;
  logic        lock_h;
  logic [2:0]  rd_idx;

  // The head lane's codes, flags and counts
  always_comb begin
    codes_h = '0;
    flags_h = '0;
    serr_h  = '0;
    lock_h  = 1'b0;
    for (int l = 0; l < NumLanes; l++) begin
      if (head_q == 3'(l)) begin
        codes_h = codes_q[CodesBits*l +: CodesBits];
        flags_h = flags_q[FlagsBits*l +: FlagsBits];
        serr_h  = serr_i[48*l +: 48];
        lock_h  = lock_i[l];
      end
    end
    for (int k = 0; k < NumSlicers; k++) begin
      open_h[k] = lock_h && (serr_h[8*k +: 8] == 8'd0);
    end
    res_h.open = open_h;
  end

  ebb_train_alu u_alu (
    .op_i    (op_i),
    .arg_i   (arg_i),
    .apply_i (apply_i),
    .eval_i  (eval_i),
    .rec_i   (ring_q[RecBits-1:0]),
    .codes_i (codes_h),
    .flags_i (flags_h),
    .res_i   (res_h),
    .rec_o   (rec_alu),
    .codes_o (codes_alu),
    .flags_o (flags_alu)
  );

  // Ring: every lane moves one place toward the head each word clock
  always_comb begin
    // place i holds its record inverted when i is odd, so that each place takes the next
    // one's inverting flip-flop output as it is (the kit's flip-flops with reset have QN only)
    ring_d = ~{rec_alu, ring_q[NumLanes*RecBits-1:RecBits]};
  end

  // Fixed registers: the datapath's result for the head lane, and register writes
  always_comb begin
    codes_d = codes_q;
    flags_d = flags_q;
    for (int l = 0; l < NumLanes; l++) begin
      codes_t c;
      c = codes_q[CodesBits*l +: CodesBits];
      if ((apply_i || eval_i) && head_q == 3'(l)) begin
        c = codes_alu;
        flags_d[FlagsBits*l +: FlagsBits] = flags_alu;
      end
      if (we_lvl_i[l]) begin
        c.msb = wdata_i[2:0];
        c.lsb = wdata_i[6:4];
        c.de  = wdata_i[10:8];
        c.pk  = wdata_i[13:12];
      end
      if (we_pi_i[l]) begin
        c.pi = wdata_i[5:0];
      end
      if (we_tha_i[l]) begin
        c.th[2:0] = wdata_i[14:0];
      end
      if (we_thb_i[l]) begin
        c.th[5:3] = wdata_i[14:0];
      end
      codes_d[CodesBits*l +: CodesBits] = c;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      head_q  <= '0;
      codes_q <= {NumLanes{CodesReset}};
      flags_q <= '0;
      ring_q  <= {NumLanes/2{~RecReset, RecReset}};
    end else begin
      head_q  <= head_q + 3'd1;
      codes_q <= codes_d;
      flags_q <= flags_d;
      ring_q  <= ring_d;
    end
  end

  // Read-back: lane rd_lane_i sits at ring place rd_lane_i - head_q
  assign rd_idx = rd_lane_i - head_q;

  always_comb begin
    rd_offb_o   = '0;
    rd_offa_o   = '0;
    rd_height_o = '0;
    for (int i = 0; i < NumLanes; i++) begin
      // only the offsets and the height of a record are read back
      /* verilator lint_off UNUSEDSIGNAL */
      rec_t r;
      /* verilator lint_on UNUSEDSIGNAL */
      r = ring_q[RecBits*i +: RecBits] ^ {RecBits{i[0]}};
      if (rd_idx == 3'(i)) begin
        rd_offb_o   = r.offb;
        rd_offa_o   = r.offa;
        rd_height_o = r.bh;
      end
    end
  end
  assign codes_o     = codes_q;
  assign flags_o     = flags_q;

  // bit 15 of a register write is reserved in every code register
  logic unused_wdata;
  assign unused_wdata = wdata_i[15];

endmodule
