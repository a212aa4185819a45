// ebb_quad_top: the logic of ebb-quad, the write-data slice of a PAM4 memory interface:
// 8 DQ lanes and the training of their codes.
//
// Clocks: clk_word_i, 1 GHz, one 16-bit word a lane a cycle; clk_fast_i, 2 GHz, rising with
// every rising edge of clk_word_i and once between (the two come from one source, so the
// paths between them are timed as synchronous). rst_ni resets every flip-flop, asserted
// asynchronously; its release must be synchronous to clk_word_i.
//
// Ports (the interface of "ebb-quad: where the logic, the model and the transistor benches
// meet", section "The RTL top"):
//   clk_word_i       in   1        word clock, 1 GHz
//   clk_fast_i       in   1        fast clock of the 8:4 stage, 2 GHz
//   rst_ni           in   1        reset, active low, asynchronous assert
//   tx_lines_o       out  8*16     lane l, rail r (0 MSB main, 1 LSB main, 2 MSB post, 3 LSB
//                                  post), stream i at bit 16*l + 4*r + i, on clk_fast_i:
//                                  stream i carries symbol 4n+i of fast cycle n (mux4's d_i)
//   rx_q_i           in   8*24     lane l, symbol j of the received word, threshold m (0 low,
//                                  1 middle, 2 high) at bit 24*l + 3*j + m, 1 when the
//                                  slicer's input was above its threshold; on clk_word_i
//   lvl_msb_o        out  8*4      level trim lm0..lm3 of lane l at bits 4*l .., thermometer
//   lvl_lsb_o        out  8*4      level trim ll0..ll3, thermometer
//   deemph_o         out  8*7      de-emphasis d0..d6 of lane l at bits 7*l .., thermometer
//   pi_s_o           out  8*2      PI quadrant s0 s1 of lane l at bits 2*l ..
//   pi_t_o           out  8*16     PI units t0..t15 of lane l at bits 16*l .., thermometer
//   th_c_o           out  8*30     threshold selector k of lane l, c0..c4 at bits 30*l + 5*k ..
//   pk_o             out  8*2      the receive equaliser's peaking code of lane l, binary:
//                                  pk0 at bit 2*l, pk1 at 2*l + 1 (code = pk0 + 2*pk1); reset 1
//   wdata_i          in   8*16     mission words, lane l at bits 16*l .., sent when PRBS is off
//   train_start_i    in   1        a rising level starts the training of every lane
//   train_done_o     out  1        the training has ended with every lane done (none timed out)
//   train_busy_o     out  1        the training is running
//   reg_req_i        in   1        register access, one word clock
//   reg_we_i         in   1        1: write, 0: read
//   reg_addr_i       in   8        register address (map below)
//   reg_wdata_i      in   16       write data
//   reg_rdata_o      out  16       read data, from the word clock after a read, held
//   reg_err_o        out  1        sticky error flag (map below)
//
// Transmit: the shared PRBS7 word (ebb_prbs_gen, x^7 + x^6 + 1, seed 7'h7F), or each lane's
// mission word when PRBS is off (CTRL bit 0 low and no training), Gray-coded into MSB and
// LSB rails with post copies inverted and one UI late across word boundaries (ebb_tx_word),
// then four 2 GBd streams a rail (ebb_ser84). Receive: a self-synchronising PRBS7 checker a
// lane (ebb_prbs_chk) with lock, saturating bit-error counts and, per slicer, the count of
// decisions that differ from the expected decision (expected symbol > m).
//
// Training (ebb_train_ctrl: one schedule; ebb_train_lanes and ebb_train_alu: each lane's
// codes and search registers, one datapath time-shared by the lanes in bursts of 8 word
// clocks). Every lane trains in parallel from a rising train_start_i and takes its own
// decisions from its own counts; the codes in place are the start codes (reset: level 2/3,
// de-emphasis 1, PI 0, thresholds 16, peaking 1). A probe sets codes, waits,
// relocks after a PI change, counts 32 words (256 symbols: each slicer sees all 127 PRBS7
// positions) and calls a slicer open if its count is 0 while locked.
//   1. Acquisition: 4 PI points over one UI (0, 8, 16, 24: the eye repeats a UI later);
//      at each, after a relock, every threshold at once at codes 0, 8, 16, 24, 31 (every other
//      point of the threshold passes' grid), each point
//      counted once the lane is locked (at most LockWaitCycles); the point's score is the
//      number of slicers with an open grid point, then the number of open grid points; the
//      best point is kept with each slicer at its middle open grid point. The checker locks
//      on the middle slicers' bits alone, so the outer slicers, off their sub-eyes at nominal
//      codes, don't stop it, and the grid brings an offset middle slicer onto its sub-eye; a
//      PI code on a crossing (the lane's skew is unknown) scores low. No open sub-eye at any
//      point: acquisition (lock) time-out, the lane stops.
//   2. Threshold pass T0 at that PI: every slicer at once at the 9 grid codes; the lowest
//      open code lies in the 4 codes at or below the first open point (the point below it
//      shut; 0 if the first open point is 0) and is found in two halvings, the highest
//      likewise above the last (31 if it is 31); each threshold goes to the middle
//      (lo + hi) / 2 of its run of error-free codes. lo + hi is each slicer's offset before
//      trim (half-codes from the nominal 31 = 2 * 15.5).
//   3. PI pass P0: PI codes at -16, -12, .., +12 about the lane's code; the run of open
//      points that holds it, each end refined in two halvings (+-2, +-1); PI to the middle of
//      the run, where every slicer has an open sub-eye. A probe counts each slicer in two
//      windows, at the lower and the upper quarter point of its run from the threshold pass
//      before, and takes it as open if either is error-free: near the ends of the PI run a
//      sub-eye shrinks toward a part of its height that its shape sets (toward the cut end of
//      a run cut by the code range), which one fixed threshold would miss on one side. A probe
//      needs every slicer that the threshold pass before it found open (in P0, one that the
//      coarse acquisition left off its sub-eye does not keep the others from being centred).
//   4. Level trim, a coordinate search: de-emphasis 0..3, then the receive equaliser's
//      peaking code 1, 2, 3, 0 (from the reset code up, then 0), then the MSB level 0..4,
//      then the LSB level 0..4 (18 combinations, ebb_pkg TrimDeN ..), the other codes at the
//      best so far; each combination measured by a threshold pass (as T0, without the
//      centre), its smallest sub-eye the smallest run of error-free codes of the six slicers;
//      the largest is kept (the first of equals: an equal peaking code keeps the reset code).
//      None open: trim time-out, the lane stops. De-emphasis comes first, so that the peaking
//      code is chosen at the de-emphasis that goes with it: with the peaking code first, at
//      the reset de-emphasis 1, a stronger code equalises twice and the search stays at the
//      reset code, where the model ranks de-emphasis 0 with peaking 2 above (at tt on the
//      model, at PI 1: 25 threshold codes against 21 for the reset peaking code with
//      de-emphasis 1; "Runs behind the figures", E21); de-emphasis stops at 3: through the
//      equaliser de-emphasis above 3 equalises twice (at the former reset de-emphasis 4 a
//      lane's eye opened over 3 PI codes and the trim timed out; design failures, "Receive
//      stage of the model"), and the trainings through it chose 0 .. 2 ("Runs behind the
//      figures", section "The peaking code in the
//      level trim"). A peaking change is applied as a level code (LvlWaitCycles), and the
//      combination's first threshold probe waits ThFarCycles more: 124 word clocks before its
//      window (the equaliser's own switching transient is not measured; the model leaves it out).
//   5. T2 and P1 as T0 and P0 at the best combination: the PI code at the middle of the run
//      of PI codes where every slicer is open; the base PI code shut in P1, or a run shorter
//      than PiRunMinCodes = 8 (ebb_pkg, from the model's trained eyes), is the eye time-out.
//   6. Final threshold pass at that PI code: TF, a grid and halving as T0 (without the
//      centre), then T3, each edge by a ladder of LadderSteps = 7 probes one code apart
//      (ebb_pkg), from LadderReach = 3 codes outside TF's edge to 3 inside it (the lower edge's
//      ladder up from lo - 3, held at TF's hi; the upper edge's down from hi + 3, held at the
//      new lo): the edge is the ladder's outer code plus the number of its probes that were
//      shut, and each threshold goes to the centre of its run (below). Under the slicer noise (2 mV
//      rms against a code of 2.45 .. 2.71 mV) a probe near an edge is open by chance, and the
//      count adds those chances: it puts the edge where a probe is open half the time, whether
//      one pattern or many set it. A halving (T0, T2, TF) stops at the first chance outcome,
//      and a window that allows one error (the first form of T3) passes codes beyond an edge
//      that a single pattern sets, 2 .. 3 codes at ff on runs cut by the code range, whose
//      other end can't move to match ("Runs behind the figures", section "The final threshold
//      pass at ff"). TF measures at the final PI code: T3's ladders once started from T2's
//      edges, measured at the PI code before P1, reaching 2 codes out and 4 in, and at ss the
//      thresholds landed 2 codes from the model's centre on two of four seeds (runs TR1 ..
//      TR3, section "The training's final pass, flags and trim"). A ladder with no open probe
//      leaves its edge one code past its inner end. The centre: a run cut at neither end (or at
//      both) takes its middle, lo + hi half-codes; a run that reaches code 0 but not 31 shows its
//      upper edge alone, and its centre is put (H - 1) / 2 codes below it (2 hi + 1 - H
//      half-codes), one that reaches 31 but not 0 as far above its lower edge (2 lo - 1 + H),
//      held to 0 .. 62 half-codes. H, the sub-eye's height: the run of the partner (slicer
//      (k + 3) mod 6, the same sub-eye on the other clock, half a WCK period apart) where that
//      run is cut at neither end; else the sub-eye's constant (CutRunH0 .. CutRunH2 = 27, 30, 25
//      codes, low, middle, high: ebb_pkg, from the model's runs), at most CutWholeMargin = 3
//      codes above the lane's tallest run cut at neither end, and at least the partner's run;
//      in either case at least the slicer's own run. Two passes of the datapath make it: OpTCutH
//      computes each slicer's H into its search registers, OpTCentre then the centre from it
//      (in one pass the datapath was 96 gates deep against 61 before the cut runs' centre, run
//      PP3; ebb_train_alu). The threshold is the centre // 2 and the offset left after trim
//      (OFFA) the centre mod 2 (half-codes). The middle of a cut run
//      followed the window, not the sub-eye: on the bench's seed the thresholds lay 6 / 4 / 5
//      codes from the model's eye centre at tt / ss / ff, 2 / 2 / 2 with the cut runs' centres
//      ("Runs behind the figures", section "The centre of a threshold run cut by the code
//      range"). A slicer with no open probe in either ladder, or a smallest run of the six
//      below EyeHMinCodes = 8 (ebb_pkg): eye time-out, the lane stops. A run that reaches code 0
//      or 31 sets the lane's cut-run flag (FLAGS [6]): its sub-eye's centre lies beyond the
//      window's part of it, and is estimated as above (the lane may still be done).
//   A lane that stops keeps its codes, and is not done; train_done_o needs every lane done.
//   When every lane has stopped the schedule ends.
//
// Waits after a code change (word clocks of 1 ns, each with LatCycles = 8 more for the loop's
// latency: code register, the bench's model, rx_q_i, the checker's register and count, 3 word
// clocks in the logic's bench, and the channel's delay inside the model's word):
//   PI step: PiWaitCycles = 2: the pi bench shows 2 WCK periods and one LSB for a step in a
//     quadrant and 6 periods (1.5 ns) at a quadrant's first code (benches/pi.sp, header).
//   Threshold: the selector's 500 fF hold, time constant 12 .. 18 ns, 31 codes to 0.1 LSB in
//     65 .. 105 ns (analog/vsel.sp, header); at 18 ns: ThFarCycles = 104 for any jump
//     (ln 310 = 5.7 time constants), Th8Cycles = 79 for 8 codes (ln 80), Th4Cycles = 67 for
//     4 codes (ln 40), Th1Cycles = 42 for one code (ln 10).
//   Level or de-emphasis: the driver's tail bias settles with about 0.7 ns (design failures
//     of the driver, "The driver bench measured its step before the tail bias had settled");
//     LvlWaitCycles = 4 (5.7 time constants).
//   Relock after a PI change: at most LockWaitCycles = 40 (a trial lock takes 9 words).
//
// Word clocks, worst case (every lock wait its 40). An operation takes 8 (apply burst) + its
// wait + its lock wait + 32 (window) + 8 (eval burst), as it has them: start 8 + 112 = 120;
// an acquisition point 18 (PI) + 200 + 4 x 175 (grid) + 8 (score) = 926, 4 of them, and the
// end 8 + 112 + 40 = 160, so acquisition 3864; a threshold pass 160 + 8 x 123 + 160 + 98 +
// 160 + 98 + 120 = 1780; a PI pass 12 x (175 + 135) + 135 = 3855; a trim combination
// 20 + 1660 + 8 = 1688, 18 of them, and 20 for the best; the final threshold pass, TF
// 1780 - 120 = 1660 and T3 2 x (160 + 6 x 98) + 8 (the cut runs' heights, an apply burst
// alone) + 120 = 1624; the end 8. From the rising start to the end: 120 + 3864 + 1780 + 3855 +
// 30384 + 20 + 1780 + 3855 + 1660 + 1624 + 8 = 48950 word clocks, against the specification's
// 50,000. A full 64 x 32 scan at one level combination would take
// 64 x 32 x 74 = 151552. The watchdog (TrainMaxCycles = 50000) ends a training that runs
// longer, with STATUS bit 3.
//
// Register map (16-bit registers; reg_addr_i[7] = 0 global, 1 a lane: lane reg_addr_i[6:4],
// register reg_addr_i[3:0]). rw: read and write; ro: read only (a write is an error).
//   0x00 CTRL     rw  [0] PRBS on (reset 1); [1] write 1: clear the counts of every lane;
//                     [2] write 1: every checker hunts again; [15:3] must be 0. While the
//                     training is busy a write with bit 1 or 2 set is refused (the training
//                     reads the counts and the lock); one with both 0 sets bit 0, which the
//                     training does not read (it sends PRBS7 while busy) and which holds
//                     once it has ended
//   0x01 STATUS   ro  [0] done, [1] busy, [2] error flag, [3] watchdog time-out, [15:8] lane
//                     locked; a write of 0x0004 clears the error flag (other bits must be 0)
//   0x02 CYCLES   ro  word clocks of the running or last training, saturating
//   0x03 SUMMARY  ro  [7:0] lanes done, [15:8] lanes timed out
//   0x8L.. lane L (address 0x80 + 16*L + register):
//   +0x0 LEVEL    rw  [2:0] MSB level 0..4, [6:4] LSB level 0..4, [10:8] de-emphasis 0..7,
//                     [13:12] the receive equaliser's peaking code 0..3 (reset 0x1132:
//                     level 2/3, de-emphasis 1, peaking 1)
//   +0x1 PI       rw  [5:0] PI code 0..63
//   +0x2 TH_A     rw  threshold codes of slicers 0, 1, 2 at [4:0], [9:5], [14:10]
//   +0x3 TH_B     rw  slicers 3, 4, 5, likewise
//   +0x4 FLAGS    ro  [0] done, [1] locked, [2] lock time-out, [3] trim time-out, [4] eye
//                     time-out, [5] active: started by the last training and not timed out
//                     (it stays 1 after a training that ended done; 0 before any training),
//                     [6] cut run: in the final pass some slicer's run of error-free codes
//                     reached code 0 or 31 (its threshold's centre is not known; the lane
//                     may still be done)
//   +0x5 BITERR   ro  received bits in error while locked, saturating at 0xFFFF
//   +0x6 SERR01   ro  slicer 0 count [7:0], slicer 1 [15:8], saturating at 63
//   +0x7 SERR23   ro  slicers 2, 3;  +0x8 SERR45: slicers 4, 5
//   +0x9 OFFB01   ro  slicer 0 [5:0], slicer 1 [13:8]: lo + hi of T0, half-codes; the
//                     offset before trim is value - 31 half-codes (1.29 mV a half-code);
//                     63: no open code
//   +0xA OFFB23, +0xB OFFB45  slicers 2, 3 and 4, 5, likewise
//   +0xC OFFA     ro  bit k: slicer k's offset after trim, T3's centre mod 2, half-codes
//                     ((lo + hi) mod 2 on a run not cut at one end alone; step 6); 0 for a
//                     slicer with no open probe in T3
//   +0xD HEIGHT   ro  [5:0] the trim's best smallest sub-eye, codes
//   Every other address is unmapped. Code writes (LEVEL, PI, TH_A, TH_B) out of range, with
//   reserved bits set or while busy, and CTRL writes with bit 1 or 2 set while busy, are
//   refused: they set the error flag and change nothing (CTRL's bit 0 included).

`default_nettype none

module ebb_quad_top
  import ebb_pkg::*;
(
  input  logic                    clk_word_i,
  input  logic                    clk_fast_i,
  input  logic                    rst_ni,
  output logic [NumLanes*16-1:0]  tx_lines_o,
  input  logic [NumLanes*24-1:0]  rx_q_i,
  output logic [NumLanes*4-1:0]   lvl_msb_o,
  output logic [NumLanes*4-1:0]   lvl_lsb_o,
  output logic [NumLanes*7-1:0]   deemph_o,
  output logic [NumLanes*2-1:0]   pi_s_o,
  output logic [NumLanes*16-1:0]  pi_t_o,
  output logic [NumLanes*30-1:0]  th_c_o,
  output logic [NumLanes*2-1:0]   pk_o,
  input  logic [NumLanes*16-1:0]  wdata_i,
  input  logic                    train_start_i,
  output logic                    train_done_o,
  output logic                    train_busy_o,
  input  logic                    reg_req_i,
  input  logic                    reg_we_i,
  input  logic [7:0]              reg_addr_i,
  input  logic [15:0]             reg_wdata_i,
  output logic [15:0]             reg_rdata_o,
  output logic                    reg_err_o
);

  logic [15:0]            prbs_word;
  logic                   prbs_en, prbs_sel;
  logic [NumLanes*16-1:0] rails;
  logic [NumLanes*2-1:0]  prev;

  op_e                    op;
  logic [4:0]             arg;
  logic                   apply, eval, win_clr, ctrl_resync, reg_resync, cnt_clr;
  logic                   busy, fin, to_total;
  logic [15:0]            cycles;

  logic [NumLanes-1:0]    lock, active, lane_done;
  logic [NumLanes-1:0]    we_lvl, we_pi, we_tha, we_thb;
  logic [NumLanes*CodesBits-1:0] codes;   // lane l: codes_t at [CodesBits*l +: CodesBits]
  logic [NumLanes*FlagsBits-1:0] flags;   // lane l: flags_t at [FlagsBits*l +: FlagsBits]
  logic [NumLanes*16-1:0] biterr;
  logic [NumLanes*48-1:0] serr;
  logic [35:0]            rd_offb;
  logic [5:0]             rd_offa, rd_height;

  assign prbs_sel = prbs_en | busy;

  ebb_prbs_gen u_gen (
    .clk_i  (clk_word_i),
    .rst_ni (rst_ni),
    .en_i   (prbs_sel),
    .word_o (prbs_word)
  );

  ebb_tx_word u_tx_word (
    .clk_i       (clk_word_i),
    .rst_ni      (rst_ni),
    .prbs_sel_i  (prbs_sel),
    .prbs_word_i (prbs_word),
    .wdata_i     (wdata_i),
    .rails_o     (rails),
    .prev_o      (prev)
  );

  ebb_ser84 u_ser84 (
    .clk_word_i (clk_word_i),
    .clk_fast_i (clk_fast_i),
    .rst_ni     (rst_ni),
    .rails_i    (rails),
    .prev_i     (prev),
    .lines_o    (tx_lines_o)
  );

  ebb_train_ctrl u_ctrl (
    .clk_i      (clk_word_i),
    .rst_ni     (rst_ni),
    .start_i    (train_start_i),
    .lock_i     (lock),
    .active_i   (active),
    .op_o       (op),
    .arg_o      (arg),
    .apply_o    (apply),
    .eval_o     (eval),
    .win_clr_o  (win_clr),
    .resync_o   (ctrl_resync),
    .busy_o     (busy),
    .fin_o      (fin),
    .to_total_o (to_total),
    .cycles_o   (cycles)
  );

  ebb_train_lanes u_lanes (
    .clk_i       (clk_word_i),
    .rst_ni      (rst_ni),
    .op_i        (op),
    .arg_i       (arg),
    .apply_i     (apply),
    .eval_i      (eval),
    .lock_i      (lock),
    .serr_i      (serr),
    .we_lvl_i    (we_lvl),
    .we_pi_i     (we_pi),
    .we_tha_i    (we_tha),
    .we_thb_i    (we_thb),
    .wdata_i     (reg_wdata_i),
    .codes_o     (codes),
    .flags_o     (flags),
    .rd_lane_i   (reg_addr_i[6:4]),
    .rd_offb_o   (rd_offb),
    .rd_offa_o   (rd_offa),
    .rd_height_o (rd_height)
  );

  for (genvar l = 0; l < NumLanes; l++) begin : gen_lane
    codes_t c;
    flags_t f;
    assign c            = codes[CodesBits*l +: CodesBits];
    assign f            = flags[FlagsBits*l +: FlagsBits];
    assign active[l]    = f.active;
    assign lane_done[l] = f.done;

    // the time-out flags reach the outputs through the registers (ebb_regs) alone
    logic unused_f;
    assign unused_f = ^{f.to_lock, f.to_trim, f.to_eye, f.cut};

    ebb_prbs_chk u_chk (
      .clk_i     (clk_word_i),
      .rst_ni    (rst_ni),
      .rx_i      (rx_q_i[24*l +: 24]),
      .resync_i  (ctrl_resync | reg_resync),
      .win_clr_i (win_clr),
      .hold_i    (eval),
      .cnt_clr_i (cnt_clr),
      .lock_o    (lock[l]),
      .biterr_o  (biterr[16*l +: 16]),
      .serr_o    (serr[48*l +: 48])
    );

    ebb_code_dec u_dec (
      .msb_i (c.msb),
      .lsb_i (c.lsb),
      .de_i  (c.de),
      .pi_i  (c.pi),
      .lm_o  (lvl_msb_o[4*l +: 4]),
      .ll_o  (lvl_lsb_o[4*l +: 4]),
      .d_o   (deemph_o[7*l +: 7]),
      .s_o   (pi_s_o[2*l +: 2]),
      .t_o   (pi_t_o[16*l +: 16])
    );

    assign th_c_o[30*l +: 30] = c.th;
    assign pk_o[2*l +: 2]     = c.pk;
  end

  ebb_regs u_regs (
    .clk_i       (clk_word_i),
    .rst_ni      (rst_ni),
    .reg_req_i   (reg_req_i),
    .reg_we_i    (reg_we_i),
    .reg_addr_i  (reg_addr_i),
    .reg_wdata_i (reg_wdata_i),
    .reg_rdata_o (reg_rdata_o),
    .reg_err_o   (reg_err_o),
    .busy_i      (busy),
    .done_i      (train_done_o),
    .to_total_i  (to_total),
    .cycles_i    (cycles),
    .codes_i     (codes),
    .flags_i     (flags),
    .lock_i      (lock),
    .biterr_i    (biterr),
    .serr_i      (serr),
    .offb_i      (rd_offb),
    .offa_i      (rd_offa),
    .height_i    (rd_height),
    .we_lvl_o    (we_lvl),
    .we_pi_o     (we_pi),
    .we_tha_o    (we_tha),
    .we_thb_o    (we_thb),
    .prbs_en_o   (prbs_en),
    .cnt_clr_o   (cnt_clr),
    .resync_o    (reg_resync)
  );

  assign train_done_o = fin & ~to_total & (&lane_done);
  assign train_busy_o = busy;

endmodule
