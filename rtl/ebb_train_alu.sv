// ebb_train_alu: the training's datapath for one lane, combinational; ebb_train_lanes passes
// each lane's registers through it once in every 8-cycle burst of the schedule.
//
// An operation of the schedule (ebb_pkg::op_e, with arg_i) is applied to the lane's codes at
// apply_i, and its counts are read at eval_i. A lane whose flags say it is not active (timed
// out, or not started) passes through unchanged, except at OpStart. What each operation does
// is written at its case below; the search as a whole is described in the header of
// ebb_quad_top. A slicer is open when the lane is locked and the slicer's count is 0; a PI
// code is open when every slicer that had an open threshold code in the last threshold pass is
// open (the final pass needs all six: the threshold pass after it times out otherwise). The
// final threshold pass T3 measures each edge by a ladder of probes (OpTLadLo, OpTLadHi), and
// centres each run in two passes (OpTCutH, then OpTCentre at ArgT3), so that neither is as deep
// as the two together (run PP3).

`default_nettype none

module ebb_train_alu
  import ebb_pkg::*;
(
  input  op_e        op_i,
  input  logic [4:0] arg_i,
  input  logic       apply_i,
  input  logic       eval_i,
  input  rec_t       rec_i,
  input  codes_t     codes_i,
  input  flags_t     flags_i,
  input  res_t       res_i,
  output rec_t       rec_o,
  output codes_t     codes_o,
  output flags_t     flags_o
);

  // Per-slicer fields as flat vectors, slicer k at [5*k +: 5] (or [6*k +: 6]), so that a loop
  // index selects them in every simulator.
  logic [29:0]     lo, hi;   // the record's edges
  logic [29:0]     th_i;     // the thresholds in place
  logic [5:0]      found;
  logic [5:0]      open;     // the probe's slicers open (res_i.open)
  logic [29:0]     th_n, lo_n, hi_n;   // next values
  logic [5:0]      found_n;
  logic [35:0]     offb_n;
  logic            all_open;
  logic [35:0]     sum;      // lo + hi
  logic [35:0]     height;   // hi - lo + 1, 0 if no open code
  logic [29:0]     lo_c;     // code of the first open grid point
  logic [5:0]      lo_zero;  // that point is code 0 (the lowest open code is 0)
  logic [29:0]     lo_m1;    // lo - 1
  logic [5:0]      lo_is0;   // lo is code 0
  logic [29:0]     hi_c;     // code of the last open grid point
  logic [5:0]      hi_top;   // that point is code 31 (the highest open code is 31)
  logic [29:0]     hi_p1;    // hi + 1, held at 31
  logic [5:0]      hi_max;   // hi is 31
  logic [29:0]     mid;      // (lo + hi) / 2
  logic [29:0]     lo_out;   // LadderReach codes below lo (0 at the least): T3's lower ladder start
  logic [29:0]     hi_out;   // LadderReach codes above hi (31 at the most): its upper ladder start
  logic [5:0]      lad_up;   // the threshold below hi: the lower ladder may step up
  logic [5:0]      lad_dn;   // the threshold above lo: the upper ladder may step down
  logic [5:0]      lo_top;   // lo is 31
  logic [5:0]      hi_bot;   // hi is 0
  logic [5:0]      t3_found; // T3's centre: slicers found before T3 with an open probe in
                             // either ladder
  logic [29:0]     qlo;      // (3 lo + hi) / 4, the run's lower quarter point
  logic [29:0]     qhi;      // (lo + 3 hi) / 4, its upper quarter point
  logic [5:0]      p_open;   // a PI probe's slicers open at either quarter point
  logic            second;   // the PI probe's second window
  logic [5:0]      hmin;
  logic [17:0]     hpair;    // the smaller height of slicers 0, 1; 2, 3; 4, 5
  logic [5:0]      h3;       // T3's run of a slicer, hi - lo + 1 (0 if the ladders crossed)
  logic [5:0]      h3min;    // T3's smallest run of the six
  logic [35:0]     h3v;      // T3's run of each slicer (h3), slicer k at [6*k +: 6]
  logic [5:0]      cut_k;    // T3's run reaches code 0 or 31
  logic [5:0]      cut_lo;   // it reaches code 0 but not 31: its upper edge is the one seen
  logic [5:0]      cut_hi;   // it reaches code 31 but not 0: its lower edge is the one seen
  logic [5:0]      p_ok;     // the partner's run (the same sub-eye on the other clock) is whole
  int              pk;       // the partner of slicer k
  logic [5:0]      wmax;     // the tallest of the lane's T3 runs cut at neither end (0: none)
  logic [5:0]      hcap;     // the sub-eye height taken where both runs of a sub-eye are cut
  logic [5:0]      hk;       // the estimated height of slicer k's sub-eye, codes
  logic            c_ph, c_oh, c_op;  // partner's run > hcap, own > hcap, own > partner's
  logic            use_p;    // hk before the own run's hold is the partner's run
  logic [35:0]     wcand;    // h3 of each slicer where its run counts for wmax, else 0
  logic [17:0]     wpair;    // the larger of slicers 0, 1; 2, 3; 4, 5 in wcand
  logic [5:0]      wmax01;   // the larger of the first two pairs
  logic [29:0]     cuth_n;   // OpTCutH: hk - 1 of each slicer, slicer k at [5*k +: 5]
  logic [29:0]     cuth;     // the same as the record holds it for OpTCentre at ArgT3
  logic [7:0]      sk;       // its centre in half-codes
  logic [41:0]     tsum;     // T3's centre of each slicer in half-codes, slicer k at [7*k +: 7]
  logic [5:0]      tsum_odd; // that centre mod 2 (OFFA; 0 for a slicer with no run)
  logic [5:0]      prun;     // P's run of open PI codes, phi - plo + 1
  logic [5:0]      goff;     // offset of PI scan point arg
  logic [5:0]      psum;     // plo + phi
  logic [5:0]      pmid;     // (plo + phi) / 2, rounded down
  logic [4:0]      grid;     // code of grid point arg
  logic [2:0]      nfound;   // slicers with an open code
  logic [5:0]      gsum;     // open grid points (contiguous runs assumed), all slicers
  logic [8:0]      score;    // an acquisition point's score
  logic [23:0]     agrid_n;  // its middle open grid points
  logic [23:0]     agrid;    // the best point's (rec_i.agrid)
  logic            act;

  assign lo    = rec_i.lo;
  assign th_i  = codes_i.th;
  assign hi    = rec_i.hi;
  assign found = rec_i.found;
  assign open  = res_i.open;
  assign agrid = rec_i.agrid;
  assign cuth  = {rec_i.acq_best[5:0], rec_i.agrid};

  for (genvar k = 0; k < NumSlicers; k++) begin : gen_slc
    assign lo_c[5*k +: 5]   = grid_code(lo[5*k +: 4]);
    assign lo_zero[k]       = (lo[5*k +: 4] == 4'd0);
    assign lo_is0[k]        = (lo[5*k +: 5] == 5'd0);
    assign lo_m1[5*k +: 5]  = lo[5*k +: 5] - 5'd1;
    assign hi_c[5*k +: 5]   = grid_code(hi[5*k +: 4]);
    assign hi_top[k]        = (hi[5*k +: 4] >= 4'd8);
    assign hi_max[k]        = (hi[5*k +: 5] == 5'd31);
    assign hi_p1[5*k +: 5]  = hi_max[k] ? 5'd31 : hi[5*k +: 5] + 5'd1;
    assign sum[6*k +: 6]    = {1'b0, lo[5*k +: 5]} + {1'b0, hi[5*k +: 5]};
    assign mid[5*k +: 5]    = sum[6*k+1 +: 5];
    assign qlo[5*k +: 5]    = 5'(({2'b00, lo[5*k +: 5]} + {1'b0, lo[5*k +: 5], 1'b0} +
                                 {2'b00, hi[5*k +: 5]}) >> 2);
    assign qhi[5*k +: 5]    = 5'(({2'b00, hi[5*k +: 5]} + {1'b0, hi[5*k +: 5], 1'b0} +
                                 {2'b00, lo[5*k +: 5]}) >> 2);
    assign lo_out[5*k +: 5] = (lo[5*k +: 5] < LadderReach) ? 5'd0 : lo[5*k +: 5] - LadderReach;
    assign hi_out[5*k +: 5] = (hi[5*k +: 5] > 5'd31 - LadderReach) ? 5'd31
                                                                  : hi[5*k +: 5] + LadderReach;
    assign lad_up[k]        = (th_i[5*k +: 5] < hi[5*k +: 5]);
    assign lad_dn[k]        = (th_i[5*k +: 5] > lo[5*k +: 5]);
    assign lo_top[k]        = (lo[5*k +: 5] == 5'd31);
    assign hi_bot[k]        = (hi[5*k +: 5] == 5'd0);
    assign height[6*k +: 6] = found[k] ? ({1'b0, hi[5*k +: 5]} - {1'b0, lo[5*k +: 5]} + 6'd1)
                                       : 6'd0;
  end

  // A PI probe counts each slicer in two windows, at the lower and at the upper quarter point
  // of its run from the last threshold pass, and takes it as open if either window is: near
  // the edges of the PI run a sub-eye shrinks toward a part of its height that depends on its
  // shape (toward the cut end of a run cut by the code range), which one fixed threshold would
  // miss on one side only.
  assign second   = arg_i[4];
  assign p_open   = rec_i.popa | open;
  assign all_open = (|found) && (&(p_open | ~found));
  assign grid     = grid_code(arg_i[3:0]);
  assign act      = flags_i.active;
  assign psum     = rec_i.plo + rec_i.phi;
  assign pmid     = {psum[5], psum[5:1]};
  assign prun     = rec_i.phi - rec_i.plo + 6'd1;
  assign t3_found = found & rec_i.popa;

  logic unused_psum;
  assign unused_psum = psum[0];

  always_comb begin
    nfound = '0;
    gsum   = '0;
    for (int k = 0; k < NumSlicers; k++) begin
      nfound = nfound + 3'(found[k]);
      gsum   = gsum + height[6*k +: 6];
    end
    score = {nfound, gsum};
    for (int k = 0; k < NumSlicers; k++) begin
      // a slicer with no open point takes grid point 4 (code 16, nominal)
      agrid_n[4*k +: 4] = found[k] ? mid[5*k +: 4] : 4'd4;
    end
    // the smallest of the six as a tree of pairs (the same value as a chain; the trim's path
    // height -> hmin -> bh was the datapath's longest after the cut run's centre went to two
    // passes, run PP3)
    for (int p = 0; p < 3; p++) begin
      hpair[6*p +: 6] = (height[12*p+6 +: 6] < height[12*p +: 6]) ? height[12*p+6 +: 6]
                                                                 : height[12*p +: 6];
    end
    hmin = (hpair[11:6] < hpair[5:0]) ? hpair[11:6] : hpair[5:0];
    hmin = (hpair[17:12] < hmin) ? hpair[17:12] : hmin;
    // T3's runs: its ladders may cross (lo above hi) on a run narrower than they are
    h3min = 6'd63;
    for (int k = 0; k < NumSlicers; k++) begin
      h3 = (hi[5*k +: 5] < lo[5*k +: 5]) ? 6'd0
         : {1'b0, hi[5*k +: 5]} - {1'b0, lo[5*k +: 5]} + 6'd1;
      h3v[6*k +: 6] = h3;
      if (h3 < h3min) begin
        h3min = h3;
      end
    end
    // T3's centre of a run cut by the code range, from the edge that it shows (header of
    // ebb_quad_top, step 6). Slicer k and its partner (k + 3) mod 6 sample the same sub-eye half
    // a WCK period apart, so the partner's whole run gives the sub-eye's height; where the
    // partner's run is cut too, the constant of the sub-eye (ebb_pkg, CutRunH0 ..), at most
    // CutWholeMargin codes above the tallest whole run of the lane, held at least at the
    // partner's run (where the partner has one). Either is held at least at the slicer's own
    // run (a cut sub-eye is taller than its run). The centre in half-codes: the seen upper edge
    // less (height - 1) / 2 codes, or the seen lower edge plus it, held to 0 .. 62; a run cut
    // at neither end or at both keeps lo + hi.
    // Two passes of the datapath (run PP3 of "Runs behind the figures", section "The cut run's
    // centre in two passes of the datapath"): in one pass the height and the centre made the
    // datapath's longest topological path 96 gates (yosys, synth -flatten, abc -g
    // AND,OR,XOR,MUX, ltp -noff; 61 before the cut runs' centre), and the word clock was missed.
    // OpTCutH computes each slicer's height less one code (hk - 1, 0 .. 31, for a cut run at
    // least its own run of 1 code or more) into record fields free after the acquisition (agrid,
    // acq_best[5:0]); OpTCentre at ArgT3 then adds it to, or takes it from, the seen edge:
    // 2 hi + 1 - hk = 2 hi - (hk - 1), 2 lo - 1 + hk = 2 lo + (hk - 1). The tallest whole run
    // is taken as a tree of pairs (the same largest value as a chain, shallower).
    for (int k = 0; k < NumSlicers; k++) begin
      cut_k[k]  = lo_is0[k] | hi_max[k];
      cut_lo[k] = lo_is0[k] & ~hi_max[k];
      cut_hi[k] = hi_max[k] & ~lo_is0[k];
      wcand[6*k +: 6] = (t3_found[k] && !cut_k[k]) ? h3v[6*k +: 6] : 6'd0;
    end
    for (int p = 0; p < 3; p++) begin
      wpair[6*p +: 6] = (wcand[12*p+6 +: 6] > wcand[12*p +: 6]) ? wcand[12*p+6 +: 6]
                                                               : wcand[12*p +: 6];
    end
    wmax01 = (wpair[11:6] > wpair[5:0]) ? wpair[11:6] : wpair[5:0];
    wmax   = (wpair[17:12] > wmax01) ? wpair[17:12] : wmax01;
    for (int k = 0; k < NumSlicers; k++) begin
      pk = (k < 3) ? k + 3 : k - 3;
      p_ok[k] = t3_found[pk] && !cut_k[pk] && (h3v[6*pk +: 6] != 6'd0);
      hcap = cut_run_h(k % 3);
      if (wmax != 6'd0 && wmax + CutWholeMargin < hcap) begin
        hcap = wmax + CutWholeMargin;
      end
      // hk: the partner's run where it is whole or taller than hcap, else hcap; then at least
      // the slicer's own run. The three comparisons side by side, so that hcap (the deepest)
      // passes one comparison and two selections
      c_ph  = h3v[6*pk +: 6] > hcap;
      c_oh  = h3v[6*k +: 6] > hcap;
      c_op  = h3v[6*k +: 6] > h3v[6*pk +: 6];
      use_p = p_ok[k] || (t3_found[pk] && c_ph);
      hk = use_p ? (c_op ? h3v[6*k +: 6] : h3v[6*pk +: 6])
                 : (c_oh ? h3v[6*k +: 6] : hcap);
      cuth_n[5*k +: 5] = 5'(hk - 6'd1);
      // OpTCentre at ArgT3: the centre from the seen edge and the stored hk - 1
      if (cut_lo[k]) begin
        sk = {2'b00, hi[5*k +: 5], 1'b0} - {3'b000, cuth[5*k +: 5]};
        if (sk[7]) begin
          sk = 8'd0;
        end
      end else if (cut_hi[k]) begin
        sk = {2'b00, lo[5*k +: 5], 1'b0} + {3'b000, cuth[5*k +: 5]};
        if (sk > 8'd62) begin
          sk = 8'd62;
        end
      end else begin
        sk = {2'b00, sum[6*k +: 6]};
      end
      tsum[7*k +: 7] = sk[6:0];
      tsum_odd[k]    = sk[0] & t3_found[k];
    end
    // PI scan points: arg 0 the base, 1..3 up by 4, 8, 12; 4..7 down by 4, 8, 12, 16
    if (arg_i[2:0] < 3'd4) begin
      goff = {1'b0, arg_i[2:0], 2'b00};
    end else begin
      goff = 6'd0 - {1'b0, arg_i[2:0] - 3'd3, 2'b00};
    end
  end

  always_comb begin
    rec_o   = rec_i;
    codes_o = codes_i;
    flags_o = flags_i;
    th_n    = codes_i.th;
    lo_n    = lo;
    hi_n    = hi;
    found_n = found;
    offb_n  = rec_i.offb;

    if (apply_i && (act || op_i == OpStart)) begin
      unique case (op_i)
        // OpStart: flags cleared, thresholds to nominal, the codes in place as best so far
        OpStart: begin
          flags_o.active  = 1'b1;
          flags_o.done    = 1'b0;
          flags_o.to_lock = 1'b0;
          flags_o.to_trim = 1'b0;
          flags_o.to_eye  = 1'b0;
          flags_o.cut     = 1'b0;
          rec_o.acq      = 1'b0;
          rec_o.acq_best = '0;
          rec_o.bmsb     = codes_i.msb;
          rec_o.blsb     = codes_i.lsb;
          rec_o.bde      = codes_i.de;
          rec_o.bpk      = codes_i.pk;
          rec_o.bh       = '0;
          found_n        = '0;
          rec_o.offa     = '0;
          offb_n         = {NumSlicers{6'd63}};
          th_n           = {NumSlicers{ThNomCode}};
        end
        // OpAcqPi: coarse PI point 8*arg (0, 8, 16, 24: one UI; the eye repeats a UI later)
        OpAcqPi: begin
          codes_o.pi = {1'b0, arg_i[1:0], 3'b000};
        end
        // OpAcqEval: the point's score, slicers open then open grid points, against the best
        OpAcqEval: begin
          if (score > rec_i.acq_best) begin
            rec_o.acq      = 1'b1;
            rec_o.acq_best = score;
            rec_o.pbase    = codes_i.pi;
            rec_o.agrid    = agrid_n;
          end
        end
        // OpAcqEnd: no open sub-eye at any point is the acquisition's time-out; else the best
        // point's PI code and each slicer at its middle open grid point there
        OpAcqEnd: begin
          if (!rec_i.acq) begin
            flags_o.to_lock = 1'b1;
            flags_o.active  = 1'b0;
          end else begin
            codes_o.pi = rec_i.pbase;
            for (int k = 0; k < NumSlicers; k++) begin
              th_n[5*k +: 5] = grid_code(agrid[4*k +: 4]);
            end
          end
        end
        // OpTGrid: every slicer at grid point arg (codes 0, 4, .. 28, 31); a new scan forgets
        // the last
        OpTGrid: begin
          th_n = {NumSlicers{grid}};
          if (arg_i[3:0] == 4'd0) begin
            found_n = '0;
          end
        end
        // OpTLo1: the lowest open code lies in c-3 .. c (c = code of the first open point,
        // the point below it shut): try c-2 (c = 0: the lowest open code is 0)
        OpTLo1: begin
          for (int k = 0; k < NumSlicers; k++) begin
            if (found[k]) begin
              th_n[5*k +: 5] = lo_zero[k] ? 5'd0 : lo_c[5*k +: 5] - 5'd2;
            end
          end
        end
        // OpTLo2: lo holds the lowest known open code; try the one below
        OpTLo2: begin
          for (int k = 0; k < NumSlicers; k++) begin
            if (found[k]) begin
              th_n[5*k +: 5] = lo_is0[k] ? 5'd0 : lo_m1[5*k +: 5];
            end
          end
        end
        // OpTHi1: the highest open code lies in c .. c+3 (c = code of the last open point,
        // the point above it shut): try c+2 (c = 31: the highest open code is 31)
        OpTHi1: begin
          for (int k = 0; k < NumSlicers; k++) begin
            if (found[k]) begin
              th_n[5*k +: 5] = hi_top[k] ? 5'd31 : hi_c[5*k +: 5] + 5'd2;
            end
          end
        end
        // OpTHi2: hi holds the highest known open code; try the one above
        OpTHi2: begin
          for (int k = 0; k < NumSlicers; k++) begin
            if (found[k]) begin
              th_n[5*k +: 5] = hi_p1[5*k +: 5];
            end
          end
        end
        // OpTCutH: before T3's centre, each slicer's sub-eye height less one code (above) into
        // agrid and acq_best[5:0], which only the acquisition reads (OpAcqEval, OpAcqEnd; OpStart
        // clears acq_best before the next one, and agrid is read only after OpAcqEval wrote it)
        OpTCutH: begin
          rec_o.agrid         = cuth_n[23:0];
          rec_o.acq_best[5:0] = cuth_n[29:24];
        end
        // OpTCentre: each threshold to the middle of its run (nominal if none); offsets. After
        // T3's ladders a slicer counts as found if either ladder had an open probe (a ladder
        // with none leaves its edge one code past its inner end)
        OpTCentre: begin
          if (arg_i == ArgT3) begin
            found_n = t3_found;
          end
          for (int k = 0; k < NumSlicers; k++) begin
            th_n[5*k +: 5] = !found_n[k] ? ThNomCode
                           : (arg_i == ArgT3) ? tsum[7*k+1 +: 5] : mid[5*k +: 5];
            if (arg_i == ArgT0) begin
              offb_n[6*k +: 6] = found[k] ? sum[6*k +: 6] : 6'd63;
            end
          end
          if (arg_i == ArgT3) begin
            // the offset after trim: T3's centre in half-codes, mod 2
            rec_o.offa = tsum_odd;
            // a run that reaches the end of the code range is cut by it: the sub-eye goes on
            // beyond the window, and the middle of the run is not its centre (the model's runs
            // at the trained codes reach code 0 or 31 on most slicers, run TR5)
            flags_o.cut = |(t3_found & (lo_is0 | hi_max));
            // every slicer open but the smallest run below EyeHMinCodes: an eye too small to be
            // done with (ebb_pkg; run TR8)
            if (!(&t3_found) || h3min < EyeHMinCodes) begin
              flags_o.to_eye = 1'b1;
              flags_o.active = 1'b0;
            end
          end
        end
        // OpTLadLo: T3's lower edge. Probe 0: each found slicer to LadderReach codes below the
        // lowest open code of TF (lo), and lo to that code: from here lo counts the ladder's
        // shut probes up. Probes 1..6: one code up, held at TF's highest open code (hi), so that
        // a narrow run does not put a probe above it
        OpTLadLo: begin
          if (arg_i == 5'd0) begin
            rec_o.popa = '0;
          end
          for (int k = 0; k < NumSlicers; k++) begin
            if (found[k]) begin
              if (arg_i == 5'd0) begin
                th_n[5*k +: 5] = lo_out[5*k +: 5];
                lo_n[5*k +: 5] = lo_out[5*k +: 5];
              end else if (lad_up[k]) begin
                th_n[5*k +: 5] = th_i[5*k +: 5] + 5'd1;
              end
            end
          end
        end
        // OpTLadHi: T3's upper edge, as OpTLadLo from LadderReach codes above TF's hi down, held
        // at the lower ladder's edge (lo)
        OpTLadHi: begin
          for (int k = 0; k < NumSlicers; k++) begin
            if (found[k]) begin
              if (arg_i == 5'd0) begin
                th_n[5*k +: 5] = hi_out[5*k +: 5];
                hi_n[5*k +: 5] = hi_out[5*k +: 5];
              end else if (lad_dn[k]) begin
                th_n[5*k +: 5] = th_i[5*k +: 5] - 5'd1;
              end
            end
          end
        end
        // OpPGrid: point 0 takes the lane's code as the base; the others move about it. First
        // window: PI to the point, thresholds to the lower quarter points; second window:
        // thresholds to the upper quarter points
        OpPGrid, OpPHi1, OpPHi2, OpPLo1, OpPLo2: begin
          for (int k = 0; k < NumSlicers; k++) begin
            if (found[k]) begin
              th_n[5*k +: 5] = second ? qhi[5*k +: 5] : qlo[5*k +: 5];
            end
          end
          if (!second) begin
            unique case (op_i)
              OpPGrid: begin
                if (arg_i[2:0] == 3'd0) begin
                  rec_o.pbase = codes_i.pi;
                end else begin
                  codes_o.pi = rec_i.pbase + goff;
                end
              end
              // OpPHi1 .. OpPLo2: halve the gaps between the last open and first closed points
              OpPHi1: begin
                codes_o.pi = rec_i.popen ? rec_i.pbase + rec_i.phi + 6'd2 : rec_i.pbase;
              end
              OpPHi2: begin
                codes_o.pi = rec_i.popen ? rec_i.pbase + rec_i.phi + 6'd1 : rec_i.pbase;
              end
              OpPLo1: begin
                codes_o.pi = rec_i.popen ? rec_i.pbase + rec_i.plo - 6'd2 : rec_i.pbase;
              end
              default: begin   // OpPLo2
                codes_o.pi = rec_i.popen ? rec_i.pbase + rec_i.plo - 6'd1 : rec_i.pbase;
              end
            endcase
          end
        end
        // OpPCentre: the middle of the run; the final pass times out if the base was shut, or if
        // its run of open PI codes is shorter than PiRunMinCodes (ebb_pkg; run TR8)
        OpPCentre: begin
          codes_o.pi = rec_i.popen ? rec_i.pbase + pmid : rec_i.pbase;
          for (int k = 0; k < NumSlicers; k++) begin
            if (found[k]) begin
              th_n[5*k +: 5] = mid[5*k +: 5];
            end
          end
          if (arg_i == ArgP1 && (!rec_i.popen || prun < PiRunMinCodes)) begin
            flags_o.to_eye = 1'b1;
            flags_o.active = 1'b0;
          end
        end
        // OpLvl: combination arg: 0..3 de-emphasis 0..3, 4..7 peaking codes 1, 2, 3, 0, 8..12
        // MSB level 0..4, 13..17 LSB level 0..4 (ebb_pkg, TrimDeN ..), the other codes at the
        // best so far
        OpLvl: begin
          codes_o.msb = rec_i.bmsb;
          codes_o.lsb = rec_i.blsb;
          codes_o.de  = rec_i.bde;
          codes_o.pk  = rec_i.bpk;
          if (arg_i < TrimPk0) begin
            codes_o.de = 3'(arg_i - TrimDe0);
          end else if (arg_i < TrimMsb0) begin
            codes_o.pk = 2'(arg_i - TrimPk0) + PkReset;
          end else if (arg_i < TrimLsb0) begin
            codes_o.msb = 3'(arg_i - TrimMsb0);
          end else begin
            codes_o.lsb = 3'(arg_i - TrimLsb0);
          end
        end
        // OpTrimEval: keep this combination if its smallest sub-eye beats the best
        OpTrimEval: begin
          if (hmin > rec_i.bh) begin
            rec_o.bh   = hmin;
            rec_o.bmsb = codes_i.msb;
            rec_o.blsb = codes_i.lsb;
            rec_o.bde  = codes_i.de;
            rec_o.bpk  = codes_i.pk;
          end
        end
        // OpLvlBest: the best combination; none open is the trim's time-out
        OpLvlBest: begin
          codes_o.msb = rec_i.bmsb;
          codes_o.lsb = rec_i.blsb;
          codes_o.de  = rec_i.bde;
          codes_o.pk  = rec_i.bpk;
          if (rec_i.bh == 6'd0) begin
            flags_o.to_trim = 1'b1;
            flags_o.active  = 1'b0;
          end
        end
        // OpFinish: done, as no loop timed out
        OpFinish: begin
          flags_o.done = 1'b1;
        end
        default: begin
        end
      endcase
    end

    if (eval_i && act) begin
      unique case (op_i)
        // OpTGrid: first and last open points of each slicer
        OpTGrid: begin
          for (int k = 0; k < NumSlicers; k++) begin
            if (open[k]) begin
              if (!found[k]) begin
                lo_n[5*k +: 5] = {1'b0, arg_i[3:0]};
              end
              hi_n[5*k +: 5] = {1'b0, arg_i[3:0]};
              found_n[k]     = 1'b1;
            end
          end
        end
        // OpTLo1: lowest known open code c-2 if open, else c (0 if c = 0)
        OpTLo1: begin
          for (int k = 0; k < NumSlicers; k++) begin
            if (found[k]) begin
              lo_n[5*k +: 5] = lo_zero[k] ? 5'd0
                             : open[k] ? lo_c[5*k +: 5] - 5'd2 : lo_c[5*k +: 5];
            end
          end
        end
        // OpTLo2: one lower if open (and in range)
        OpTLo2: begin
          for (int k = 0; k < NumSlicers; k++) begin
            if (found[k] && open[k] && !lo_is0[k]) begin
              lo_n[5*k +: 5] = lo_m1[5*k +: 5];
            end
          end
        end
        // OpTHi1: highest known open code c+2 if open, else c (31 if c = 31)
        OpTHi1: begin
          for (int k = 0; k < NumSlicers; k++) begin
            if (found[k]) begin
              hi_n[5*k +: 5] = hi_top[k] ? 5'd31
                             : open[k] ? hi_c[5*k +: 5] + 5'd2 : hi_c[5*k +: 5];
            end
          end
        end
        // OpTHi2: one higher if open (and in range)
        OpTHi2: begin
          for (int k = 0; k < NumSlicers; k++) begin
            if (found[k] && open[k] && !hi_max[k]) begin
              hi_n[5*k +: 5] = hi_p1[5*k +: 5];
            end
          end
        end
        // OpTLadLo: a shut probe moves the lower edge up one code; an open one marks the slicer
        OpTLadLo: begin
          rec_o.popa = rec_i.popa | (open & found);
          for (int k = 0; k < NumSlicers; k++) begin
            if (found[k] && !open[k] && !lo_top[k]) begin
              lo_n[5*k +: 5] = lo[5*k +: 5] + 5'd1;
            end
          end
        end
        // OpTLadHi: a shut probe moves the upper edge down one code
        OpTLadHi: begin
          rec_o.popa = rec_i.popa | (open & found);
          for (int k = 0; k < NumSlicers; k++) begin
            if (found[k] && !open[k] && !hi_bot[k]) begin
              hi_n[5*k +: 5] = hi[5*k +: 5] - 5'd1;
            end
          end
        end
        // OpPGrid .. OpPLo2, first window: the slicers open at their lower quarter points
        OpPGrid, OpPHi1, OpPHi2, OpPLo1, OpPLo2: begin
          if (!second) begin
            rec_o.popa = open;
          end else begin
            unique case (op_i)
              // OpPGrid: the run of open points that holds the base, up and down
              OpPGrid: begin
                if (arg_i[2:0] == 3'd0) begin
                  rec_o.popen = all_open;
                  rec_o.pup   = all_open;
                  rec_o.pdn   = all_open;
                  rec_o.plo   = '0;
                  rec_o.phi   = '0;
                end else if (arg_i[2:0] < 3'd4) begin
                  if (rec_i.pup && all_open) begin
                    rec_o.phi = goff;
                  end else begin
                    rec_o.pup = 1'b0;
                  end
                end else begin
                  if (rec_i.pdn && all_open) begin
                    rec_o.plo = goff;
                  end else begin
                    rec_o.pdn = 1'b0;
                  end
                end
              end
              // OpPHi1 .. OpPLo2: move the edge if the probe was open
              OpPHi1: begin
                if (rec_i.popen && all_open) begin
                  rec_o.phi = rec_i.phi + 6'd2;
                end
              end
              OpPHi2: begin
                if (rec_i.popen && all_open) begin
                  rec_o.phi = rec_i.phi + 6'd1;
                end
              end
              OpPLo1: begin
                if (rec_i.popen && all_open) begin
                  rec_o.plo = rec_i.plo - 6'd2;
                end
              end
              default: begin   // OpPLo2
                if (rec_i.popen && all_open) begin
                  rec_o.plo = rec_i.plo - 6'd1;
                end
              end
            endcase
          end
        end
        default: begin
        end
      endcase
    end

    codes_o.th  = th_n;
    rec_o.lo    = lo_n;
    rec_o.hi    = hi_n;
    rec_o.found = found_n;
    rec_o.offb  = offb_n;
  end

endmodule
