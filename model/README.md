# The bit-by-bit model of ebb-quad

Python (numpy; the characterisation also scipy): 8 DQ lanes and the forwarded WCK of the write-data slice, from one
parameter file a corner that the characterisation writes from transistor runs
(docs/logic_model.md, "The model"). The specification's sentence it follows: "The model is
bit-by-bit. It keeps the compression of the current-mode driver's levels as the de-emphasis code
moves, and the interpolator's real steps." Its error rates are estimates, with the noise and
jitter the specification assumes (1 ps rms random jitter on data and on WCK, 2 mV rms slicer
noise, 11 mV raw offset sigma) and the receive equaliser's own output noise as characterised: the
noise at each decision is the root sum of squares of the slicers' 2 mV and the equaliser's at
the lane's peaking code ("Noise", below).

## Files
| file | what |
|---|---|
| `params.py` | `load(path, corner=None)`: the parameter file (format 4: the receive stage at each peaking code 0..3, its output noise among it, and the slicers' kickback, `kick`), checked; `ParamsError` names the file and the entry (and the line of a JSON syntax error) |
| `tx.py` | `Driver` (the DC levels, straight from the table; `linear=True` the plane through its end points), `Step` (a sampled step), the neighbour's PRBS7 source, `periodic_response` |
| `rx.py` | `RxStage(params, peaking)` (the receive CTLE between the DRAM pad and the slicers at a peaking code: its static curve and its rise and fall steps at three pad levels, as characterised; `cascade` of two steps), `Clock` (the PI's 64 measured phases, or ideal steps), `Ladder` (threshold taps, settling time constant), `named_rng` |
| `slice.py` | `Slice`: the 8-lane model the logic's bench calls (`set_codes` with the peaking code, `word`, `ser_centre`, `eye_centre`, `run`, `lag`, `set_skew`, `stage`; `linear=True` the linear model: linear levels, ideal PI steps) |
| `eye.py` | noiseless waveforms and sub-eyes (`waveform`, `lane_eye`), the eye centre search, `linear_ceiling`, `neighbour_alignment` |
| `centre.py` | the eye centre on the margin's criterion: the centre of each slicer's estimated 1e-12 window over random data (`ser_centre`, `SerCentre`; docs/logic_model.md, "The eye centre on the margin's criterion"), which the logic bench judges the training against |
| `closed_eye.py` | `ClosedEye` (a ValueError), raised by `slice.py` and `centre.py` when no PI code opens the eye; its own module so that neither of those imports the other (model.slice.ClosedEye is the same class; tests/test_model_imports.py fails on an import circle in model/) |
| `ser.py` | the statistical error rate against phase (`LevelDistribution`, built a block of phases at a time when first needed) and the timing margin (`margin`); `pchip`, scipy's PCHIP interpolant to the last bit |
| `conv.py` | `fftconvolve`: scipy.signal's full convolution to the last bit, through numpy.fft, so that the model imports no scipy |
| `account.py` | the margin's account: one lane from an ideal receiver (ideal levels, the channel's own step, an ideal equaliser, the eye's own centre) to the margin row's reading, one physical change a step (`account`, `table_lines`; `make margin-account`, tools/margin_account.py; the model bench's account_N_NAME_ui figures) |
| `report.py` | `python3 model/report.py PARAMS [--corner C] [--codes CODES.json]`: the figures below (CODES.json's lanes each with their peaking code) |
| `bench_speed.py` | `make bench-model`: the model's speed |

## Equations, in words
- **Levels.** The DC level at the DRAM pad of a symbol depends on the symbol and the one before
  it (the post tap carries the previous symbol's inverted copy): V_k = table[msb][lsb][de][s_k][s_{k-1}],
  taken as the transistor TX path gave it, so the compression that moves with the de-emphasis
  code stays in. No level is scaled. At the slicer input (the receive CTLE's output, net slin)
  the level is f_p(V_k), f_p the CTLE's static curve at the lane's peaking code p (out against
  in, characterised over the pad's range with the equaliser's level loop held at the pad's 150
  mV, as the data's mean holds it; linear between its points, not extrapolated): the
  CTLE's own compression applies to each (symbol, previous symbol) level. Every lane has its
  own code p (0..3, reset 1); the parameter file holds the curve and the step of each code.
- **Waveform.** v(t) = sum_k (f(V_k) - f(V_{k-1})) g_s(t - k UI), g_s = g * dh: each change of level
  rides the transistor driver's normalised step g at the pad (0 before its first sample, 1 after
  its last; linear between samples) through the CTLE's normalised step h = h_p at the lane's
  code (its output per unit
  step at its input node: 0 before its first sample, 1 after its last), g_s(t) = integral of
  g(t - tau) dh(tau) (`RxStage.step`, `rx.cascade`). This is a static curve followed by a linear
  stage (a Hammerstein form): a slicer input that superposes, as the pad's does. The stage
  follows the pad's level (2026-12-20): h is not one step but, for a change from level a to b,
  sum_j w_j r_j for a rise and sum_j w_j f_j for a fall, r_j and f_j the rise and fall steps
  characterised at the pad's low, middle and high levels (the parameter file's
  ctle.codes[i].levels, model/ctle_levels.py) and w_j the mean of level j's hat function over
  the path from a to b (weights that sum to 1, so a stage whose steps do not depend on the
  level gives the one-step form); docs/logic_model.md gives the definition.
- **Crosstalk.** The neighbour's PRBS7 (seed "neighbour"; symbol/3 * 0.6 V open circuit) through the
  crosstalk step at the pad and then through h, scaled by the CTLE's small-signal gain (the
  curve's chord slope between the two pad levels of its characterised step; `RxStage.xtalk`),
  its symbol at index k being neighbour[(k + alignment) % 127].
- **Sampling.** Slot 2m at ck's rising crossing m*250 ps + ck_rise_s[pi] plus the slicer's aperture,
  slot 2m+1 at the next ckb crossing; the measured phases of all 64 codes, so the interpolator's
  real steps. Each lane has its own data skew against WCK (10 ps rms, seed "slice/skew").
- **Slicers.** Slicer k decides v + kick_k + n > threshold + offset: three on ck (low, middle, high), three on
  ckb; kick_k the slicers' kickback onto slin at slicer k's instant ("Kickback", below); threshold m at code j is ladder tap 32*m + j; n is Gaussian, one draw a decision, of rms
  sigma_n(p) = sqrt(2 mV^2 + n_p^2), n_p the equaliser's output noise at the lane's peaking code
  p (`rx.decision_noise_v`, `Slice.decision_noise_v`; "Noise", below); the offsets are
  drawn once (11 mV sigma, seed "slice/offset"). Jitter: each symbol's edge moves by its own
  data jitter (1 ps rms) and each sampling instant by its WCK jitter (1 ps rms), both to first
  order in the step's slope.
- **Settling.** A PI change holds after the pi bench's settling (2 WCK periods and an LSB; 6 at a
  quadrant's first code); a threshold moves as 1 - exp(-t/tau) with tau the selector's (one update
  a word clock); a level or de-emphasis change applies to symbols sent 0.7 ns after it; a peaking
  change re-levels the lane the same way (f_p of the symbols sent 0.7 ns after it) and switches
  h_p for every cursor from the slot that samples the first of them (from its 50 % crossing at
  the slicer input): the equaliser's own switching transient is left out.
- **Error rate.** Over random symbols, the sample of the decided symbol is a sum over cursors of
  f(V(s_{k-i}, s_{k-i-1})) p(x + i UI), p(y) = g_s(y) - g_s(y - UI) (at the slicer input). The symbols form a four-state chain
  (the state: the previous symbol); the distribution is built cursor by cursor, oldest first, as
  a forward recursion of the level distributions conditioned on the state, in characteristic
  functions (exact for the discrete levels), through the precursors with the decided symbol kept.
  The crosstalk (mean over the neighbour's 127 positions) and the Gaussian noise (sigma_n(p) at
  the lane's peaking code) multiply
  in; the tail probabilities come from the density's Fourier series. The data and WCK jitter
  (1 ps each) are taken as one Gaussian error of the sampling instant of sqrt(2) ps rms: the error
  rate against phase is convolved with it. A slicer's rate is
  1/4 [sum over symbols above its sub-eye of P(v < threshold) + over the others of P(v > threshold)].
- **Eye centre.** The centre that the training is judged against (`centre.py`): at each PI
  code and threshold code (the codes continued past 0..31 on the ladder's end steps) each
  slicer's error rate as the margin's (the distribution over random data at its instant,
  with jitter; the Slice's noise, at the training's 2 mV), its window the longest run of
  threshold codes at or below 1e-12, open at 3 codes or more; the PI centre the middle of the
  longest circular run of PI codes where every window is open at the code and both its
  neighbours; each threshold's centre the middle of its window there; where no PI code opens
  every 1e-12 window, the deepest contour 1e-k (k = 12 .. 3) that does (docs/logic_model.md).
- **Margin.** At the trained codes, for each slicer, the distance from its sampling instant (the
  real phase of its PI code, plus the aperture, less the lane's skew) to where its estimated error
  rate crosses 1e-12, early and late; margin_ui is the smallest over the sub-eyes, the six slicers
  and the 8 lanes. margin_linear_ui: the same with linear levels (the plane through the four end
  points of the slicer input's levels, so neither the driver's nor the CTLE's compression) and ideal 3.906 ps PI steps, the assumptions of statistical-eye and linear AMI
  flows, read at the codes that the training found on the linear model (Slice linear=True).
  The model bench reads margin_ui on the Slices of 8 named seeds (benches/lane_model.py
  MODEL_SEEDS), a training on each: the worst is the row's figure, the median printed beside it.

## Inputs and outputs
- Input: the parameter file (docs/logic_model.md); its units are SI and are read as they are.
- `Slice.word(symbols)`: (lanes, 8) ints 0..3 sent this word clock; returns (lanes, 8, 3) bool, the
  slicers' decisions of the slots sampled in the word clock before the call (rx_q_i's order). A sent
  symbol k is decided in slot k + `lag(lane)`.
- `Slice.ser_centre(lane, pi=None)`: a `centre.SerCentre` (pi, thresholds, half_codes, pi_runs,
  pi_alternatives, level_k, windows): the centre of each slicer's estimated 1e-12 window over
  random data at the Slice's decision noise, the one the training is judged against;
  `ClosedEye` when no PI code opens every window at 1e-12 .. 1e-3.
- `Slice.eye_centre(lane)`: an `EyeCentre` (pi, thresholds, pi_runs, pi_alternatives), the
  former centre (noiseless PRBS7, cut by the 32 codes of a threshold's window), printed beside
  the judged figures; `ClosedEye` (a ValueError) when no PI code opens every sub-eye.
- `Slice(..., linear=True)`: the bit-by-bit path on the statistical-eye flow's assumptions:
  levels from the plane through the end points (the pad's and the slicer input's) and ideal
  3.906 ps PI steps (`rx.Clock(ideal=True)`); `ser.margin(model, linear=True)` of such a Slice
  reads it at its own codes (the model bench's margin_linear_ui, at the codes that the training
  on it found).
- `eye.lane_eye(...)`: the noiseless waveform at the slicer input (the CTLE's output) on a 0.25 ps grid and its sub-eyes measured as
  benches/lane.py measures the transistor lane (ebbquad.measure.subeyes, +-15 mV), each clock's
  slicers on their own symbols.
- `ser.margin(slice, linear=False)`: margin_ui and where it is.
- `report.py`: margin_ui, margin_linear_ui, the linear ceiling, the neighbour's alignment ranking
  and the lane bench's own eye, as `name = value` lines.

## What it assumes, and what it leaves out
- Superposition: the pad's waveform is linear in the level changes; the driver's non-linearity is
  in the table's levels (each pair of symbols), not in the edge shapes, which all follow one
  full-scale step.
- The CTLE as a static curve then a linear stage at each peaking code (each code its own step;
  the curve the reset code's, which the characterisation checks at the other codes, since the
  code switches only load capacitance): its compression acts on the settled levels,
  not on its own overshoot or on the pad's edge as it passes; its step is its small-signal one,
  fitted on a 60 mV step up and down in the middle of the pad's range (120 and 180 mV at
  res_scale 1), and the crosstalk sees that step's chord gain wherever the lane's level sits.
  The transistor ctle is not linear in large fast steps: on a 150 mV step of 25 ps its rise's
  overshoot is cut and its fall is slower. On a PRBS7 pad waveform of the lane the form erred by
  5.4 .. 9.7 mV rms at slin, and after a fall of three levels the model's slin sits 14 .. 24 mV
  below the transistors' in the middle of the next UI (after a rise of three, 3 .. 6 mV); the
  smallest sub-eye came within 2 .. 7 % of the transistors' at de-emphasis 0 and 2, and 44 %
  above it at de-emphasis 4 at tt, where both are 7 .. 10 mV high (docs/runs.md, "Receive stage
  of the model", K10). A step of its own for rises and for falls did no better: the error grows
  with the step's size. The lane bench's agreement rows judge the form against the transistor
  lane. The ctle's slicers were held in reset in its characterisation: its curve and steps are
  those of the undisturbed slin, and the kickback comes in as each slicer's shift at its
  instant ("Kickback", below).
- The slicer is an ideal sampler at its aperture instant with Gaussian input noise, a fixed
  offset and a fixed kickback shift ("Kickback", below); no metastability, no hysteresis.

## Kickback
- What is counted: the six slicers' kickback onto slin, the equaliser's output, as each
  slicer's systematic shift kick_k of its sub-eye's centre at slin at its instant (the
  parameter file's `kick` entry, measured by model/characterise/kick.py: slin with the six
  slicers clocked by ckdrv less slin with them held in reset, at the DRAM pad's four held levels
  in turn, 0 .. 40 ps after each clock's crossing; kick_k the mean of its clock's disturbance at
  the two levels about its sub-eye; docs/logic_model.md, "The model"). Positive: slin stands
  higher at the instant than the undisturbed slin that the model computes, so the sub-eye's
  centre stands higher and the slicer decides as if its threshold stood lower. The model takes
  each slicer's row at the aperture (`Params.kick_shift_v`) and adds it to v at every decision
  (`Slice.decision_offsets_v`, the offsets less the shifts, in the decisions, `eye_centre`,
  `centre.ser_centre` and `ser.margin`); `Slice(kick=False)` leaves it out.
- How it is treated: a constant a slicer, the same at every symbol and every code. On ctle v4
  the disturbance is a pulse of 6 to 8 ps at half height that peaks near the aperture (14, 20,
  10 to 12 ps after the crossing at tt, ss, ff) and then dips (docs/runs.md, "The slicers'
  kickback in the model (2026-12-21)"): its value at the instant moves by up to 4 mV a ps on
  its flanks, so it rests on the aperture being right. At the aperture it falls with the level
  (at tt +12.5 / +5.3 / +0.3 mV on ck's low / middle / high slicers).
- What it did on the lane bench (that section): the training moved each threshold by its
  shift, and the worst threshold landing went from 3.90 to 2.93 codes at tt and from 7.47 to
  6.27 at ss, and at ff to -3.76 codes; the transistor sub-eyes' centres do not follow the
  shift's fall over the levels (after it the low sub-eyes' thresholds stand 3 to 10 mV above
  their transistor centres, the high ones 5 to 15 mV below), which is not explained there.
- What it leaves out: its dependence on the data beyond the level about the sub-eye (a data
  pattern through the channel at tt gave shifts within 0.6 mV of the held levels', with a spread
  of about 3 mV over the previous symbol at a level; that section), on the peaking code (measured
  at the reset code only), on the threshold codes (the thresholds held at their windows'
  nominal taps) and on the level codes; the kickback's own noise; its effect on the waveform
  away from the instants (`eye.lane_eye`'s waveform is the undisturbed slin). The shift is slin's
  at the instant, the reading of the lane bench's landing figures, not the slicer's decision
  point: at tt ck's low slicer decided as if slin stood +9 mV higher where slin at the aperture
  stood +11.6 mV higher, its high one as if -5 mV lower where slin stood +0.0 mV (that section,
  KBS7, KBS8); a shift by the decision point is not built.

## Noise
- What is counted: the whole front end's noise at the decision point, the root sum of squares
  of two independent sources: the slicers' own 2 mV rms (the specification's figure,
  `rx.SLICER_NOISE_V`) and the receive equaliser's output noise at slin at the lane's peaking
  code, n_p. n_p is measured by the characterisation (model/characterise/ctle.py, `ctle_noise`):
  a `.noise` of v(slin) in each code's own ctle deck (no KLU), about the pad at 150 mV, from
  every noise source of that deck (the line's 50 ohm, rx's termination, the ctle's devices, the
  code pins' resistors, the six slicers held in reset with their inputs' resistors; the
  supplies are ideal), integrated over 10 MHz .. 35 GHz (the slicers' noise bandwidth) as the
  ctle bench integrates its own; the parameter file holds it as ctle.codes[i].noise
  ({"v_rms": V, "band_hz": [10e6, 35e9], "pad_v": 0.15}). Read with it: `ser.margin`
  (margin_ui, margin_linear_ui), `ser.lane_bathtub` and the Slice's noise draws by default.
  `noise_v=` (a number, V rms) sets one figure at every code instead (`ser.NOISE_V`, 2 mV: the
  former figure), for tests of a known answer, and for the training: the logic bench's cases and
  the training of the model and lane benches run on the slicers' 2 mV alone
  (rtl/tb/logic/bench.py `TRAIN_NOISE_V`), since with the equaliser's noise counted the
  training's thresholds land 3 to 4 codes from the noiseless eye centre on ctle v4 (runs NM13 ..
  NM16); a known omission, on signoff/pending as train_noise.
- How it is treated: as a Gaussian of rms sigma_n(p), drawn independently at each decision.
  The equaliser's noise is mostly below the symbol rate (its density is flat to about 1 GHz and
  falls past the stage's poles: 79 % of its power lies below 4 GHz, half the symbol rate, and
  94 % below 8 GHz at tt; 88 % and 96 % at ss, 61 % and 91 % at ff; runs NM10 .. NM12 of
  docs/runs.md, "The model with the equaliser's noise (2026-12-20)"), so it is
  correlated from symbol to symbol. The
  symbol error rate is a marginal average over symbols: each decision's error probability
  depends on the noise's distribution at that instant alone, a Gaussian of sigma_n(p) whatever
  its spectrum, so a Gaussian of the same sigma at each decision gives the same estimate of the
  rate.
- What it does not capture: the correlation itself (none is modelled: the draws are independent
  from decision to decision and from slicer to slicer), so error bursts (errors that come in
  runs of neighbouring symbols while a slow excursion of the noise lasts) and the statistics of
  error-free intervals are not the transistors'; the noise's dependence on the pad's level
  (measured at 150 mV only) and its non-Gaussian tails, if any; noise in large-signal
  operation (ngspice's .noise is small-signal about one operating point).
- Jitter is random and Gaussian (no deterministic jitter besides the PI's real steps); in the error
  rate, data and WCK jitter act as one timing error.
- Random data for the error rate; the PRBS7 that the training uses is deterministic, and its own
  eye (eye_centre, lane_eye) is the noiseless one.
- The crosstalk's slope is left out of the jitter (it is the neighbour's, a few mV).
- Error rates are estimates from these assumptions; no error rate below what a run can count was
  measured.

## Speed
`make bench-model` (one core, BLAS on one thread): see docs/runs.md ("Model runs") for the
figures and the machine's load when they were taken. `word()` costs about twenty numpy calls on
8 x 8 arrays; `Slice.run()` gives the same decisions over many word clocks at fixed codes, vectorised.

At run time the model imports numpy alone (`conv.fftconvolve` and `ser.pchip` stand in for scipy's,
with the same figures to the last bit): an import of scipy.signal cost about 3 to 4.5 CPU-seconds
a process here. The margin (`ser.margin`) builds its level distribution only on the blocks of
phases that its crossing searches reach, from each slicer's instant out to its crossings (at tt
104 of the 345 blocks of 8 phases of the 5 tables of the 8 lanes; each phase's error rate found
once a search), with every figure the whole grid's to the last bit. The level-following chain
(`_chain_levelled`, sixteen states) runs over blocks of 256 frequencies, its powers carried from
block to block, with the same roundings as over the whole K at once: its figures are those of the
whole recursion to the last bit. Most of its CPU is the powers z^k (K about 1,500 for each of
about 2,200 factors a phase, 6 to 7 ns a step: the latency of one complex product in numpy's
cumulative product) and the old cursors' four-state sums; any change of those roundings (the
powers by numpy's vector product, with fused multiply-adds) moves the margins by about 1e-6 UI.
The runs, the CPU before and after and the figures compared field by field are in docs/runs.md
("Cheaper margins and tests (2026-12-20)"); the older one-step margins' runs (2026-12-19,
C3M5, C3M6) there too ("Cost of CI, third cut").

The figures are this sensitive to rounding: the powers z^k taken by exp instead of by the
cumulative product moved margin_ui by 1.9e-6 of itself (0.05128567 to 0.05128576), since a
rounding of 1e-16 in a probability near 1e-12 moves its logarithm; so every change kept the
arithmetic as it was, operation for operation, and the tests compare to the last bit.
