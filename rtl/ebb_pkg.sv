// ebb_pkg: constants, types and PRBS7 functions of the ebb-quad logic.
//
// PRBS7 is x^7 + x^6 + 1 in Fibonacci form, as the project's stimulus reference (module
// ebbquad.stimulus) has it: the state holds the last seven bits, s6 the oldest and s0 the
// newest; each new bit is s6 xor s5 (b[n] = b[n-7] xor b[n-6]) and shifts in at s0.
// Bits in time order t[0..15] make a word of 8 symbols: symbol j is the pair (t[2j], t[2j+1]),
// MSB first, which is the word's bit pair (2j+1, 2j) ("ebb-quad: where the logic, the model
// and the transistor benches meet", section "Clocks and symbols").

`default_nettype none

package ebb_pkg;

  localparam int unsigned NumLanes   = 8;   // DQ lanes
  localparam int unsigned NumSlicers = 6;   // slicers a lane: 0..2 on ck, 3..5 on ckb
  localparam int unsigned NumSyms    = 8;   // PAM4 symbols a word

  // Code ranges ("ebb-quad: conventions of the circuits, benches and scripts", "Codes").
  localparam logic [2:0] LvlCodeMax = 3'd4;   // level trim 0..4 a rail
  localparam logic [1:0] PkReset    = 2'd1;   // the receive equaliser's peaking code out of reset
  localparam logic [4:0] ThNomCode  = 5'd16;  // codes 15 and 16 straddle the nominal threshold

  localparam logic [6:0] Prbs7Seed = 7'h7F;   // the stimulus reference's seed "lane"

  // Operations that the shared schedule (ebb_train_ctrl) issues to every lane's datapath
  // (ebb_lane_train). Each lane applies them to its own codes and registers.
  typedef enum logic [4:0] {
    OpNone     = 5'd0,
    OpStart    = 5'd1,   // clear flags, thresholds to nominal, start codes as best
    OpAcqPi    = 5'd2,   // acquisition: PI to 8*arg (four points over one UI), relock
    OpAcqEnd   = 5'd3,   // acquisition: PI and thresholds to the best point's
    OpTGrid    = 5'd4,   // threshold scan: every slicer at grid point arg (codes 0, 4, .. 28, 31)
    OpTLo1     = 5'd5,   // lower edge, first halving
    OpTLo2     = 5'd6,   // lower edge, second halving
    OpTHi1     = 5'd7,   // upper edge, first halving
    OpTHi2     = 5'd8,   // upper edge, second halving
    OpTCentre  = 5'd9,   // thresholds to the middle of their error-free runs
    OpPGrid    = 5'd10,  // PI scan about the lane's code, one UI in steps of 4 codes (arg[4]:
                         // the probe's second window)
    OpPHi1     = 5'd11,  // PI run's upper edge, +2
    OpPHi2     = 5'd12,  // PI run's upper edge, +1
    OpPLo1     = 5'd13,  // PI run's lower edge, -2
    OpPLo2     = 5'd14,  // PI run's lower edge, -1
    OpPCentre  = 5'd15,  // PI to the middle of the run where every slicer is open
    OpLvl      = 5'd16,  // level trim: combination arg (peaking, de-emphasis, MSB, LSB axis)
    OpTrimEval = 5'd17,  // level trim: smallest sub-eye of this combination against the best
    OpLvlBest  = 5'd18,  // level trim: the best combination
    OpFinish   = 5'd19,  // lane done unless timed out
    OpAcqEval  = 5'd20,  // acquisition: this PI point's open sub-eyes against the best
    OpTLadLo   = 5'd21,  // final pass T3: lower edge ladder, probe arg (0..6) one code up
    OpTLadHi   = 5'd22,  // final pass T3: upper edge ladder, probe arg (0..6) one code down
    OpTCutH    = 5'd23   // final pass T3: each slicer's sub-eye height for a cut run's centre
                         // (in agrid, acq_best), before OpTCentre at ArgT3
  } op_e;

  // One lane's codes: the outputs of the training, in fixed registers a lane.
  typedef struct packed {
    logic [1:0]      pk;       // the receive equaliser's peaking code 0..3 (pk_o, binary)
    logic [2:0]      msb;      // level trim, MSB rail, 0..4
    logic [2:0]      lsb;      // level trim, LSB rail, 0..4
    logic [2:0]      de;       // de-emphasis 0..7
    logic [5:0]      pi;       // PI 0..63
    logic [5:0][4:0] th;       // thresholds 0..31, slicer k at th[k]
  } codes_t;

  // One lane's status flags, in fixed registers a lane.
  typedef struct packed {
    logic active;              // training and not timed out
    logic done;                // the training ended with no time-out
    logic to_lock;             // acquisition's time-out: no lock at any PI point
    logic to_trim;             // level trim's time-out: no combination with an open eye
    logic to_eye;              // eye search's time-out: a slicer or the PI run not open
    logic cut;                 // final pass: some slicer's run of error-free codes reaches code 0
                               // or 31, so its threshold's centre is not known (the lane may
                               // still be done)
  } flags_t;

  // One lane's search registers, which rotate through the shared datapath (ebb_train_lanes).
  typedef struct packed {
    logic            acq;      // some acquisition point had an open sub-eye
    logic [8:0]      acq_best; // best point's score: {slicers open, open grid points}; from
                               // T3's OpTCutH, [5:0] the top six bits of the heights (agrid)
    logic [5:0][3:0] agrid;    // best point's middle open grid point of each slicer; from T3's
                               // OpTCutH, {acq_best[5:0], agrid}: each slicer's sub-eye height
                               // less one code for a cut run's centre, slicer k at [5*k +: 5]
    logic [2:0]      bmsb;     // best level combination so far
    logic [2:0]      blsb;
    logic [2:0]      bde;
    logic [1:0]      bpk;
    logic [5:0]      bh;       // its smallest sub-eye, codes
    logic [5:0]      pbase;    // PI code that the PI search runs about
    logic [5:0]      plo;      // PI run's lower edge, offset from pbase (two's complement)
    logic [5:0]      phi;      // PI run's upper edge, offset from pbase
    logic            popen;    // pbase open
    logic [5:0]      popa;     // a PI probe's first window: slicers open at their lower quarter;
                               // in T3: slicers with an open probe in either ladder
    logic            pup;      // the scan up still in the run
    logic            pdn;      // the scan down still in the run
    logic [5:0][4:0] lo;       // lowest open threshold code (during the grid: first open point)
    logic [5:0][4:0] hi;       // highest open threshold code (during the grid: last open point)
    logic [5:0]      found;    // the slicer has an open code
    logic [5:0][5:0] offb;     // lo + hi of the first pass, half-codes; 63: no open code
    logic [5:0]      offa;     // the final pass's centre in half-codes, mod 2 (lo + hi mod 2
                               // on a run not cut at one end alone)
  } rec_t;

  // A lane's counts as the shared datapath reads them.
  typedef struct packed {
    logic [5:0] open;          // slicer k: the lane locked and the slicer's count 0
  } res_t;

  // Widths of the records, for flat vectors of eight lanes (lane l at [W*l +: W]).
  localparam int unsigned CodesBits = 47;
  localparam int unsigned FlagsBits = 6;
  localparam int unsigned RecBits   = 186;

  // The level trim's combinations (OpLvl arg): de-emphasis 0 .. TrimDeN - 1, then TrimPkN
  // peaking codes from the reset code up (1, 2, 3, 0: equals keep the reset code), then the MSB
  // level 0..4, then the LSB level 0..4.
  localparam logic [4:0] TrimPkN    = 5'd4;
  localparam logic [4:0] TrimDeN    = 5'd4;
  localparam logic [4:0] TrimDe0    = 5'd0;                     // first de-emphasis combination
  localparam logic [4:0] TrimPk0    = TrimDeN;                  // first peaking combination
  localparam logic [4:0] TrimMsb0   = TrimPk0 + TrimPkN;        // first MSB combination
  localparam logic [4:0] TrimLsb0   = TrimMsb0 + 5'd5;          // first LSB combination
  localparam logic [4:0] TrimCombos = TrimLsb0 + 5'd5;          // 18

  // Arguments of OpTCentre and OpPCentre: which pass of the search this is.
  localparam logic [4:0] ArgT0 = 5'd0;  // first threshold pass: offsets before trim
  localparam logic [4:0] ArgT2 = 5'd1;  // after the level trim
  localparam logic [4:0] ArgT3 = 5'd2;  // final pass: offsets after trim, time-out if not open
  localparam logic [4:0] ArgP0 = 5'd0;  // first PI pass
  localparam logic [4:0] ArgP1 = 5'd1;  // final PI pass: time-out if not open

  // The final threshold pass (T3) finds each edge of a slicer's run by a ladder of LadderSteps
  // probes one code apart across the edge that the grid and halving before it (TF, at the same
  // PI code) found, from outside the run inward: the edge is the ladder's outer code plus the
  // number of its probes that were shut (a window with an error). Under the slicer noise each
  // probe near the edge is open by chance, and the count is the sum of those chances, which puts
  // the edge where a probe is open half the time, whether one pattern or many set the edge; a
  // halving stops at the first chance outcome, either way. A ladder starts LadderReach codes
  // outside TF's edge and reaches LadderSteps - 1 - LadderReach = 3 codes inside it. (It reached
  // 2 out and 4 in while it started from T2's edges, measured at the PI code before the final PI
  // pass, where an edge could lie 4 codes further in at ss; runs TR1 .. TR3 of "Runs behind
  // the figures", section "The training's final pass, flags and trim".)
  localparam int unsigned LadderSteps = 7;

  // The smallest final eye that a lane is done with: EyeHMinCodes, the smallest of the six runs of
  // error-free threshold codes that T3 measures, and PiRunMinCodes, the run of PI codes where
  // every slicer is open that P1 measures. A lane below either ends in the eye time-out, not done.
  // From the model at the codes that the trainings chose (tt, ss, ff; the bench's seed, s1 .. s3
  // and the ideal lanes, runs TR3 and TR5): the smallest eye 13 codes (ss, seed s1; 17 .. 28
  // elsewhere), the smallest PI run 14 codes (ss; 19 .. 21 at tt and ff); each minimum is about
  // 60 % of that smallest, 5 .. 6 codes of room for other draws of offsets and noise (the measured
  // runs lie about a code inside the noiseless ones). At 8 codes (about 21 mV) the threshold in the
  // middle stands 5 slicer-noise sigmas (2 mV) from either edge; 8 PI codes are about 0.25 UI.
  localparam logic [5:0]  EyeHMinCodes  = 6'd8;
  localparam logic [5:0]  PiRunMinCodes = 6'd8;
  localparam logic [4:0]  LadderReach = 5'd3;

  // The height (codes) that T3 takes for a sub-eye whose runs are cut by the code range on both
  // clocks (slicer k and its partner (k + 3) mod 6 both reach code 0 or 31), so that the centre
  // of a run cut at one end is put (height - 1) / 2 codes from the edge that it shows: the low,
  // middle and high sub-eye (ebb_train_alu, OpTCentre at ArgT3). From the model at the codes of
  // 12 trainings (tt, ss, ff; the bench's seed and s1 .. s3, main's RTL, runs CC1 and CC2 of "Runs
  // behind the figures", section "The centre of a threshold run cut by the code range"): the
  // runs where a 32-word probe is clean half the time, continued past codes 0 and 31 on the
  // ladder's end steps, of the slicers whose run in the range is cut, have median heights of
  // 28 / 30 / 26 codes (tt 29 / 30.5 / 28, ss 21 / 27 / 22, ff 28 / 30 / 26; the runs that are not
  // cut are shorter: tt 28.5 / 29.5 / 28, ss 21 / 26 / 22); the final pass emulated on the model
  // (tools/cut_centre_emulate.py, run CC11: the ladders' expected edges) with heights 22 .. 32 a
  // sub-eye, before the cap below, put the thresholds nearest the model's eye centre at
  // 26 .. 27 / 30 / 25 (each training's largest error 2 .. 4 codes against 4 .. 7 at the middle
  // of the cut run), and 27 / 30 / 25 held on 9 trainings not used to choose it (seeds s4 .. s6,
  // run CC3: 2 .. 4 codes against 2 .. 7); with the cap, heights 24 .. 31 and margins 2 .. 4, the
  // sum of the trainings' largest errors is 25 codes at 27 / 30 / 25 with 3 as at the best
  // (CC11). One height for every corner: the runs are cut mostly at tt and ff, where the sub-eyes
  // are tallest; at ss the sub-eyes are some 6 codes shorter, and there a lane whose two runs of
  // a sub-eye are both cut lands up to 3 .. 4 codes from the centre.
  // Where the lane has a run cut at neither end (of any sub-eye), the height taken is at most
  // CutWholeMargin codes above the tallest of them: the sub-eyes of a lane differ by a few codes
  // (the model's continued runs of cut slicers, medians low / middle / high: tt 29 / 30.5 / 28,
  // ss 21 / 27 / 22, ff 28 / 30 / 26), so that at ss, where the sub-eyes are some 6 codes
  // shorter than at tt and ff and most lanes have whole runs, the height follows the lane's
  // eye. The final pass emulated on the model with the slicers' noise (100 draws of each
  // ladder's probes on the 12 trainings, margins 2, 3 and 4 tried): the mean of each training's
  // largest error 2.49 codes with 3 against 2.77 without the cap (5.40 at the middle of the cut
  // run), 2.68 against 2.83 (4.78) on the 9 trainings of seeds s4 .. s6 (run CC11).
  localparam logic [5:0]  CutWholeMargin = 6'd3;
  localparam logic [5:0]  CutRunH0 = 6'd27;
  localparam logic [5:0]  CutRunH1 = 6'd30;
  localparam logic [5:0]  CutRunH2 = 6'd25;

  function automatic logic [5:0] cut_run_h(int m);
    return (m == 0) ? CutRunH0 : (m == 1) ? CutRunH1 : CutRunH2;
  endfunction

  // The next 16 bits t[0..15] (bit k of the result is t[k]) from a state.
  function automatic logic [15:0] prbs7_bits(logic [6:0] state);
    logic [22:0] hist;
    hist = '0;
    for (int k = 0; k < 7; k++) begin
      hist[k] = state[6-k];
    end
    for (int n = 0; n < 16; n++) begin
      hist[n+7] = hist[n] ^ hist[n+1];
    end
    return hist[22:7];
  endfunction

  // The state after those 16 bits: s6 = t[9] .. s0 = t[15].
  function automatic logic [6:0] prbs7_after(logic [6:0] state);
    logic [15:0] t;
    logic [6:0]  nxt;
    t = prbs7_bits(state);
    for (int k = 0; k < 7; k++) begin
      nxt[6-k] = t[9+k];
    end
    return nxt;
  endfunction

  // The state after a word from the MSBs of its symbols 1..7 alone (m[j-1] = t[2j]).
  // The MSBs of a PRBS7 are a PRBS7 of the same polynomial (a decimation by 2 of a sequence of
  // odd period), so seven of them fix the state; the masks are the GF(2) solution of
  // t[2j] = f_j(state) for j = 1..7, mapped to s6..s0 = t[9..15] (tests/test_rtl_prbs.py
  // derives them again from the recurrence).
  // msb_mask(k): the MSBs whose xor is state bit s_k (bit j-1 of a mask is the MSB of symbol j).
  function automatic logic [6:0] msb_mask(int k);
    logic [6:0] mask;
    unique case (k)
      6:       mask = 7'b0010011;
      5:       mask = 7'b0010000;
      4:       mask = 7'b0100110;
      3:       mask = 7'b0100000;
      2:       mask = 7'b1001100;
      1:       mask = 7'b1000000;
      default: mask = 7'b0011011;   // s0
    endcase
    return mask;
  endfunction

  function automatic logic [6:0] prbs7_from_msb(logic [6:0] m);
    logic [6:0] nxt;
    for (int k = 0; k < 7; k++) begin
      nxt[k] = ^(m & msb_mask(k));
    end
    return nxt;
  endfunction

  // The threshold grid: 9 points, codes 0, 4, .., 28 and 31, so that both ends of the range
  // are probed; between points at most 4 codes.

  function automatic logic [4:0] grid_code(logic [3:0] g);
    return (g >= 4'd8) ? 5'd31 : {g[2:0], 2'b00};
  endfunction

  // Thermometer of n ones in a 16-bit field (callers take the width they need).
  function automatic logic [15:0] therm16(logic [4:0] n);
    logic [15:0] t;
    for (int b = 0; b < 16; b++) begin
      t[b] = (n > 5'(b));
    end
    return t;
  endfunction

endpackage
