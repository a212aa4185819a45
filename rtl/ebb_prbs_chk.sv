// ebb_prbs_chk: self-synchronising PRBS7 checker of one lane, on the word clock (1 GHz).
//
// Input: the lane's 24 decisions of a word (rx_q_i bit 3*j + m: symbol j, threshold m, 1 when
// the slicer's input was above its threshold), registered here. Received symbol j decodes,
// for a thermometer d0 d1 d2, to the Gray pair msb = d1, lsb = d0 xor d2.
//
// Lock (states ChHunt, ChTrial, ChLocked): in ChHunt a word whose MSBs of symbols 1..7 are not
// all 0 loads the reference with the state after that word (ebb_pkg::prbs7_from_msb: the MSBs
// of a PRBS7 are a PRBS7, so the middle slicers alone fix the state, and the outer slicers,
// far from their sub-eyes at the nominal codes, can't keep the checker from locking). The
// reference then runs free for TrialWords words; if the MSBs differ from it in at most
// TrialMaxErrs of those 8*TrialWords bits the checker locks, else it hunts again. Random
// decisions (a closed eye) give 32 of 64 on average, and lock with a chance below 1e-6 a trial;
// an all-0 stream (every slicer low) is refused by the load rule. Once locked the reference
// runs free and never again takes received bits, so one received bit in error is counted
// once (a reference predicted from the received bits would count it again in the two later
// bits whose taps it feeds). The lock holds until resync_i (a PI move may slip the received
// stream by whole symbols, so the sequencer relocks after each PI change).
//
// Counts (only while locked, saturating): biterr_o, received bits that differ from the
// reference; serr_o, per slicer k = 3*p + m (p = 0: ck, even symbols; p = 1: ckb, odd
// symbols; m = 0, 1, 2: low, middle, high), decisions that differ from the expected decision
// (expected symbol > m): 4 decisions a slicer a word, saturating at 63. win_clr_i clears
// serr_o; cnt_clr_i
// clears both; hold_i stops serr_o (the training reads it over 8 word clocks).

`default_nettype none

module ebb_prbs_chk
  import ebb_pkg::*;
#(
  parameter int unsigned TrialWords   = 8,   // words a trial lock runs free
  parameter int unsigned TrialMaxErrs = 12,  // MSB errors of a trial that still lock (of 64)
  parameter int unsigned SerrBits     = 6    // slicer counts saturate at 2**SerrBits - 1
) (
  input  logic        clk_i,       // word clock, 1 GHz
  input  logic        rst_ni,      // asynchronous reset, active low
  input  logic [23:0] rx_i,        // decisions of this lane, sampled here
  input  logic        resync_i,    // back to hunting
  input  logic        win_clr_i,   // clear the slicer counts
  input  logic        hold_i,      // hold the slicer counts (while the training reads them)
  input  logic        cnt_clr_i,   // clear every count
  output logic        lock_o,
  output logic [15:0] biterr_o,
  output logic [47:0] serr_o       // slicer k at bits 8*k .. (SerrBits of them, the rest 0)
);

  typedef enum logic [1:0] {
    ChHunt   = 2'd0,
    ChTrial  = 2'd1,
    ChLocked = 2'd2
  } chk_st_e;

  chk_st_e     st_q, st_d;
  logic [23:0] rx_q;
  logic [6:0]  ref_q, ref_d;
  logic [2:0]  trial_cnt_q, trial_cnt_d;
  logic [6:0]  trial_err_q, trial_err_d;
  logic [15:0] biterr_q, biterr_d;
  logic [NumSlicers*SerrBits-1:0] serr_q, serr_d;

  logic [15:0] exp_bits;       // expected bits, time order
  logic [7:0]  rx_msb, rx_lsb, ex_msb, ex_lsb;
  logic [23:0] exp_dec;        // expected decisions, same order as rx_q
  logic [23:0] dec_err;
  logic [15:0] bit_err;
  logic [4:0]  bit_pop;
  logic [3:0]  msb_pop;
  logic [6:0]  trial_sum;
  logic [17:0] slc_pop;       // slicer k at [3*k +: 3]
  logic [6:0]  hunt_msb;

  assign exp_bits = prbs7_bits(ref_q);

  always_comb begin
    for (int j = 0; j < NumSyms; j++) begin
      rx_msb[j] = rx_q[3*j+1];
      rx_lsb[j] = rx_q[3*j] ^ rx_q[3*j+2];
      ex_msb[j] = exp_bits[2*j];
      ex_lsb[j] = exp_bits[2*j+1];
      exp_dec[3*j]   = ex_msb[j] | ex_lsb[j];    // level > 0
      exp_dec[3*j+1] = ex_msb[j];                // level > 1
      exp_dec[3*j+2] = ex_msb[j] & ~ex_lsb[j];   // level > 2
      bit_err[2*j]   = rx_msb[j] ^ ex_msb[j];
      bit_err[2*j+1] = rx_lsb[j] ^ ex_lsb[j];
    end
  end

  assign dec_err  = rx_q ^ exp_dec;
  assign hunt_msb = rx_msb[7:1];

  always_comb begin
    bit_pop = '0;
    for (int b = 0; b < 16; b++) begin
      bit_pop = bit_pop + 5'(bit_err[b]);
    end
    msb_pop = '0;
    for (int j = 0; j < NumSyms; j++) begin
      msb_pop = msb_pop + 4'(bit_err[2*j]);
    end
    for (int k = 0; k < NumSlicers; k++) begin
      // slicer k = 3*p + m sees symbols j = p, p+2, p+4, p+6 against threshold m
      slc_pop[3*k +: 3] = 3'(dec_err[3*((k/3)+0) + (k%3)]) + 3'(dec_err[3*((k/3)+2) + (k%3)]) +
                   3'(dec_err[3*((k/3)+4) + (k%3)]) + 3'(dec_err[3*((k/3)+6) + (k%3)]);
    end
  end

  assign trial_sum = trial_err_q + 7'(msb_pop);

  // Lock state machine and reference.
  always_comb begin
    st_d        = st_q;
    ref_d       = prbs7_after(ref_q);
    trial_cnt_d = trial_cnt_q;
    trial_err_d = trial_err_q;
    unique case (st_q)
      // ChHunt: load the reference from a word whose MSBs are not all 0
      ChHunt: begin
        ref_d       = prbs7_from_msb(hunt_msb);
        trial_cnt_d = '0;
        trial_err_d = '0;
        if (hunt_msb != '0) begin
          st_d = ChTrial;
        end
      end
      // ChTrial: the reference runs free; lock if its MSBs agree well enough
      ChTrial: begin
        trial_cnt_d = trial_cnt_q + 3'd1;
        trial_err_d = trial_sum;
        if (trial_cnt_q == 3'(TrialWords - 1)) begin
          if (trial_sum <= 7'(TrialMaxErrs)) begin
            st_d = ChLocked;
          end else begin
            st_d = ChHunt;
          end
        end
      end
      // ChLocked: the reference runs free until a resync
      ChLocked: begin
        st_d = ChLocked;
      end
      default: begin
        st_d = ChHunt;
      end
    endcase
    if (resync_i) begin
      st_d = ChHunt;
    end
  end

  // Saturating counts, while locked (the slicer counts also not while held).
  logic [16:0]     biterr_sum;
  logic [NumSlicers*(SerrBits+1)-1:0] serr_sum;   // slicer k at [(SerrBits+1)*k +: SerrBits+1]

  always_comb begin
    biterr_sum = {1'b0, biterr_q} + 17'(bit_pop);
    for (int k = 0; k < NumSlicers; k++) begin
      serr_sum[(SerrBits+1)*k +: SerrBits+1] = {1'b0, serr_q[SerrBits*k +: SerrBits]} +
                                               (SerrBits+1)'(slc_pop[3*k +: 3]);
    end
  end

  always_comb begin
    biterr_d = biterr_q;
    serr_d   = serr_q;
    if (st_q == ChLocked) begin
      biterr_d = biterr_sum[16] ? 16'hFFFF : biterr_sum[15:0];
    end
    if (st_q == ChLocked && !hold_i) begin
      for (int k = 0; k < NumSlicers; k++) begin
        serr_d[SerrBits*k +: SerrBits] = serr_sum[(SerrBits+1)*k + SerrBits] ? '1
                                         : serr_sum[(SerrBits+1)*k +: SerrBits];
      end
    end
    if (win_clr_i || cnt_clr_i) begin
      serr_d = '0;
    end
    if (cnt_clr_i) begin
      biterr_d = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      st_q        <= ChHunt;
      rx_q        <= '0;
      ref_q       <= '0;
      trial_cnt_q <= '0;
      trial_err_q <= '0;
      biterr_q    <= '0;
      serr_q      <= '0;
    end else begin
      st_q        <= st_d;
      rx_q        <= rx_i;
      ref_q       <= ref_d;
      trial_cnt_q <= trial_cnt_d;
      trial_err_q <= trial_err_d;
      biterr_q    <= biterr_d;
      serr_q      <= serr_d;
    end
  end

  assign lock_o   = (st_q == ChLocked);
  assign biterr_o = biterr_q;
  always_comb begin
    serr_o = '0;
    for (int k = 0; k < NumSlicers; k++) begin
      serr_o[8*k +: SerrBits] = serr_q[SerrBits*k +: SerrBits];
    end
  end

endmodule
