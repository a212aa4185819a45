// ebb_regs: the register block of ebb-quad, on the word clock (1 GHz).
//
// Interface: a request (reg_req_i) of one word clock, a write when reg_we_i is 1, at
// reg_addr_i with reg_wdata_i. A read's data is on reg_rdata_o from the next word clock on
// and held until the next read. An access to an unmapped address, a write to a read-only
// register, a write of a code out of range (or with reserved bits set), a write of a code
// while the training is busy and a CTRL write that would clear the counts or resync the
// checkers (bit 1 or 2 set) while the training is busy set the sticky error flag reg_err_o
// and change nothing (a refused CTRL write leaves the PRBS bit as it was too); writing 1 to
// STATUS bit 2 clears it. The map is in the header of ebb_quad_top.
//
// While the training is busy a CTRL write with bits 1 and 2 at 0 is taken: it sets the PRBS
// bit alone, which the training does not read (the lanes send PRBS7 whenever the training is
// busy, ebb_quad_top: prbs_sel = prbs_en | busy), so it sets what the lanes send once the
// training has ended. The clear (bit 1) and the resync (bit 2) are refused then: the training
// takes its decisions from the slicer counts and the checkers' lock, and a clear in a counting
// window would zero counts that it reads as open slicers, a resync would drop the lock that a
// probe waits for. The STATUS write that clears the error flag is taken while busy too (the
// training does not read the flag).

`default_nettype none

module ebb_regs
  import ebb_pkg::*;
(
  input  logic                      clk_i,        // word clock, 1 GHz
  input  logic                      rst_ni,       // asynchronous reset, active low
  input  logic                      reg_req_i,
  input  logic                      reg_we_i,
  input  logic [7:0]                reg_addr_i,
  input  logic [15:0]               reg_wdata_i,
  output logic [15:0]               reg_rdata_o,
  output logic                      reg_err_o,
  // global state
  input  logic                      busy_i,
  input  logic                      done_i,
  input  logic                      to_total_i,
  input  logic [15:0]               cycles_i,
  // lanes
  input  logic [NumLanes*CodesBits-1:0] codes_i,   // lane l: codes_t at [CodesBits*l +: CodesBits]
  input  logic [NumLanes*FlagsBits-1:0] flags_i,   // lane l: flags_t at [FlagsBits*l +: FlagsBits]
  input  logic [NumLanes-1:0]       lock_i,
  input  logic [NumLanes*16-1:0]    biterr_i,
  input  logic [NumLanes*48-1:0]    serr_i,
  // the addressed lane's search results (ebb_train_lanes reads them at reg_addr_i[6:4])
  input  logic [35:0]               offb_i,
  input  logic [5:0]                offa_i,
  input  logic [5:0]                height_i,
  // writes to the lanes and controls
  output logic [NumLanes-1:0]       we_lvl_o,
  output logic [NumLanes-1:0]       we_pi_o,
  output logic [NumLanes-1:0]       we_tha_o,
  output logic [NumLanes-1:0]       we_thb_o,
  output logic                      prbs_en_o,
  output logic                      cnt_clr_o,
  output logic                      resync_o
);

  // Global registers (reg_addr_i[7] = 0)
  localparam logic [6:0] AddrCtrl    = 7'h00;
  localparam logic [6:0] AddrStatus  = 7'h01;
  localparam logic [6:0] AddrCycles  = 7'h02;
  localparam logic [6:0] AddrSummary = 7'h03;
  // Lane registers (reg_addr_i[7] = 1, lane reg_addr_i[6:4], register reg_addr_i[3:0])
  localparam logic [3:0] LaneLevel  = 4'h0;
  localparam logic [3:0] LanePi     = 4'h1;
  localparam logic [3:0] LaneThA    = 4'h2;
  localparam logic [3:0] LaneThB    = 4'h3;
  localparam logic [3:0] LaneFlags  = 4'h4;
  localparam logic [3:0] LaneBitErr = 4'h5;
  localparam logic [3:0] LaneSerr01 = 4'h6;
  localparam logic [3:0] LaneSerr23 = 4'h7;
  localparam logic [3:0] LaneSerr45 = 4'h8;
  localparam logic [3:0] LaneOffB01 = 4'h9;
  localparam logic [3:0] LaneOffB23 = 4'hA;
  localparam logic [3:0] LaneOffB45 = 4'hB;
  localparam logic [3:0] LaneOffA   = 4'hC;
  localparam logic [3:0] LaneHeight = 4'hD;

  logic        prbs_en_q, prbs_en_d;
  logic        err_q, err_d;
  logic [15:0] rdata_q, rdata_d;

  logic        is_lane;
  logic [2:0]  lane;
  logic [3:0]  lreg;
  logic [6:0]  greg;
  logic        wr, rd;
  logic        mapped;      // the address holds a register
  logic        writable;    // and it may be written now with this value
  logic [15:0] rval;        // its read value
  logic [15:0] w;
  codes_t      l_codes;     // the addressed lane's fields
  flags_t      l_flags;
  logic        l_lock;
  logic [15:0] l_biterr;
  logic [47:0] l_serr;
  logic [NumLanes-1:0] any_to;
  logic [NumLanes-1:0] lane_done;

  assign is_lane = reg_addr_i[7];
  assign lane    = reg_addr_i[6:4];
  assign lreg    = reg_addr_i[3:0];
  assign greg    = reg_addr_i[6:0];
  assign wr      = reg_req_i & reg_we_i;
  assign rd      = reg_req_i & ~reg_we_i;
  assign w       = reg_wdata_i;

  // The addressed lane's fields
  always_comb begin
    l_codes  = '0;
    l_flags  = '0;
    l_lock   = 1'b0;
    l_biterr = '0;
    l_serr   = '0;
    for (int l = 0; l < NumLanes; l++) begin
      flags_t f;
      f = flags_i[FlagsBits*l +: FlagsBits];
      any_to[l]    = f.to_lock | f.to_trim | f.to_eye;
      lane_done[l] = f.done;
      if (lane == 3'(l)) begin
        l_codes  = codes_i[CodesBits*l +: CodesBits];
        l_flags  = f;
        l_lock   = lock_i[l];
        l_biterr = biterr_i[16*l +: 16];
        l_serr   = serr_i[48*l +: 48];
      end
    end
  end

  // Address decode, write check and read value
  always_comb begin
    mapped   = 1'b0;
    writable = 1'b0;
    rval     = '0;
    if (!is_lane) begin
      unique case (greg)
        // CTRL: [0] PRBS on, [1] clear counts (pulse), [2] resync checkers (pulse); bits 1
        // and 2 only while the training is not busy
        AddrCtrl: begin
          mapped   = 1'b1;
          writable = (w[15:3] == '0) && !(busy_i && (w[1] || w[2]));
          rval     = {15'd0, prbs_en_q};
        end
        // STATUS: [0] done, [1] busy, [2] error flag (write 1 clears), [3] watchdog, [15:8] lock
        AddrStatus: begin
          mapped   = 1'b1;
          writable = (w[15:3] == '0) && (w[1:0] == 2'b00);
          rval     = {lock_i, 4'd0, to_total_i, err_q, busy_i, done_i};
        end
        // CYCLES: word clocks of the running or last training
        AddrCycles: begin
          mapped = 1'b1;
          rval   = cycles_i;
        end
        // SUMMARY: [7:0] lanes done, [15:8] lanes timed out
        AddrSummary: begin
          mapped = 1'b1;
          rval   = {any_to, lane_done};
        end
        default: begin
        end
      endcase
    end else begin
      unique case (lreg)
        // LEVEL: [2:0] MSB level 0..4, [6:4] LSB level 0..4, [10:8] de-emphasis 0..7,
        // [13:12] the receive equaliser's peaking code 0..3
        LaneLevel: begin
          mapped   = 1'b1;
          writable = !busy_i && (w[2:0] <= LvlCodeMax) && (w[6:4] <= LvlCodeMax) &&
                     !w[3] && !w[7] && !w[11] && (w[15:14] == '0);
          rval     = {2'd0, l_codes.pk, 1'b0, l_codes.de, 1'b0, l_codes.lsb, 1'b0, l_codes.msb};
        end
        // PI: [5:0] PI code 0..63
        LanePi: begin
          mapped   = 1'b1;
          writable = !busy_i && (w[15:6] == '0);
          rval     = {10'd0, l_codes.pi};
        end
        // TH_A: thresholds 0, 1, 2 at [4:0], [9:5], [14:10]; TH_B: thresholds 3, 4, 5
        LaneThA: begin
          mapped   = 1'b1;
          writable = !busy_i && !w[15];
          rval     = {1'b0, l_codes.th[2:0]};
        end
        LaneThB: begin
          mapped   = 1'b1;
          writable = !busy_i && !w[15];
          rval     = {1'b0, l_codes.th[5:3]};
        end
        // FLAGS: [0] done, [1] locked, [2] lock time-out, [3] trim time-out, [4] eye time-out,
        // [5] active (started by the last training and not timed out; 1 after it ends done),
        // [6] cut run (a slicer's final run of error-free codes reached code 0 or 31)
        LaneFlags: begin
          mapped = 1'b1;
          rval   = {9'd0, l_flags.cut, l_flags.active, l_flags.to_eye, l_flags.to_trim,
                    l_flags.to_lock, l_lock, l_flags.done};
        end
        // BITERR: received bits in error while locked, saturating
        LaneBitErr: begin
          mapped = 1'b1;
          rval   = l_biterr;
        end
        // SERR01, SERR23, SERR45: slicer counts, the even slicer at [7:0]
        LaneSerr01: begin
          mapped = 1'b1;
          rval   = l_serr[15:0];
        end
        LaneSerr23: begin
          mapped = 1'b1;
          rval   = l_serr[31:16];
        end
        LaneSerr45: begin
          mapped = 1'b1;
          rval   = l_serr[47:32];
        end
        // OFFB01, OFFB23, OFFB45: lo + hi before trim (half-codes; offset = value - 31;
        // 63: no open code), the even slicer at [5:0], the odd at [13:8]
        LaneOffB01: begin
          mapped = 1'b1;
          rval   = {2'd0, offb_i[11:6], 2'd0, offb_i[5:0]};
        end
        LaneOffB23: begin
          mapped = 1'b1;
          rval   = {2'd0, offb_i[23:18], 2'd0, offb_i[17:12]};
        end
        LaneOffB45: begin
          mapped = 1'b1;
          rval   = {2'd0, offb_i[35:30], 2'd0, offb_i[29:24]};
        end
        // OFFA: bit k: slicer k's distance from its run's middle after trim, half-codes
        LaneOffA: begin
          mapped = 1'b1;
          rval   = {10'd0, offa_i};
        end
        // HEIGHT: the trim's best smallest sub-eye, codes
        LaneHeight: begin
          mapped = 1'b1;
          rval   = {10'd0, height_i};
        end
        default: begin
        end
      endcase
    end
  end

  // State updates
  always_comb begin
    prbs_en_d = prbs_en_q;
    err_d     = err_q;
    rdata_d   = rdata_q;
    cnt_clr_o = 1'b0;
    resync_o  = 1'b0;
    we_lvl_o  = '0;
    we_pi_o   = '0;
    we_tha_o  = '0;
    we_thb_o  = '0;
    if (rd) begin
      if (mapped) begin
        rdata_d = rval;
      end else begin
        err_d = 1'b1;
      end
    end
    if (wr) begin
      if (!mapped || !writable) begin
        err_d = 1'b1;
      end else if (!is_lane) begin
        if (greg == AddrCtrl) begin
          prbs_en_d = w[0];
          cnt_clr_o = w[1];
          resync_o  = w[2];
        end else if (w[2]) begin
          err_d = 1'b0;
        end
      end else begin
        we_lvl_o[lane] = (lreg == LaneLevel);
        we_pi_o[lane]  = (lreg == LanePi);
        we_tha_o[lane] = (lreg == LaneThA);
        we_thb_o[lane] = (lreg == LaneThB);
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      prbs_en_q <= 1'b1;
      err_q     <= 1'b0;
      rdata_q   <= '0;
    end else begin
      prbs_en_q <= prbs_en_d;
      err_q     <= err_d;
      rdata_q   <= rdata_d;
    end
  end

  assign reg_rdata_o = rdata_q;
  assign reg_err_o   = err_q;
  assign prbs_en_o   = prbs_en_q;

endmodule
