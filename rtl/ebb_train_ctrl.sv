// ebb_train_ctrl: the training schedule, shared by the eight lanes, on the word clock (1 GHz).
//
// One schedule steps through the operations of the search (ebb_pkg::op_e); the shared
// datapath applies each operation to every lane's codes and takes each lane's decision from
// that lane's counts (ebb_train_lanes), so the eight lanes train in parallel from one
// control. Each operation is: apply (a burst of 8 word clocks, one a lane), wait for the
// codes to settle (WaitPi, WaitThFar, WaitTh8, WaitTh4, WaitTh1 or WaitLvl, each with the
// loop's latency), relock after a PI change (until every active lane is locked, at most
// LockWaitCycles), clear the counts and count WinCycles words, then eval (a burst of 8 word
// clocks, the counts held). The waits, the schedule and its count of word clocks are in the
// header of ebb_quad_top. A watchdog ends a training at TrainMaxCycles with its own time-out
// flag: the schedule's worst case is below it, and the watchdog is the schedule's own
// time-out.

`default_nettype none

module ebb_train_ctrl
  import ebb_pkg::*;
#(
  parameter int unsigned LatCycles      = 8,    // code out -> bench -> decisions -> counts
  parameter int unsigned PiWaitCycles   = 2,    // PI settling: 6 WCK periods (1.5 ns)
  parameter int unsigned ThFarCycles    = 104,  // threshold, any jump up to 31 codes
  parameter int unsigned Th8Cycles      = 79,   // threshold, a jump of 8 codes
  parameter int unsigned Th4Cycles      = 67,   // threshold, a jump of 4 codes
  parameter int unsigned Th1Cycles      = 42,   // threshold, a jump of 1 code
  parameter int unsigned LvlWaitCycles  = 4,    // level or de-emphasis: the driver's tail bias
  parameter int unsigned LockWaitCycles = 40,   // lock after a PI change (or while unlocked)
  parameter int unsigned WinCycles      = 32,   // counting window: 256 symbols, two PRBS7 periods
  parameter int unsigned TrainMaxCycles = 50000
) (
  input  logic                clk_i,      // word clock, 1 GHz
  input  logic                rst_ni,     // asynchronous reset, active low
  input  logic                start_i,    // a rising level starts the training
  input  logic [NumLanes-1:0] lock_i,     // checkers' lock
  input  logic [NumLanes-1:0] active_i,   // lanes not timed out
  output op_e                 op_o,
  output logic [4:0]          arg_o,
  output logic                apply_o,
  output logic                eval_o,
  output logic                win_clr_o,
  output logic                resync_o,
  output logic                busy_o,
  output logic                fin_o,      // the schedule has ended (done or watchdog)
  output logic                to_total_o, // the watchdog ended it
  output logic [15:0]         cycles_o    // word clocks of the running or last training
);

  typedef enum logic [2:0] {
    StIdle  = 3'd0,
    StApply = 3'd1,
    StWait  = 3'd2,
    StLock  = 3'd3,
    StWin   = 3'd4,
    StEval  = 3'd5,
    StDone  = 3'd6
  } ctrl_st_e;

  typedef enum logic [3:0] {
    PhStart = 4'd0,
    PhAcq   = 4'd1,
    PhT0    = 4'd2,
    PhP0    = 4'd3,
    PhTrim  = 4'd4,
    PhT2    = 4'd5,
    PhP1    = 4'd6,
    PhTF    = 4'd7,   // threshold grid and halving at the final PI code (no centre): T3's start
    PhT3    = 4'd8,
    PhFin   = 4'd9
  } phase_e;

  typedef enum logic [2:0] {
    WtNone  = 3'd0,
    WtPi    = 3'd1,
    WtThFar = 3'd2,
    WtTh4   = 3'd3,
    WtTh1   = 3'd4,
    WtLvl   = 3'd5,
    WtTh8   = 3'd6
  } wait_e;

  localparam logic [6:0] WaitPi    = 7'(PiWaitCycles + LatCycles);
  localparam logic [6:0] WaitThFar = 7'(ThFarCycles + LatCycles);
  localparam logic [6:0] WaitTh8   = 7'(Th8Cycles + LatCycles);
  localparam logic [6:0] WaitTh4   = 7'(Th4Cycles + LatCycles);
  localparam logic [6:0] WaitTh1   = 7'(Th1Cycles + LatCycles);
  localparam logic [6:0] WaitLvl   = 7'(LvlWaitCycles + LatCycles);

  ctrl_st_e   st_q, st_d;
  phase_e     ph_q, ph_d;
  logic [4:0] step_q, step_d;      // step within the phase (trim: within the combination)
  logic [4:0] combo_q, combo_d;    // acquisition point 0..4, level-trim combination 0..18
  logic [6:0] cnt_q, cnt_d;
  logic [15:0] cycles_q, cycles_d;
  logic       to_total_q, to_total_d;
  logic       start_q;
  logic       start_rise;

  // Decoded step
  op_e        op;
  logic [4:0] arg;
  wait_e      wt;
  logic       resync, lockwait, win, last;
  logic       sub_last;            // the last step of an acquisition point or trim combination
  logic [6:0] wait_len;
  logic       all_locked;
  logic       advance;             // the current operation ends this cycle

  assign start_rise = start_i & ~start_q;
  assign all_locked = &(lock_i | ~active_i);

  // Threshold search steps, shared by the T passes, the acquisition and the trim: tsub 0..8
  // grid points, 9, 10 lower edge, 11, 12 upper edge.
  logic [4:0] tsub;
  op_e        t_op;
  wait_e      t_wt;

  assign tsub = (ph_q == PhTrim) ? step_q - 5'd1 : step_q;

  always_comb begin
    t_op = OpTGrid;
    t_wt = WtTh4;
    unique case (tsub)
      // the first grid point may be far from the last code
      5'd0: begin
        t_wt = WtThFar;
      end
      // lower edge: a jump from the top of the grid, then one code
      5'd9: begin
        t_op = OpTLo1;
        t_wt = WtThFar;
      end
      5'd10: begin
        t_op = OpTLo2;
        t_wt = WtTh1;
      end
      // upper edge: a jump from the lower edge, then one code
      5'd11: begin
        t_op = OpTHi1;
        t_wt = WtThFar;
      end
      5'd12: begin
        t_op = OpTHi2;
        t_wt = WtTh1;
      end
      // grid points 1..8: four codes up (three to the last)
      default: begin
      end
    endcase
  end

  always_comb begin
    op       = OpNone;
    arg      = '0;
    wt       = WtNone;
    resync   = 1'b0;
    lockwait = 1'b0;
    win      = 1'b0;
    last     = 1'b0;
    sub_last = 1'b0;
    unique case (ph_q)
      // PhStart: flags cleared, thresholds to nominal
      PhStart: begin
        op   = OpStart;
        wt   = WtThFar;
        last = 1'b1;
      end
      // PhAcq: 4 PI points over one UI; at each a coarse threshold grid (grid points 0, 2, 4,
      // 6, 8: codes 0, 8, 16, 24, 31) shared by every slicer, counted once the lane is locked;
      // the point's score; then the best point
      PhAcq: begin
        if (combo_q == 5'd4) begin
          op       = OpAcqEnd;
          wt       = WtThFar;
          resync   = 1'b1;
          lockwait = 1'b1;
          last     = 1'b1;
        end else if (step_q == 5'd0) begin
          op     = OpAcqPi;
          arg    = combo_q;
          wt     = WtPi;
          resync = 1'b1;
        end else if (step_q <= 5'd5) begin
          op       = OpTGrid;
          arg      = {step_q[3:0] - 4'd1, 1'b0};
          if (step_q == 5'd1) begin
            wt = WtThFar;
          end else begin
            wt = WtTh8;
          end
          lockwait = 1'b1;
          win      = 1'b1;
        end else begin
          op       = OpAcqEval;
          sub_last = 1'b1;
        end
      end
      // PhT0, PhT2: threshold grid, edge halving, centre. PhTF: the grid and halving alone, at
      // the final PI code that P1 chose, so that T3's ladders start from edges measured at the
      // code they measure at (T2 ran at the code before P1, where an edge may lie 4 codes from
      // its place at P1's code at ss; runs TR1 .. TR3)
      PhT0, PhT2, PhTF: begin
        if (step_q < 5'd13) begin
          op  = t_op;
          arg = tsub;
          wt  = t_wt;
          win = 1'b1;
          if (ph_q == PhTF && step_q == 5'd12) begin
            last = 1'b1;
          end
        end else begin
          op   = OpTCentre;
          arg  = (ph_q == PhT0) ? ArgT0 : ArgT2;
          wt   = WtThFar;
          last = 1'b1;
        end
      end
      // PhT3: the lower edge's ladder (steps 0..6), the upper edge's (7..13), each a far jump to
      // its outer code and then one code a probe; the cut runs' heights (OpTCutH, an apply
      // burst alone: it sets no code) and the centre, two passes of the datapath (run PP3)
      PhT3: begin
        if (step_q < 5'(2 * LadderSteps)) begin
          if (step_q < 5'(LadderSteps)) begin
            op  = OpTLadLo;
            arg = step_q;
          end else begin
            op  = OpTLadHi;
            arg = step_q - 5'(LadderSteps);
          end
          if (arg == 5'd0) begin
            wt = WtThFar;
          end else begin
            wt = WtTh1;
          end
          win = 1'b1;
        end else if (step_q == 5'(2 * LadderSteps)) begin
          op = OpTCutH;
        end else begin
          op   = OpTCentre;
          arg  = ArgT3;
          wt   = WtThFar;
          last = 1'b1;
        end
      end
      // PhP0, PhP1: PI grid about the lane's code, edge halving, centre; each probe in two
      // windows (step even: PI and lower quarter thresholds, relocked; odd: upper quarter)
      PhP0, PhP1: begin
        wt  = WtTh8;
        win = 1'b1;
        arg = {step_q[0], step_q[4:1]};
        if (!step_q[0]) begin
          resync   = 1'b1;
          lockwait = 1'b1;
        end
        unique case (step_q[4:1])
          4'd8:    op = OpPHi1;
          4'd9:    op = OpPHi2;
          4'd10:   op = OpPLo1;
          4'd11:   op = OpPLo2;
          4'd12: begin
            op       = OpPCentre;
            arg      = (ph_q == PhP0) ? ArgP0 : ArgP1;
            resync   = 1'b1;
            lockwait = 1'b1;
            win      = 1'b0;
            last     = 1'b1;
          end
          default: op = OpPGrid;
        endcase
      end
      // PhTrim: TrimCombos (18) combinations, each: set, threshold grid and halving, compare;
      // then the best
      PhTrim: begin
        if (combo_q == TrimCombos) begin
          op   = OpLvlBest;
          wt   = WtLvl;
          last = 1'b1;
        end else if (step_q == 5'd0) begin
          op  = OpLvl;
          arg = combo_q;
          wt  = WtLvl;
        end else if (step_q <= 5'd13) begin
          op  = t_op;
          arg = tsub;
          wt  = t_wt;
          win = 1'b1;
        end else begin
          op       = OpTrimEval;
          sub_last = 1'b1;
        end
      end
      // PhFin: every lane not timed out is done
      PhFin: begin
        op   = OpFinish;
        last = 1'b1;
      end
      default: begin
        last = 1'b1;
      end
    endcase
  end

  always_comb begin
    unique case (wt)
      WtPi:    wait_len = WaitPi;
      WtThFar: wait_len = WaitThFar;
      WtTh8:   wait_len = WaitTh8;
      WtTh4:   wait_len = WaitTh4;
      WtTh1:   wait_len = WaitTh1;
      WtLvl:   wait_len = WaitLvl;
      default: wait_len = 7'd0;
    endcase
  end

  always_comb begin
    st_d       = st_q;
    ph_d       = ph_q;
    step_d     = step_q;
    combo_d    = combo_q;
    cnt_d      = cnt_q;
    cycles_d   = cycles_q;
    to_total_d = to_total_q;
    apply_o    = 1'b0;
    eval_o     = 1'b0;
    win_clr_o  = 1'b0;
    resync_o   = 1'b0;
    advance    = 1'b0;

    unique case (st_q)
      // StIdle, StDone: wait for a rising start
      StIdle, StDone: begin
        if (start_rise) begin
          st_d       = StApply;
          cnt_d      = 7'(NumLanes - 1);
          ph_d       = PhStart;
          step_d     = '0;
          combo_d    = '0;
          cycles_d   = '0;
          to_total_d = 1'b0;
        end
      end
      // StApply: the lanes change their codes, one a word clock
      StApply: begin
        apply_o = 1'b1;
        if (cnt_q != 7'd0) begin
          cnt_d = cnt_q - 7'd1;
        end else if (wait_len != 7'd0) begin
          st_d  = StWait;
          cnt_d = wait_len - 7'd1;
        end else if (win) begin
          st_d      = StWin;
          cnt_d     = 7'(WinCycles - 1);
          win_clr_o = 1'b1;
        end else begin
          advance = 1'b1;
        end
      end
      // StWait: settling and latency
      StWait: begin
        resync_o = resync && (cnt_q == 7'd0);
        if (cnt_q != 7'd0) begin
          cnt_d = cnt_q - 7'd1;
        end else if (lockwait) begin
          st_d  = StLock;
          cnt_d = 7'(LockWaitCycles - 1);
        end else if (win) begin
          st_d      = StWin;
          cnt_d     = 7'(WinCycles - 1);
          win_clr_o = 1'b1;
        end else begin
          advance = 1'b1;
        end
      end
      // StLock: until every active lane is locked, or the lock wait is over
      StLock: begin
        if (all_locked || cnt_q == 7'd0) begin
          if (win) begin
            st_d      = StWin;
            cnt_d     = 7'(WinCycles - 1);
            win_clr_o = 1'b1;
          end else begin
            advance = 1'b1;
          end
        end else begin
          cnt_d = cnt_q - 7'd1;
        end
      end
      // StWin: the counting window
      StWin: begin
        if (cnt_q != 7'd0) begin
          cnt_d = cnt_q - 7'd1;
        end else begin
          st_d  = StEval;
          cnt_d = 7'(NumLanes - 1);
        end
      end
      // StEval: the lanes read their counts, one a word clock (the counts are held)
      StEval: begin
        eval_o = 1'b1;
        if (cnt_q != 7'd0) begin
          cnt_d = cnt_q - 7'd1;
        end else begin
          advance = 1'b1;
        end
      end
      default: begin
        st_d = StIdle;
      end
    endcase

    // Next operation of the schedule
    if (advance) begin
      st_d  = StApply;
      cnt_d = 7'(NumLanes - 1);
      if (sub_last) begin
        step_d  = '0;
        combo_d = combo_q + 5'd1;
      end else if (last) begin
        step_d  = '0;
        combo_d = '0;
        if (ph_q == PhFin) begin
          st_d = StDone;
        end else begin
          ph_d = phase_e'(ph_q + 4'd1);
        end
      end else begin
        step_d = step_q + 5'd1;
      end
      // every lane timed out: nothing is left to train
      if (ph_q != PhStart && ph_q != PhFin && active_i == '0) begin
        ph_d    = PhFin;
        step_d  = '0;
        combo_d = '0;
      end
    end

    // Word clocks of the training, and the watchdog
    if (st_q != StIdle && st_q != StDone) begin
      if (cycles_q != 16'hFFFF) begin
        cycles_d = cycles_q + 16'd1;
      end
      if (cycles_q >= 16'(TrainMaxCycles - 1)) begin
        st_d       = StDone;
        to_total_d = 1'b1;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      st_q       <= StIdle;
      ph_q       <= PhStart;
      step_q     <= '0;
      combo_q    <= '0;
      cnt_q      <= '0;
      cycles_q   <= '0;
      to_total_q <= 1'b0;
      start_q    <= 1'b0;
    end else begin
      st_q       <= st_d;
      ph_q       <= ph_d;
      step_q     <= step_d;
      combo_q    <= combo_d;
      cnt_q      <= cnt_d;
      cycles_q   <= cycles_d;
      to_total_q <= to_total_d;
      start_q    <= start_i;
    end
  end

  assign op_o       = op;
  assign arg_o      = arg;
  assign busy_o     = (st_q != StIdle) && (st_q != StDone);
  assign fin_o      = (st_q == StDone);
  assign to_total_o = to_total_q;
  assign cycles_o   = cycles_q;

endmodule
