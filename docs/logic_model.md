# ebb-quad: where the logic, the model and the transistor benches meet

One page that the RTL (`rtl/`), the model (`model/`), the characterisation of the blocks and the
benches keep to. The conventions of the circuits are in `docs/conventions.md`.

## Clocks and symbols
- Word clock `clk_word_i`, 1 GHz: one 16-bit word a lane a cycle, 8 PAM4 symbols.
- Fast clock `clk_fast_i`, 2 GHz, rising with every rising edge of the word clock and once
  between: the 8:4 stage hands 4 symbols a lane a fast cycle.
- Symbol order: bit pair j of a word (bits 2j+1, 2j: MSB first) is symbol j, sent j UI after the
  word's first symbol. Gray mapping 00, 01, 11, 10 -> levels 0, 1, 2, 3 (`ebbquad/stimulus.py`).
- Rails: MSB rail = level // 2, LSB rail = level % 2 (the driver's MSB legs are twice the LSB's).
  Post rails: each rail inverted and one UI late, across word boundaries (post[k] = not rail[k-1]).

## The RTL top (`rtl/ebb_quad_top.sv`), 8 DQ lanes
| port | dir | width | meaning |
|---|---|---|---|
| `clk_word_i`, `clk_fast_i`, `rst_ni` | in | 1 | clocks above; reset active low, asynchronous assert |
| `tx_lines_o` | out | 8*16 | lane l, rail r (0 MSB main, 1 LSB main, 2 MSB post, 3 LSB post), stream i: bit `16*l + 4*r + i`; on `clk_fast_i`, stream i carries symbol 4n+i of fast cycle n, in the order in which `analog/mux4.sp` serialises d0..d3 |
| `rx_q_i` | in | 8*24 | lane l, symbol j of the received word (0..7), threshold m (0 low, 1 middle, 2 high): bit `24*l + 3*j + m`, 1 when the slicer's input was above its threshold; from slicer m on ck for even j and slicer 3+m on ckb for odd j; sampled on `clk_word_i` |
| `lvl_msb_o`, `lvl_lsb_o` | out | 8*4 | level trim, thermometer (`lm0..lm3`, `ll0..ll3` of lane l at bits `4*l ..`) |
| `deemph_o` | out | 8*7 | de-emphasis, thermometer `d0..d6` |
| `pi_s_o`, `pi_t_o` | out | 8*2, 8*16 | PI quadrant `s0 s1` and thermometer `t0..t15` |
| `th_c_o` | out | 8*30 | threshold selector k of lane l: `c0..c4` at bits `30*l + 5*k ..` |
| `pk_o` | out | 8*2 | the receive equaliser's peaking code of lane l, binary: `pk0` at bit `2*l`, `pk1` at `2*l + 1` (code = pk0 + 2*pk1, 0..3; reset 1); the level trim trains it, register LEVEL [13:12] holds it |
| `wdata_i` | in | 8*16 | mission words, sent when PRBS is off |
| `train_start_i` | in | 1 | a rising level starts the training of every lane |
| `train_done_o`, `train_busy_o` | out | 1 | all lanes done (none timed out); training running |
| `reg_*` | | | the register interface (the RTL header gives the map); an unmapped address sets the sticky error flag `reg_err_o` and changes nothing |

Code numbers are those of `docs/conventions.md` ("Codes"): level 0..4 per rail, de-emphasis
0..7, PI 0..63, thresholds 0..31 (c0 the LSB); peaking 0..3 (`ebbquad/codes.py`, peaking_bits).

## The model (`model/`)
Parameters: one JSON file a corner, written by the characterisation from block simulations at
that corner, read and checked by `model.params.load(path)`, which raises `model.params.ParamsError`
naming the file and the entry (and, for a JSON syntax error, the line) for a missing, garbled,
non-monotonic (PI phases) or wrong-corner file.

```
{"format": "ebb-quad model parameters 4",
 "generator": "...", "run": "...",            # the script and the run that made it
 "corner": "tt", "vdd_v": 0.7, "temp_c": 25, "wire_wck_scale": 1.0,
 "ui_s": 125e-12,
 "tx":   {"pad_rx_v": [5][5][8][4][4], "pad_tx_v": [5][5][8][4][4]},
         # DC volts at the DRAM pad and the driver pad: [msb code][lsb code][de-emphasis code]
         # [symbol][previous symbol], transistor TX path with the channel and the 50 ohm end
 "step": {"dt_s": ..., "t0_s": ..., "rx": [...], "tx": [...]},
         # the transistor driver's full-scale step into the channel, normalised 0 -> 1 at each
         # pad; sample n is at t0_s + n*dt_s after the stepped symbol's serialiser window opens
 "xtalk": {"dt_s": ..., "rx_v_per_v": [...]},
         # DRAM pad's response to a unit step of the neighbour's source (0 -> 1 V open circuit)
 "ctle": {"codes": [{"code": 0, "in_v": [...], "out_v": [...], "dt_s": ..., "t0_s": ...,
                    "step": [...], "step_from_v": ..., "step_to_v": ...,
                    "levels": [{"pad_v": ..., "step_from_v": ..., "step_to_v": ..., "dt_s": ...,
                                "t0_s": ..., "rise": [...], "fall": [...]}, ... 3 levels],
                    "noise": {"v_rms": ..., "band_hz": [1e7, 3.5e10], "pad_v": 0.15}},
                   ... codes 1, 2, 3]},
         # the receive CTLE between the DRAM pad and the slicers (net slin) at each peaking
         # code k = pk0 + 2*pk1 (0..3, one entry each, in any order): its static curve, out_v
         # (slicer input) against in_v (pad), and its normalised step, sample n at
         # t0_s + n*dt_s after a step at its input node between the pad levels step_from_v and
         # step_to_v (the middle step); levels: its normalised rise and fall steps at pad
         # levels pad_v (rising: low, middle, high), the middle level's the step above;
         # noise: its output noise at slin (V rms over band_hz, Hz; the .noise about the pad
         # at pad_v, V), which the model adds to the slicers' 2 mV in root sum of squares
 "pi":   {"ck_rise_s": [64], "ckb_rise_s": [64]},
         # 50 % rising crossings of ck and ckb at the slicers for each PI code, in 0 .. 250 ps
         # after the rising 50 % point of the bench's wi source (the lane bench's WCK_PHASE = 0)
 "ladder": {"taps_v": [96]},
 "slicer": {"aperture_s": ...},               # sampling instant after ck's 50 % crossing
 "vsel":   {"tau_s": ...},                    # a threshold's settling time constant
 "kick":   {"code": 1, "dt_s": 1e-12, "t0_s": 0.0, "shift_v": [6][41], "pad_v": [4]}}
         # the slicers' kickback onto slin: slicer k's shift of its sub-eye's centre at slin
         # (V; positive: slin stands higher than the undisturbed slin) at t0_s + n*dt_s after
         # its clock's 50 % crossing, measured at peaking code `code` on the DRAM pad's held
         # levels pad_v (V); the model takes each row at slicer.aperture_s
```

The lane bench's time frame: the serialiser's symbol k opens its window at k*UI (ck0 rises at
0 mod 500 ps) and wi rises at 0 mod 250 ps. "Rises" is the 50 % point of the bench's source (the
trapezoid before its 100 ohm), as benches/lane.py places it; the wi node itself lags it by
0.03 ps (run K1 at tt, docs/runs.md, "Characterisation for the model").

What the characterisation (model/characterise/) puts in each entry, beyond the comments above
(the figures from runs K1 to K3 of docs/runs.md, "Characterisation for the model"):
- `tx`: operating points of the pre-drivers and the driver, the s2d's static outputs behind
  1 kohm, the channel's DC series resistance and the DRAM end's 50 ohm. A rail whose main and
  post taps are both off does not move the pads (within 2 uV): its level code is held at 2 and
  its entries copied. Rounded to 1 uV.
- `step`: the transistor run's samples up to 2.5 ns after the window opens; from there to the
  last sample (12 ns) the channel's own linear step (channel/rlgc.py), scaled to meet the run at
  2.5 ns and the DC table's level at the end. Normalised by the DC table's levels at the hand-set
  level codes and de-emphasis 0 (symbol 0 after 0, symbol 3 after 3), so 1 is the table's
  settled level; the remainder beyond the last sample is at most 0.8 % at the three corners. Take
  the step as 1 after its last sample and 0 before t0_s.
- `xtalk`: sample n at n*dt_s after the neighbour's source starts its 25 ps edge (the lane's
  neighbour starts the edge of its symbol k at k*UI); 3.5 ns of response, which has returned to
  within 0.07 mV per V of 0 by then (no DC coupling). The lane's own ends are resistors of their
  values (the driver's 50 ohm back-termination, the DRAM end's 50 ohm) on the channel's RLGC
  equations: within 0.17 mV per V of a run with the transistor driver and the slicers at tt.
- `pi`: each code's phase read at the last edge of its dwell in a live-stepped run over one
  quadrant, as the pi bench reads them; the other quadrants are its rotations by 62.5 ps (checked
  in each run at code 17). Every step within 0.0025 LSB of the pi bench's at tt.
- `slicer.aperture_s`: the instant after the slicer's own ck (or ckb) 50 % crossing at which an
  input crossing its threshold flips the decision, the mean of six slicers (three thresholds on
  ck with rising inputs, three on ckb with falling ones).
- `vsel.tau_s`: the largest of six fitted time constants (three windows, a change of four codes
  up and down).
- `kick` (model/characterise/kick.py, part 9; format 4, 2026-12-21): the DRAM end as rx has it
  (the line's 50 ohm into the pad's 200 fF, rx's termination, the ctle at the reset code, slin's
  wire load) in two runs of one pad waveform, the DRAM pad's four held levels at the nominal
  level codes and de-emphasis 0 (the DC table's) held in turn (1.25 ns for the first while the
  clocks start, 0.75 ns for each later one, 100 ps ramps between them): once with the six
  slicers on slin clocked by ckdrv as in the lane (its inputs the PI's output behind the PI's
  2 kohm loads; each inn at its window's nominal threshold behind 20 kohm and 500 fF; q, qb into
  kit cells), once with them held in reset (the ctle part's load, in which the stage was
  characterised). At each rising crossing of ck and of ckb in the last settled WCK period of
  each level, the disturbance slin_clocked - slin_reset at 0 .. 40 ps after the crossing; slicer
  k's row is the mean of its clock's disturbance at the two levels about its sub-eye (k mod 3
  and k mod 3 + 1), each side of the sub-eye a half. The loader refuses a file without the entry
  (naming it, or the number missing), a table that is not 6 rows of finite shifts within
  +-0.1 V, and a grid that does not hold the aperture; format 3 (no kick entry) is refused as
  such. Params.kick_shift_v: each row at the aperture, linear between samples.
- `ctle`: the ctle cell at the corner driven through the line's 50 ohm into the pad's 200 fF, its
  wire load and rx's 50 ohm termination, its output loaded by slin's wire and six slicer inputs
  (held in reset), at each peaking code 0..3 in turn in one deck (the code pins' sources,
  behind 100 ohm, altered between codes; each code's transient starts from its own operating
  point). The curve: a DC sweep of the source at the reset code 1, the pad every 10 mV from
  -25 to 395 mV (43 points), so that every level of `tx.pad_rx_v` lies inside it (the loader
  refuses a file where one does not); the code switches only shares of the output's load
  capacitance, which carry no DC current, so each other code gets a check sweep of 5 points
  (pad 0 .. 320 mV) that must lie within 0.5 mV of the reset code's curve (figures
  ctle_kK_dc_vs_reset_mv), and every entry holds the reset code's curve. The step: at each
  code, one transient from the pad at step_from_v to step_to_v (a 25 ps source edge; 120 and
  180 mV at res_scale 1) and back, 1.1 ns each; the step is fitted from the pad's and the
  output's waveforms over both edges at once (least squares on a 1 ps grid, its second
  differences weighted in, so that the source's edge and the pad's RC drop out), held at its
  last value over its last 0.2 ns, each edge normalised by the curve's change between the two
  levels; it must end within 2 % of 1. The fit's residual on each edge is a figure of the run
  (ctle_kK_fit_rise_max_mv, ctle_kK_fit_fall_max_mv, ctle_kK_fit_rms_mv for code K). The
  model (model/README.md) applies the lane's code's curve to the table's levels and cascades
  that code's step with `step.rx`. Format 2 was the first with this section (one entry, the
  equaliser before its peaking code); format 3 holds one entry a peaking code, each with its
  code, and the loader refuses formats 1 and 2, a section without "codes", a code missing, out
  of range or given twice, naming the entry as `ctle.codes[i] (code k)`.
- `ctle.codes[i].levels` (model/ctle_levels.py, called from the ctle part): at each code, the
  stage's steps at a low and a high pad level beside the middle step above. One deck a code
  (nodesets at the code's own operating point, the ctle part's), two transients: the source
  held at 0 V (the pad at 0 V) and at 0.50 V (the pad at 250 mV at res_scale 1, 273 mV at ss,
  222 mV at ff), each from its own operating point, then an 80 ps edge up by 40 mV of EMF
  (20 mV at the pad at res_scale 1) and back 450 ps later, to 0.95 ns. A rise step (out of the
  level) and a fall step (back into it) are fitted together over the one window (least squares
  on the ctle part's grid, its second differences weighted 16 times the ctle part's, each step
  held at 0 at its start), each over the 370 ps of its edge's data past the edge, held at its
  last value in the fit, then in the file the middle step's tail plus their difference there
  tapered to 0 over 200 ps (its value there must lie within 0.08 of the middle step's, and it
  must cross 0.5 no earlier than half the middle step's 50 % point: a level whose step has not
  settled in the run, or whose start the fit leaves undetermined, fails). pad_v is the middle of the step's two pad levels; the middle
  level's entry is the ctle part's step, rise and fall alike. Figures ctle_kK_level_L_* (t50,
  peak, the fit's residual, the tails against the middle step). The loader refuses a file
  without `levels` in any code's entry, naming it (`ctle.codes[i] (code k).levels: missing`),
  fewer than 2 levels, pad_v not rising or outside in_v's range, and rise or fall steps that are
  not normalised 0 -> 1.
- `ctle.codes[i].noise` (the ctle part, ctle.ctle_noise): at each code, a `.noise` of v(slin)
  in the code's own deck after its transient (no KLU), about the pad at 150 mV (the ctle
  bench's pad_level), from every noise source of the deck (the line's 50 ohm, rx's
  termination, the ctle's devices, the pins' resistors, the six slicers in reset and their
  inputs' resistors; ideal supplies); its onoise_spectrum integrated over 10 MHz .. 35 GHz (the
  slicers' noise bandwidth) as the ctle bench's post script does. Figures ctle_kK_noise_mv. The
  part refuses a spectrum missing, empty or garbled, a negative or non-finite density, and a
  total that is not finite and positive; the loader refuses a file without `noise` in any
  code's entry, naming it (`ctle.codes[i] (code k).noise: missing`), and v_rms outside 0 ..
  0.1 V, band_hz not [low, high] with 0 < low < high. The model's noise at a decision is
  sqrt((2 mV)^2 + v_rms^2) at the lane's peaking code (model/README.md, "Noise").
- The receive stage in the model (model.rx.RxStage, model/README.md): a static curve f, then a
  stage whose step follows the pad's level. A transition of the pad from its DC level a to b
  (the table's levels of the symbol before and of the symbol) moves the slicer input by
  f(b) - f(a) through the step sum_j w_j r_j for a rise (b > a), sum_j w_j f_j for a fall, r_j
  and f_j the rise and fall steps of level j, w_j the mean over the path from a to b of level
  j's hat function (1 at its pad_v, 0 at its neighbours', linear between, 1 beyond the end
  levels): each part of the path takes the step of the level it passes, in the transition's
  direction, and a small step (de-emphasis) the step of its own level. The weights sum to 1, so
  a stage whose levels all hold one step is the former form (the curve, then that step) to
  rounding. The bit-by-bit model (Slice), the eye centre, the lane eye and the folds carry one
  cursor set a level step (6 a code); the crosstalk goes through the middle step (a small
  signal about the lane's level), and a symbol's delay (the slicer input's symbol grid, the lag)
  is the middle step's. The statistical error rate (model/ser.py: margin_ui, margin_linear_ui,
  and the eye centre on the margin's criterion) follows the pad's level too, with a
  sixteen-state chain (a transition's step depends on three symbols).
- A parameter file holds exactly these keys; the run's other figures (CPU time of each part,
  checks) go to figures.json beside it in the run folder.

API used by the logic's bench (`model/README.md` has the equations):
- `model.slice.Slice(params, lanes=8, seed="slice", offset_sigma_v=11e-3, skew=10e-12, noise=True,
  noise_v=None, closed=False, neighbour=True, alignment=0, offsets_v=None, linear=False, squeeze=0.0,
  kick=True)`:
  8 lanes and WCK; each lane has its
  own slicer offsets (11 mV sigma, seed "slice/offset") and data skew against WCK (10 ps rms, seed
  "slice/skew"). Options of the bench: `offset_sigma_v=33e-3` (the 3 sigma case: the same draws
  three times larger) or `offsets_v` (lanes x 6 volts); `skew` a sequence of the lanes' skews (s,
  within +-250 ps) or `set_skew(lane, s)` (one lane's, most of a UI); `closed=True` shorts the
  levels (every level of a code set their mean, so no code opens an eye); `squeeze=f` (0 .. 1)
  moves every level of a code set toward their mean by the fraction f (1 is `closed`; the logic
  bench's small_eye case takes 0.4: an eye that opens but is below the training's minimum; the
  value is refused outside 0 .. 1); `noise=False` turns the
  slicer noise and both jitters off (for `eye_centre` and the comparison with the noiseless
  transistor lane); the decisions' noise is the front end's at each lane's peaking code
  (`Slice.decision_noise_v(lane)`: the slicers' 2 mV and the equaliser's, root sum of
  squares), or `noise_v` (V rms) at every code when given (tests of a known answer). Slicer k
  decides v + kick_k + noise > threshold + offset, kick_k the parameter file's kickback shift at
  the aperture (`params.kick_shift_v`); `Slice.decision_offsets_v` (lanes x 6, offsets less the
  shifts) is what the decisions, `eye_centre`, `ser_centre` and `ser.margin` add to each
  threshold; `kick=False` leaves the kickback out.
- `Slice.set_codes(lane, msb, lsb, deemph, pi, thresholds, peaking=None)`: raises ValueError out
  of range (and changes nothing); peaking is the receive equaliser's code 0..3, and a call
  without it (or with None) keeps the lane's code (a Slice starts at the reset code 1), so the
  six-code calls keep working. The codes are set at the start of the next `word()` call's word
  clock. A PI
  change holds after the WCK periods that the pi bench shows (2 and an LSB, 6 and an LSB at a
  quadrant's first code), from the first slot sampled after that; a threshold moves with the
  selector's time constant (`vsel.tau_s`, one update a word clock); a level or de-emphasis change
  applies to the symbols sent 0.7 ns or more after it. A peaking change re-levels the lane as a
  level change does: the symbols sent 0.7 ns or more after it take the code's levels (the pad's
  through that code's static curve), and the slots from that first symbol's 50 % crossing at the
  slicer input on take the code's step for every cursor (the equaliser's own switching
  transient is left out). A PI change across the wrap between codes 63
  and 0 moves the received stream by one ck period (two slots).
- `Slice.word(symbols)`: symbols sent this word clock, int array (lanes, 8); returns the
  decisions received in this word clock, bool array (lanes, 8, 3) in the order of `rx_q_i`: the
  slots sampled in the word clock before the call. A sent symbol k is decided in slot
  k + `Slice.lag(lane)` (a few UI: the channel's delay less the sampling phase), the first call
  returning slots -8 .. -1.
  `Slice.run(words)` does the same for (N, lanes, 8) words at once (long runs at fixed codes).
- `Slice.eye_centre(lane, pi=None)`: the model's former eye centre at the lane's current level,
  de-emphasis and peaking codes, an `EyeCentre(pi, thresholds, pi_runs, pi_alternatives)`: the PI code at the
  middle of the longest circular run of PI codes where every slicer has an open sub-eye (on a tie,
  the run that starts at the lower code), and at that code each slicer's threshold code at the
  middle of its run of error-free codes (noiseless, with the slicer's offset, on the lane's PRBS7
  from the seed "lane", steady state, cut by the 32 codes of the threshold's window). ck
  samples every other symbol and its period is 2 UI, so the open codes come in two runs about
  32 codes apart, equally valid: `pi_alternatives` lists the middle of each run. Raises
  `model.slice.ClosedEye` (a ValueError) when no PI code opens every sub-eye. The logic bench
  no longer judges against it: it prints the errors against it as a figure that is not judged
  (`prbs7_pi_code_error`, `prbs7_threshold_code_error`), and, as before, against the centre of
  the stream sent (`sent_stream_*`). The logic bench hands the model its first word in the word
  in which every lane sends the PRBS7's first word (the seed "lane"), so that the stream the
  lanes are sent is the pattern the former centre is taken on.
- `Slice.ser_centre(lane, pi=None, cache=None)`: the model's eye centre on the margin's
  criterion, a `model.centre.SerCentre(pi, thresholds, half_codes, pi_runs, pi_alternatives,
  level_k, windows, clipped, reaches_end)` ("The eye centre on the margin's criterion", below).
  train_pi compares the RTL's PI code with the nearest of its `pi_alternatives` (on equal
  distances the lane's own centre), and train_threshold its threshold codes with the threshold
  centres there, `ser_centre(lane, pi=<that nearest middle>)` (`rtl/tb/logic/bench.py`,
  reference and judge). Raises `model.slice.ClosedEye` when no PI code opens every window at
  any contour from 1e-12 to 1e-3.
- `Slice(..., linear=True)`: the linear model, the statistical-eye flow's assumptions in the
  bit-by-bit path: every level from the plane through the end points (the pad's,
  `tx.Driver.levels(linear=True)`, for the level steps' weights, and the slicer input's,
  `RxStage.levels(linear=True)`) and the PI's ideal steps (`rx.Clock(ideal=True)`: code 0's
  crossings plus 3.906 ps a code); its eye centres, `ser_centre` and `eye_centre`, take the same.
  `rtl/tb/logic/run.py --train PARAMS --linear` trains the RTL on it; the model bench reads
  `ser.margin(linear=True)` at the codes so found (margin_linear_ui).

## The eye centre on the margin's criterion (model/centre.py)
The rows margin (margin_ui) and train_pi, train_threshold read one criterion: the estimated
1e-12 symbol error rate over random data. The centre that the training is judged against is
the centre of each slicer's 1e-12 window, in the model's statistics (model/ser.py: the level
distribution of the decided symbol's sample at each sampling phase over random equiprobable
symbols, the lane's compressed levels through the receive stage and its level-following steps,
the neighbour's crosstalk; 1 ps rms jitter on data and on WCK, one Gaussian error of the
sampling instant of sqrt(2) ps rms), with the lane's slicer offsets and skew, its real PI
phases (a linear Slice: linear levels, ideal steps) and the noise of the Slice's decisions at the
lane's peaking code (`Slice.decision_noise_v`): the training's Slice is given the slicers' 2 mV
alone (`rtl/tb/logic/bench.py` TRAIN_NOISE_V), so the judge sees the training's model.

Definitions, a lane, slicer k (0..2 on ck, 3..5 on ckb; sub-eye k mod 3):
- SER_k(p, t) at PI code p and threshold code t: the error rate of sub-eye k mod 3 at the
  threshold of tap t plus the slicer's offset less its kickback shift, at the instant of the slicer's clock at p (the
  Clock's phase plus the aperture, less the lane's skew, in the decided symbol's UI). The rate
  against phase is built on a grid of 2 ps over one UI and the jitter's reach, interpolated as
  a Gaussian tail (the margin's interpolant) and averaged over the jitter's Gaussian at each
  instant. t runs past the code range, 32 codes either side, on the ladder's taps continued by
  its end steps (`centre.threshold_volts`), so the SER is defined beyond codes 0 and 31 and no
  window is cut by the code range: a window that reaches code 0 or 31 runs on past it; a
  window that met the continued codes' end (-32 or 63) would be cut there and flagged
  (`reaches_end`; none does on the product's sub-eyes, some 15 to 25 codes high).
- The window of slicer k at p at a rate r: the longest run of consecutive codes with
  SER_k(p, t) <= r (on a tie the lower run). It is open when it holds at least 3 codes: its
  middle code and both neighbours of it then have SER <= r (the threshold's guard).
- A PI code p counts (is good) when every slicer's window is open at p - 1, p and p + 1
  (circular over the 64 codes: the PI's guard).
- The lane's PI centre `pi`: the middle of the longest circular run of good codes, first +
  (length - 1) // 2 (on an even length the lower middle; on a tie of lengths the run that
  starts at the lower code); `pi_alternatives`: the middle of every run (the runs one UI apart
  are equally valid, as the former centre's).
- Each slicer's threshold centre at the lane's PI code (or at a PI code given): the middle of
  its window there, (first + last) // 2 (the lower code on a half code), clipped to 0..31
  (`clipped` names the slicers whose middle lay beyond); `half_codes`: first + last, the exact
  middle in half codes, which the offset after trim reads.
- r = 1e-12. Where no PI code is good at 1e-12, the centre is the deepest open contour's: r =
  1e-k for the largest k of 12, 11, .., 3 at which some PI code is good, named in the result
  (`level_k`; the logic bench prints it when it is not 12). None: ClosedEye.

Cost: one distribution (`ser.LevelDistribution`, support="exact": its window from the sum's own
least and largest value at each phase, found by dynamic programming over the same chain, not
the margin's bound that adds each cursor's extremes; at tt about a third as long, so a third of
the frequencies) for each distinct table of levels, peaking code and neighbour alignment of a
Slice, shared by the lanes through the Slice's cache, over 81 phases; the error rates of all
6 x 96 thresholds from its Fourier series at once (numpy's einsum, which starts no BLAS
threads). The 2 ps grid against the margin's 0.5 ps, on three lanes at tt (run MC5): the same
centres, PI and thresholds, in every lane; the error rates within 0.027 decades between
1e-14 and 1e-2; 0, 2 and 2 of each lane's 768 window ends at 1e-12 one code apart (3.4 against
11.8 CPU-s). Past the code range the codes are found 8 at a time, on a side, while the last one
found has an SER <= 1e-3 at some PI code (the rest taken as shut: past such a code the threshold
nears the next levels); on the 72 lanes of the model bench's 9 trainings at tt every centre is
the one found with all 96 codes (run MC11 on MC4's results: 23.2 to 25.9 against 44.2 CPU-s).

## The offsets that the training measured (the registers, and what the bench computes)
- OFFB01, OFFB23, OFFB45 (lane registers 0x9 .. 0xB): slicer k's lo + hi of the threshold run
  that the trim's first scan (T0) found open, in half codes (0..62; 63: no open code). The
  training's results hold it as `offset_before_half_codes` = value - 31 (None for 63), the
  former figure `offset_before_register_mv` = that times 80/62 mV (the nominal half code, from
  the window's middle 15.5).
- OFFA (0xC): bit k, the last scan's (T3's) centre of slicer k in half codes, mod 2: whether
  slicer k's trimmed centre lay on a half code. The centre is lo + hi on a run cut at neither
  end; on a run cut by the code range at one end it is put from the edge that the run shows, by
  the sub-eye's height from the partner slicer's run or a constant (the header of
  rtl/ebb_quad_top.sv, step 6; `rtl/tb/logic/bench.py` t3_centre_half_codes states the same, and
  the bench's register check compares it with the model's runs). Its former figure
  `offset_after_register_mv` = bit times 1.29 mV.
- offset_before_mv (`bench.offsets_before_v`): each slicer's sub-eye centre from OFFB, in
  volts through the ladder's taps of its threshold (the mean of the two taps about a half code,
  the parameter file's ladder), less the mean over the 8 lanes of the same threshold
  selector's centre (lanes whose register read 63 are left out of both). The row's figure: the
  largest magnitude over the slicers and lanes (over the seeds, in the model bench).
- offset_after_mv (`bench.offset_after_v`): each trained threshold's distance from the model's
  centre: the tap of its trained code less the volts of the centre's `half_codes` at the
  reference PI code (the centre on the margin's criterion, above). The row's figure: the
  largest magnitude.

## Settling that the sequencer waits for
Stated in the RTL header with the bench that gave each: a PI step (pi bench: 2 WCK periods and
one LSB, 6 periods at a quadrant's first code), a threshold change (the selector's 500 fF hold,
tens of ns), a level or de-emphasis change (the driver's tail bias, about 0.7 ns).
