# Design failures met, with cause and fix

Short notes, newest last within each block. Each names the run or check that showed it.

## Channel
- **Transient too slow to serve CI.** The first pulse run took 3 min 25 s (0.2 mm sections, a
  0.5 ps step, about 22 000 unknowns). Cause: sections far shorter than the edge needs. Fix:
  sections of at most a fifth of the 15 ps edge (3 ps of delay), a 1 ps step and KLU: 33-37 s.
- **Skin-effect branches rippled 20-30 % about sqrt(f).** Cause: a chain of parallel R||L cells in
  series can't follow sqrt(f) smoothly. Fix: five series R-L branches in parallel, one a decade;
  R(f) within 6 % of sqrt(f) from 0.1 to 30 GHz.
- **Dielectric branches missed G by about 80 %.** Cause: fitting C and G together let C dominate
  the error. Fix: fit G alone, then set the high-frequency C so that C is right at 4 GHz; G within
  7 % from 0.15 to 30 GHz (22 % low at 0.1 GHz).
- **The FFT pulse reached above the ladder's cut-off.** Cause: a 150 GHz upper frequency against a
  106 GHz ladder cut-off. Fix: 100 GHz; the pulse error did not change.

## Receiver (ladder, selector, slicer)
- **Kickback moved the threshold.** With a 100 fF hold capacitor at the selector's output, vth
  moved 4.6-6.4 mV peak to peak and up to 2.8 mV at the decision. Cause: the StrongARM kicks about
  0.4-0.6 fC onto inn each evaluation, mostly common mode. Fix: 500 fF; about 1 mV peak to peak
  and under 0.07 mV at the decision instant (benches/slicer_tran.sp at tt).
- **A bench line was read as a redirection.** `let errs = errs + (q < half)` in the control
  language wrote a stray file and error lines. Fix: the `lt`/`gt` operators.
- **A measure that finds nothing voided the run.** A clock-to-q measure on a slicer whose q did not
  toggle printed an error line. Fix: it runs only where q toggled, so a wrong decision is counted
  as a decision error instead.

## Measurements and runner
- **Eye widths one grid step short** (0.7903 UI measured against 0.792 UI by hand, in the test of
  a synthetic eye). Cause: the folding grid stopped one step short of 1 UI. Fix: the grid holds
  both 0 and 1 UI, joined with a zero-length step.
- **`linearize` hid an early stop.** A run that stopped at 1.2 ns of 2 ns gave a linearized file
  ending at 2 ns, padded. Fix: the runner takes the end time only from files written before the
  first `linearize`.
- **A `.spiceinit` in the deck's folder shadowed signoff's.** ngspice reads the deck folder's file
  first. Fix: the runner refuses two different start-up files.

## Lane and its benches
- **The transmit path's operating point failed.** `benches/driver.sp` stopped at "Transient op
  failed, timestep too small" after gmin and source stepping (singular matrix at a gate of the
  driver's code steering), with its ground a net tied to node 0 by a 0 V source and again with
  node 0 itself. Fix: as in the lane, the supplies and code bits rise from 0 V over 200 ps and
  the transient starts from all nodes at 0 V (`uic`).
- **The lane timed out at 40 minutes** (signoff sim lane at tt), and the pi bench at 30. Cause,
  found with ngspice's `rusage` on pieces of the lane: the kit cells of the bench
  (BUFx4_ASAP7_75t_R, BUFx2_ASAP7_75t_R) in the kit's netlist hold their layout's R and C,
  resistors of 0.05 to 20 ohm between nodes of 0.0003 to 0.1 fF; with KLU ngspice iterated about
  14 times a time point on 16 such cells (2 ns in 25 s). Fix: `tools/kitcells.py` writes a C-only
  netlist of each (the kit's transistors and all its extracted capacitance, the resistance
  joined), named by `[[cell]] netlist` in `signoff/ebb_quad.toml`: 4.6 s for the same 2 ns.
  With those, a time point of the lane costs about 3 iterations, most of it in the BSIM-CMG
  devices' load; the largest step went from 1 to 5 ps after a comparison (`docs/runs.md`).
- **The thresholds had not settled when the PRBS arrived.** The first short lane started from
  0 V (`uic`) and its thresholds were at 15 to 53 mV at 9 ns, against 75, 150 and 225 mV: the
  selectors' 500 fF hold capacitors charge through their pass gates with time constants of tens
  of ns. Fix: a run of the threshold path alone (ladder and six selectors at the lane's codes)
  gives its operating point, and the lane's transient starts from it on the taps and the
  thresholds (`.ic`), as a receiver powered long before would; nothing holds them after t = 0.
- **The pi bench timed out (over 30 minutes at tt).** Cause: 64 transients of 2.5 ns, one per
  code, 160 ns in all. Fix: one transient of 39 ns in which the bench's code sources step the
  code live from 0 to 63 and back to 0 (as the training does), KLU, and a post script that reads
  the last settled period of each code: 7 min 16 s at tt.
- **A live code step takes WCK periods to settle, a quadrant change longer.** ckdrv's AC
  coupling moves the edge by up to 0.46 ps at the first edge after a one-code step, and by 1.3 ps
  600 ps after a change of quadrant. Fix: each code is held 2 WCK periods and one LSB (6 periods
  at a quadrant's first code) and read in its last period; against codes held 4 ns, the steps
  read within 0.05 LSB. The static 2.5 ns runs of the first bench were not quite settled either.
- **Wire loads of the WCK path disagreed between the lane and the pi bench.** The 4 GHz nets
  between wckbuf, pi and ckdrv carried local-net loads, while the bench scaled ck's load by
  wire_wck_scale. Fix: those nets are clock nets of the WCK path in both, `{wire_clk*cap_scale*
  wire_wck_scale}`; ck and ckb carry `{wire_clk*cap_scale}` as in rx.

- **The lane's DC operating point failed, and its transient operating point at 20 ps for one
  start.** To start the lane's segments from an operating point instead of a ramped 40 UI
  prefix, `op` on the whole lane at tt (its codes, supplies at vdd) failed under KLU and under
  the sparse solver, through gmin and source stepping, with `rshunt` 1e12 and 1e9 ohm and gmin
  1e-10 added, and with the bench's clocks at t = 0 in their steady state (at 0 V all four
  serialiser phases left the mux4's shared node undriven): singular matrices at the s2d's inner
  nodes, a StrongARM's tail, the ctle's off device and NaN in the kit cells. Fix: ngspice's
  transient operating point (`optran 0 0 0 STEP 5n 0`: the circuit with every source at its
  t = 0 value, run 5 ns) finds it; the clocks' sources are written in their steady state from
  t = 0 (one period repeated) so that the operating point has the serialisers' windows driven.
  At a step of 20 ps it failed ("Transient op failed, timestep too small", NaN in the kit
  cells) for the segment that starts at level 1 and not for the one at level 0; at 10 ps and
  at 5 ps both pass (runs Q1 and Q5 of docs/runs.md, tt). The bench runs it at 10 ps and tries 5 ps when
  it fails.

## Driver
- **The first UI after a full-scale step is low at de-emphasis code 0** (`signoff sim
  signoff/ebb_quad.toml driver --corner tt`, 2026-12-18: -1.55 dB against 0 +- 0.5 dB; code 7
  gives 4.10 dB against at least 6 dB). The pad reaches 84 % of its settled swing half a UI after
  its crossing: the pad's edge is slower than the de-emphasis measure allows. The likely
  causes, not yet separated by a run, are the pad switches' drain capacitance (2550 fins of pad
  switches on the pad's 25 ohm) and the pre-drivers' 500 ohm pull-ups on the switch gates. Not
  fixed yet: the rows stay on
  `signoff/pending`; the fix is in the driver's sizes (smaller pad switches with a lower tail
  node, or stronger pull-ups), after the lane carries data.
  (Separated since by `benches/drv_step.sp`: neither; the channel's near end, below.)
- **The interpolator's start-up was not settled at ss.** With the first code change at 2.8 ns,
  `signoff sim signoff/ebb_quad.toml pi --corner ss` read code 0 0.92 ps apart at the start and
  at the end, and with wire_wck_scale = 2 the post script refused the run (the period before the
  measured one 0.28 LSB away, over its 0.25 LSB bound). Fix: the first change at 3.8 ns, four
  WCK periods later (the same phase against ck).
- **The lane stopped at ff with "Timestep too small"** at 4.7575 ns, trouble at a WCK input
  (`signoff sim signoff/ebb_quad.toml lane --corner ff`, 5 ps step). The same deck cut to 5.5 ns
  stopped at the same instant with and without KLU, with `gmin=1e-11` too, and earlier with
  `method=gear`; at 4, 3 and 2 ps it passed, 4 ps at about the cost of 5 ps. Fix: the lane runs
  at 4 ps at every corner; a deck that ngspice stops so all the same is run again at 2 ps, with
  the failed run's log kept and its failure on stderr (which voids a signoff run), and the step
  used is printed (`tstep_ps`); any other failure fails the bench.
- **The pad's slow step is not in the s2d or the pre-drivers' pull-ups** (three attempts at ss,
  each `signoff sim signoff/ebb_quad.toml driver --corner ss` in a copy of the project with one
  change, 2026-12-19; "Runs behind the figures", Driver attempts): the s2d's devices doubled, the
  pull-ups at 300 ohm in place of 500, and both, moved de-emphasis at code 0 from -3.13 dB to
  -3.15, -2.97 and -2.98 dB and at code 7 from 1.15 dB to 1.13, 1.33 and 1.32 dB. None was kept.
- **The driver bench measured its step before the tail bias had settled.** Waveforms of the
  bench at code 0 (a copy of `benches/driver.sp` writing v(pad), the driver's vbp and tail
  nodes, `signoff sim` at tt and ss): the pad's edge takes about 20 ps, but then the pad creeps
  from 0.26 to 0.31 V over 1.5 ns at tt, and vbp drifts from 0.322 to 0.300 V over the same
  time, before and after the step alike: the bias from the ramped start settles with a time
  constant of about 0.7 ns (400 fF of decoupling and the tails' gates on the reference diode),
  and the bench stepped at 2 ns (12 UI of symbol 0, cut from 24 UI to save time). Fix: 36 UI
  (4.5 ns) of symbol 0 before the step, and the lane's settling prefix from 16 to 40 UI. Since
  "Cost of CI, third cut" (docs/runs.md) each code starts from ngspice's transient operating
  point (4.2 ns with the supplies and code bits at their levels and the clocks running) and
  holds symbol 0 for 0.8 ns more: 5.0 ns before the step, as before, for half the iterations
  (runs C3D17 .. C3D19: codes 0 and 7 within 0.008 dB of the ramped start at every corner).
- **Found and not fixed: the code-7 low level still falls when the step comes.** A run of
  the ramped deck held 72 UI at symbol 0 (C3D5, tt) shows the pad's low level at code 7 still
  falling by about 0.3 mV/ns at 5 ns (0.1304 V at 4 ns, 0.1287 V at 9.5 ns), though the tail
  bias has settled by 6 ns; the likely cause is the channel's skin-effect branches (the
  slowest L/R about 16 ns), not yet shown by a run of its own. Read at a settled level, code 7
  would give about 8.42 dB at tt against the row's 8.47 dB, far above the 6 dB limit; the
  bench keeps its 5.0 ns so that its figures stay those of the runs behind the table.

- **The code-0 de-emphasis at the pad is the channel's near end, not the driver.** The bench
  `drv_step` (`benches/drv_step.sp`: the driver bench's stimulus, the pad into an ideal
  25 ohm || 200 fF or into the channel; "Runs behind the figures", Driver attempts) read code 0 at -0.09 dB
  (tt) and -0.13 dB (ss) into the ideal load and -0.96 and -1.61 dB into the channel, with the
  same driver and the same run; vbp moved by at most 2.7 mV at the step and the pad into the
  ideal load held within 0.1 % from 250 ps to 1 ns after its edge. Cause: the pad sees the
  controller package's 45 ohm for the first UI (50 || 45 ohm) and, settled, the line's DC
  resistance and the far end's 50 ohm {50*res_scale} (50 || 53.5 ohm at tt; at ss the far end's
  60 ohm, at ff its 40 ohm). An ideal current step through the channel's own equations
  (`python3 channel/nearend.py`) reads -0.95 (tt), -1.65 (ss) and -0.21 dB (ff), the bench's
  figures within 0.05 dB. Fix: none in the driver. A stiffer bias moved code 0 by 0.04 dB at ss
  (attempt A), and a fixed post-tap current at code 0 can't hold all corners: one unit (the
  17-unit driver's code 1) reads -0.29, -0.93 and +0.38 dB at tt, ss, ff, two units +0.39,
  -0.25 and +1.05 dB: one code's figures span 1.3 dB between ss and ff (the channel's term
  alone 1.44 dB), more than the row's 1 dB window. `deemph_off` stays on `signoff/pending` as out of the driver's reach while the row
  is read at the pad with the channel attached.
- **Code 7 read 5.10 dB at ss against at least 6 dB** (the same bench, 19 tail units a rail,
  7/19 on the post tap at code 7: 6.60 dB into the ideal load). Cause: the channel's near end
  takes 1.5 dB at ss from every code (above), and the top levels' compression 0.5 dB. Fix:
  17 units a rail (10 main-only, 7 steerable, 44 and 22 fins a unit), 7/17 on the post tap at
  code 7: 8.47, 7.12 and 9.42 dB at tt, ss, ff; the code's steps are coarser (code 4 puts 0.24
  of the current on the post tap, against 0.21 before).

## Serialiser and s2d (block benches)
- **The s2d's outputs rise in 43 to 45 ps and fall in 26 to 27 ps** into their real pre-driver
  (`benches/s2d_tran.sp` at tt), with the crossings up to 10 ps apart and a duty of 54.7 %
  from a 51 % input. The pre-driver restores 17 to 20 ps edges, so it costs delay and duty; not
  changed yet (doubling the s2d did not move the driver's de-emphasis, above).
  Trials at tt (2026-12-19, "Runs behind the figures", s2d trials): a stronger output PMOS
  alone (5 fins) gave 30/22 ps edges but 17.75 ps of skew and 57.6 % duty, since the first
  stage's rising edges are the slow ones; larger devices throughout (output 4/5, first inverter
  3/4, pass gate 3/4) gave 28/19 ps edges at the same skew and duty (10.75 ps, 54.8 %) but 1.75
  times the load on the serialiser's output. Not changed: that needs the mux4's output stage
  resized and the driver and lane runs again.
- **The s2d and mux4 benches loaded the s2d with 1 fF** for the pre-driver's input, which draws
  about 6.6 fF. Fix: both benches load it with the real next stages (pre-driver and driver).
- **A measurement window too short for the real load** cut every s2d edge. Fix: 120 ps, and a
  window that does not hold its whole edge prints an error line.
- **The mux4 bench's clock power read about 0**: an ideal source behind 100 ohm takes back on the
  falling edge what it gave on the rising one. Fix: vdd times the clock's charge a period. Its
  power figures had been printed after `linearize`, where the vectors no longer exist; fixed.

## Logic (RTL, its benches)
- **The first RTL was 29,296 cells in a generic yosys synthesis** (`synth -top ebb_quad_top
  -flatten`, 2026-12-19; 26k on the ASAP7 cells): each of the 8 lanes had its own training
  datapath (1,942 ASAP7 cells a lane, 204 flip-flops) and the register block's read-back used
  variable part-selects that yosys builds as shifters. Fix: one training datapath
  (`ebb_train_alu`) time-shared by the lanes, their search registers in a ring that turns by
  one lane a word clock (`ebb_train_lanes`), the schedule's apply and eval held for bursts of 8
  word clocks; the read-back selects a lane with a one-hot AND-OR. Then 13,972 ASAP7 cells.
- **The ring cost one inverter a flip-flop.** The kit's flip-flops with reset
  (`DFFASRHQNx1`) have an inverting output only, so a flip-flop that feeds the next one straight
  needs an inverter (1,694 inverters in `ebb_train_lanes`). Fix: odd places of the ring hold
  their record inverted, so each place takes the next one's QN as it is (628 inverters left).
  With the slicer counts cut from 8 to 6 bits: 13,299 cells, of which 1,066 are the buffers
  that abc puts on flip-flop-to-flip-flop wires (`make rtl-cells`).
- **Icarus 13 rejected a loop index into a multi-dimensional packed array or a packed struct's
  member** ("A reference to a net or variable (`k') is not allowed in a constant expression",
  and an assertion in `elab_lval.cc`), which Verilator and yosys-slang read. Fix: the per-slicer
  and per-lane fields are flat vectors indexed by `[W*k +: W]`, and structs are read and written
  whole through a local variable.
- **The acquisition at nominal thresholds chose a PI code outside the eye** (logic bench,
  `train_tt`, synthetic parameters, lane 0: PI 52 against the model's runs 28..36 and 60..4;
  the lane then timed out in the trim). It kept the PI point with the fewest middle-slicer
  errors; that lane's middle slicer on ck sat 10 codes from its sub-eye at code 16, so its
  count was high at every PI code and its minimum fell anywhere. Fix: a two-dimensional
  acquisition, 4 PI points over one UI each with a threshold grid shared by the six slicers,
  scored by open sub-eyes.
- **The first PI pass timed the lane out when the acquisition left it at an eye's edge**
  (`train_tt`, lane 3: an eye 8 PI codes wide, the acquisition's points 8 codes apart, PI 0 at
  the edge where the high slicer had no open code). The pass asked every slicer to be open, so
  no PI code was. Fix: the pass asks the slicers that the threshold pass before it found open;
  the final PI pass still needs all six through the threshold pass after it.
- **The threshold grid 3, 7, .., 31 missed a run of open codes in 0..2** (`skew`, lane 3, the
  high slicer on ck: the model's centre at code 0). Fix: 9 grid points, 0, 4, .., 28, 31, so that
  both ends are probed.
- Open: with slicer noise a run of error-free codes shrinks at both ends and its middle stays;
  a run cut by the end of the code range shrinks at one end only, so its middle moves by half
  the shrink (seen once at 2 codes before the grid change: lane 7, slicer 2, trained 2 against
  the model's 4). The bench's cases met 1 code after it.
- **train_ss trained a threshold 2 codes off the model's centre** (`python3 rtl/tb/logic/run.py
  --cases train_ss`, ss, 2026-12-19: lane 0, slicer 4 at 14 against 16; runs H1 and H1t of "Runs
  behind the figures", section "Logic on the characterised model: the final threshold pass").
  Cause: the final threshold pass took a code as open only at 0 errors in its window. Under
  2 mV of slicer noise (a code is 2.45 mV at ss) the edge with many samples near it shuts a code
  or two early, and a grid point inside the run shut by a single error (code 20, where the
  model's windows are error-free in 200 of 200) leaves only the 3 codes above the last open
  point to the halving, so the run's top came out at 18 or 19 against the noiseless 22. Fix: the
  final pass (T3) alone takes a slicer as open at up to 1 error in a window (`FinalMaxErrs`),
  with the same probes and windows: train_ss, train_tt and train_ff pass with threshold error 1
  (run H4), and the word clocks are unchanged (46,408, 46,402, 46,507; worst case 47,446).
- Open: on the model alone (run H2, threshold settling left out) a training at tt would still
  miss by 2 codes on some slicer about once in 10 seeds, mostly where a run is cut by the end of
  the code range (lane 5, slicer 2). Also open, read from the files and not run: the threshold
  waits are sized for an 18 ns selector (the RTL header), while `model/params/ss.json` has
  `vsel.tau_s` = 25.8 ns, so at ss a 4-code step would have about 4 exp(-67/25.8) = 0.3 codes left when its window opens.
- **A shared logic binary that was no Verilator build** (`signoff sim ... model --corner tt`,
  2026-12-19, before Q3 of "Runs behind the figures"): the training stopped at "Exec format
  error". Cause: a first draft of the shared build's tests took the real build/logic_bin as
  their default folder (a default argument bound when run.py was loaded, before the tests
  pointed it elsewhere) and wrote a stand-in binary with a matching stamp; `make logic-bin` then
  kept that file, since make relinks only a binary older than its objects. Fix: the folder is
  read when a function is called, and `--build-shared` builds from an empty folder; a test
  checks that an older build's files are gone.
## Model
- **The margin search found crossings of 1e-12 that were not there.** The error rate against
  phase, computed on a 0.5 ps grid, was put onto a finer grid for the jitter's convolution by a
  cubic spline through log10(rate); where the rate fell to 0 or to the series' rounding (1e-16)
  the spline rang between grid points, and on the two-tap known-answer case
  (tests/test_model_ser.py, `python3 -m pytest tests/test_model_ser.py`, 2026-12-19) the left
  crossing came out 4 ps from the enumerated one. Fix: the rate floored at 1e-20 and interpolated
  as a Gaussian tail, sqrt(-2 ln rate), by a monotone cubic (PCHIP); the crossing then lies within
  0.05 ps of the enumerated one (the test's bound). The first comparison also used scipy's
  brentq with its default xtol of 2e-12, which in seconds is 2 ps; the test gives xtol in seconds.
- **BLAS threads slowed the model's long runs** on this shared machine: a 8192 x 60 by 60 x 16
  product took about 10 ms with OpenBLAS's threads and 1 ms on one (2026-12-19, `make
  bench-model` drafts). Fix: bench_speed.py and report.py set OPENBLAS_NUM_THREADS=1 before numpy
  is imported (one core, as the benchmark states).
## Characterisation for the model (model/characterise/)
Decks written by model/characterise/'s functions at tt, run by hand with ngspice in
build/dev/ (not committed) while designing, and then through `signoff sim
benches/characterise.toml characterise`, 2026-12-19 (docs/runs.md, "Characterisation for the
model").
- **Every `op` started cold.** After `alter`, ngspice's `op` starts from its junction
  initialisation, not from the last answer: about 160 Newton iterations on the pre-drivers and
  the driver (direct iteration fails, dynamic gmin stepping converges), 0.6 s an op with the
  channel, and the same count for an op run twice on the same circuit. A DC sweep that moves a
  tap input or a code bit in one step failed its warm start (643 iterations for 2 points), and a
  pseudo-transient of held states (1 us a state, LTE off) stopped with "Timestep too small" at
  the first change of a code bit. Fix: nodesets near the answer, predicted for each (symbol,
  previous, de-emphasis) from a calibration op at the corner: 6 to 13 iterations an op.
- **Sixteen copies in one deck were fifty times slower a Newton iteration**, not sixteen (75 s
  for the 400 ops of one de-emphasis code, against 0.57 s for 25 ops of one copy): ngspice's
  matrix reordering and its clearing of the nodesets' rows grow faster than the circuit. Fix:
  one copy a deck, 129 decks.
- **A 2 fs transient from rest closed each DC deck** (the runner checks a transient's end time)
  and cost 0.12 s of a deck's 0.7 s. Fix: the runner's `run_ngspice_ops`, which checks that the
  control script printed its last line, a marker, and has no error line.
- **`echo` prints six significant digits**: 0.19422 V. Fix: the pads are echoed in uV.
- **The whole transmit path's operating point failed** (analog/tx.sp with kit cells, the
  channel and six slicers in reset, clocks at their t = 0 levels): with all clocks low, gmin
  stepping failed and source stepping converged after 59 s; with the clocks in window 3 (ck180 and
  ck270 high, so that every mux4 drives its inner node), source stepping failed too after 315 s.
  With all clocks low the post rails' muxes leave their inner node floating. Fix: the step's
  transient starts (uic) from the node voltages of an op of the DC path at symbol 0 (.ic), the
  serialisers', s2d's, kit cells' and slicers' nets at their static levels, the clocks in
  window 3; after 1 ns of symbol 0 the pads sit within 0.02 mV (tt) and 0.19 mV (ss) of the DC
  table's levels (runs K1, K2 of docs/runs.md).
- **At ss the driver pad sat 1.2 mV off its level after that 1 ns** (the first cut of the .ic
  start): the kit cells' inner nodes, which the .ic left at 0 V, pulsed the streams high at the
  start, the open window passed them, the pad rose to 130 mV 100 ps after the start, and the
  driver's tail bias had not recovered by the step. Fix: the kit cells' inner nodes and the mux4
  stacks' nodes at their static levels, and the path's values from an op of the DC path at the
  step's start state in place of predicted ones.
- **The transistor step ended short of the DC table**: 0.975 at the DRAM pad and 1.018 at the
  driver pad 4 ns after the step at tt. The channel's own equations give the same (0.978 and
  1.020 at 4 ns, 0.994 at 12 ns, 0.998 at 20 ns): its skin and dielectric branches settle over
  tens of ns. Fix: the run's samples to 2.5 ns, then the channel's linear tail to 12 ns, scaled
  to meet the run and to end where the DC table's level is.
- **One WCK period a code read the quadrant entries 0.11 LSB off the pi bench** (codes 0..63,
  a period and one LSB a code, four at a quadrant's first code): the phase lags the stepped code
  by up to 0.44 ps at codes 14 and 15 and catches up in the long dwell. Fix: two periods and one
  LSB as the pi bench (its lag, within 0.035 ps of it at every code), over one quadrant only.
- **The start-up left ckb 0.31 ps from settled** (code 0 held 10 periods from the .ic release;
  ck within 0.03 ps). Fix: code 0's phases from code 16's long dwell, a quarter period earlier.
- **At ss the PI's symmetry check failed**: code 17 sat 1.88 ps from code 1 plus a quarter
  period with 8 periods of start-up (ckdrv's first edges come four periods after the release
  at ss, and code 1 still moved 1.4 ps in its dwell), and code 16's fourth period after the
  change of quadrant still moved 0.46 ps. Fix: the pi bench's 14 periods of start-up and 6 at
  code 16.
- **The first aperture sweep did not bracket the flip**: the slicer input crosses its threshold
  3.5 ps after its source's 50 % point (25 ohm into 200 fF), and the decision flips 14 ps after
  ck, at the sweep's end. Fix: offsets 0 to 28 ps after the clock's edge as the input sees it.
- **A slicer decided 0 with its input held 1 mV above its threshold** in the first cycles after
  the .ic release, and the threshold node behind 20 kohm and 500 fF moved by up to 0.85 mV with
  the kickback. Fix: the check holds 2 mV, in two cycles after the sweep.

## Model
- **The margin search found crossings of 1e-12 that were not there.** The error rate against
  phase, computed on a 0.5 ps grid, was put onto a finer grid for the jitter's convolution by a
  cubic spline through log10(rate); where the rate fell to 0 or to the series' rounding (1e-16)
  the spline rang between grid points, and on the two-tap known-answer case
  (tests/test_model_ser.py, `python3 -m pytest tests/test_model_ser.py`, 2026-12-19) the left
  crossing came out 4 ps from the enumerated one. Fix: the rate floored at 1e-20 and interpolated
  as a Gaussian tail, sqrt(-2 ln rate), by a monotone cubic (PCHIP); the crossing then lies within
  0.05 ps of the enumerated one (the test's bound). The first comparison also used scipy's
  brentq with its default xtol of 2e-12, which in seconds is 2 ps; the test gives xtol in seconds.
- **BLAS threads slowed the model's long runs** on this shared machine: a 8192 x 60 by 60 x 16
  product took about 10 ms with OpenBLAS's threads and 1 ms on one (2026-12-19, `make
  bench-model` drafts). Fix: bench_speed.py and report.py set OPENBLAS_NUM_THREADS=1 before numpy
  is imported (one core, as the benchmark states).

## Model bench and its fault
- **The characterisation refused a driver whose levels fell together** (fault_circuit_model, the
  MSB legs sized as the LSB legs: `signoff sim signoff/ebb_quad.toml model --corner tt` in a
  copy of the project with the patch applied, 2026-12-19): the DC table's check stopped the bench
  with "at de-emphasis 0 the levels do not rise with the symbol", an exit of 1, which signoff
  counts as a crash and not as a caught fault. Cause: the check took the levels' order, a
  property of the design, for a sign of a failed measurement. Fix: the check refuses only what
  no measurement of a driver gives (a gap, a level out of range, the DRAM pad above the driver
  pad); the model takes the table as it is, and its eye and the training judge it.
- **The lane bench folded both clocks' symbols into one eye.** Each clock's three slicers see
  only the symbols that its edges sample, but the bench folded every UI against each clock's
  thresholds, so a sub-eye that only the other clock sees counted against both. Fix: the
  bench folds, for each clock, the symbols of the parity that its edges fall in
  (`measure.subeyes(..., parity=)`, `lane.clock_parity`), with tests of both parities.
- **The training's threshold centring misses by 2 codes at ss** (the model bench at ss, B2, and
  the logic bench's case train_ss on the committed parameter files, G3; docs/runs.md, "The loop
  closed"): lane 0's slicer 4 lands at code 14 against the model's noiseless centre 16. Cause:
  the RTL takes the middle of a slicer's run of error-free codes under 2 mV of noise and a
  finite count window, and an edge with many samples near it closes earlier than a sparse one.
  Fix: the final threshold pass takes a slicer as open at one error or none in its window (the
  RTL's FinalMaxErrs; "Logic" above and docs/runs.md H1..H5): 1 code at ss (B6), 9 of 9 cases.
- **The model's sub-eye is 26 % above the transistors' at ss** (lane bench at ss, L9: 28.1 mV
  against 22.2 mV; 4.4 % at tt). Not separated yet by a run: the model composes one normalised
  step of the driver into the channel with its DC levels, and at ss the transistor path has
  the least headroom. agree_height stays on the pending list.
- **Open: the threshold waits may be short at ss.** The RTL waits for a threshold selector of
  18 ns (the top's header), while the characterisation at ss gives 25.8 ns (`model/params/ss.json`,
  vsel.tau_s; K5): a 4-code step would be about 0.3 codes short of settled when its count
  window opens. Read from the files, not tested by a run; the model bench at ss (B6) trains
  with the model's own 25.8 ns settling and is the run that would show it.
- **Open: the behavioural stand-in lane's 0 dB run fails its RLM** (`benches/lane.py
  --behavioural --codes tests/cases/lane_codes.toml` through a private configuration at tt,
  2026-12-19): the linearity pattern's levels come out one hold off (0.100, 0.207, 0.315,
  0.022 V), so the RLM refuses them; the main run's analysis of the same stand-in passed. The
  stand-in is no design and no row uses it; the transistor lanes' 0 dB runs (L8, L9, L10) read
  their holds right. Not fixed.

## Receive equaliser (analog/ctle.sp, benches/ctle.sp)
Met on the way to the equaliser between the DRAM pad and the slicers (2026-12-19). The scratch
runs named here were decks and scripts of its prototype under build/ (not committed); the
figures of the block as committed are in its header and in docs/runs.md (X1 ..).
- **The slicers' kickback moved their thresholds on the equaliser's output.** With a first cut
  whose output was a 2.4 .. 2.7 kohm load to vss (about 8 fF on the node), six slicers clocked
  on it decided -49, -25 and +5 mV away from its DC level at 0.1, 0.2 and 0.3 V (tt; a ramp
  through the block into the slicers), and slin carried spikes of 30 mV at every clock edge.
  Cause: each StrongARM kicks its input when its tail rises, three at a time, and on the pad
  those charges met 200 fF behind 25 ohm. Fix: a 700 ohm load with 30 fF of its own: -6.7,
  -4.8, +0.4 mV at tt (-10.9 .. +0.6 mV at ff), 6.6 mV peak to peak on slin (X9). The rest is
  left to the threshold training, as the slicers' offsets are.
- **A load of 700 ohm left the simple pair no gain.** With the reference device's drain straight
  into the load, the gain is RL/(Rdeg + 1/gm_in + 1/gm_ref), and the load's current is out/RL,
  which swings about 7:1 between the outer levels, so 1/gm_ref swings with it. Fix: the current
  chain (an NMOS diode with a loop-set sink at the reference device's drain, a 1:1 NMOS mirror, a
  1:8 cascoded PMOS mirror into the load): the pair's current moves by about +-25 % and the
  mirrors give the gain.
- **The output mirror bent the top level.** Without a cascode, the output device's Vsd moved by
  0.3 V with the output, and its drain-induced barrier lowering compressed the top (RLM 0.84 at
  tt). Fix: a low-voltage cascode mirror; its first cut had an 8-fin input starved at the top
  (the diode node down to 0.15 V) and a cascode gate too low at ss (the cascode in triode at the
  top level); 16 fins and a gate at 0.26 of vdd.
- **The common-mode loop missed its target by 14 .. 25 mV at ss.** Cause: the 16-fin sink needed
  0.33 V on its gates, where the OTA's output device sat 0.08 V under its tail, in triode. Fix: a
  48-fin sink (0.23 V) and an lvt OTA pair (the tail 0.49 V).
- **The main path stood 7 .. 15 mV off the replica.** Cause: the replica had no in side, and the
  main pair's in-side device, its drain at vss, sees another Vsd than the reference device, so a
  pad at the reference did not balance the pair. Fix: the replica holds a 1/16 copy of the in
  side with its input at the reference; the main output then sits within 4 mV of the replica's
  at every corner.
- **The bias did not start.** With a 1 Mohm start-up resistor the constant-gm reference took
  10 ns and more from the lane bench's start (the supply ramped over 200 ps, all nodes at 0 V):
  the decoupling of vbp to vdd lifts vbp with the supply into the state of no current. Fix: a
  2-fin lvt device from vbp to nb, on only in that state (0.2 uA in the working state at tt); the
  block is within 3 mV of its final output by 4 ns.
- **The loop rang at ff** with 30 fF on its dominant node; 70 fF with a 4-fin OTA tail settles a
  kick in about 0.6 ns at tt, ss and ff.
- **The bench's post script refused ss and ff.** Its DC sweep drove the pad through the line's
  50 ohm into the termination {50*res_scale}, so the pad reached only 267 mV at ff (and the AC's
  operating point was not 150 mV off tt). Fix: the source's levels scaled by 1 + 1/res_scale and
  the sweep to 0.8 V; the levels are read against v(pad) itself. A second slip in the same script:
  the pad stood 1 nV above 0 V at a source of 0 V (leakage), outside its first tolerance of 1 nV;
  1 uV now.
- **The slicer bench erred on the equaliser's impedance.** benches/slicer_tran.sp with its input
  behind 700 ohm into 30 fF gave 12 of 72 decisions wrong, each a -3 mV sample: that source
  settles a 0.25 V swing too slowly for +-3 mV (by estimate). The bench went back to its stiff
  source; the equaliser's bench measures the kickback (X5).
- **Open: the ss corner's eye.** A linear estimate of the lane with this block (the model's ss
  pad step through its AC response, docs/runs.md X12) gives at most 39.9 mV and 0.049 UI at
  +-15 mV at ss, against 69.7 mV and 0.309 UI at tt: at ss the boost peaks at 2.3 GHz with
  10.2 GHz of bandwidth (X10). A fixed design that meets 0.30 UI at ss needs more boost there, or
  a boost code; not tried.
- **Open: peaking and gain over skewed corners.** Over res_scale 0.8/1.2 against cap_scale
  0.9/1.1, 0.665/0.735 V and 0/105 C at each process (X6), the peaking spans 3.55 .. 8.81 dB and
  the DC gain -1.87 .. +2.53 dB: the zero moves with R x C by -28 .. +32 %, and at low
  res_scale the constant-gm bias raises the currents into the 0.665 V stack. At the three corners
  of the specification's table the block holds 4.8 .. 5.9 dB and +0.26 .. +1.87 dB (X9 .. X11).
  Not fixed; a peaking code (switched degeneration capacitors) would need a register and a
  training step in the logic, and was not started.

### The peaking code (ctle v3, pk0 pk1)
Met while the equaliser got its 2-bit peaking code (2026-12-19). Scratch runs: the bench's deck
without its transient under build/ (not committed), the same operating point, AC and DC sweeps as
benches/ctle.sp; the committed block's figures are in its header and docs/runs.md (X14 ..).
- **Switched degeneration capacitors moved the reset code at ss.** The first cut (commit "ctle:
  peaking code pins (first cut)") split Cdeg into 26 fF fixed and 23 + 30 fF, each in series with
  a transmission gate between s1 and s2 (12 + 12 fins). At code 1 the gate that is on puts its
  resistance in series with its capacitor, and the one that is off hangs its junctions on s1 and
  s2: ss gave 4.31 dB at 4 GHz against the fixed design's 4.83, with 9.4 GHz of bandwidth
  against 10.2, while ff gained 0.2 dB; 24 and 48 fins (more junction) and 12 fins at other
  fixed shares did not bring all three corners within 0.3 dB. Fix: the code switches the load
  capacitance instead, with NMOS switches to vss (full gate drive, no junction on the signal
  path's inner nodes): code 1 within 0.1 dB at tt, ss, ff.
- **More boost from the degeneration closed the slow corner's eye.** With the switched Cdeg, codes
  2 and 3 (54 and 77 fF, on a fixed 24 fF) raised the peaking at 4 GHz at ss to 4.3 and 5.2 dB but moved the peak
  from 2.2 to 2.0 GHz, and the linear estimate's smallest sub-eye at ss fell from 37.4 mV to
  33.1 and 21.8 mV, 0 UI wide. Cause: at ss the load's pole (Rload 840 ohm with about 44 fF,
  near 4.3 GHz) turns the boost down, and a larger Cdeg only lowers the zero. Fix: codes 2 and 3
  take load capacitance away (17 and 5 fF): the peak moves to 2.4 and 4.4 GHz at ss and the
  estimate's sub-eye opens to 47.2 and 50.7 mV, 0.164 and 0.158 UI (X18).
- **A resistance in series with the load capacitance costs boost.** 300 ohm in series with 24 of
  the 30 fF lowered the gain at 4 GHz at ss by 0.44 dB (1 kohm: 0.72 dB), not raised it as a
  lone RC load would: the output node's phase reaches the inner loop below (vpc, the replica).
  Fix: 48-fin switches on the two shares that are on at code 1.
- **Open: the common-mode loop resonates at ff, 105 C with res_scale 1.2 and 0.735 V.** The AC
  from the pad to slin there has a peak of 19.8 dB at 4.8 GHz (cap_scale 0.9) and 9.1 dB at
  4.2 GHz (1.1) on the fixed design, and on this one 19.6 dB at code 1 and 16.0 dB at code 0
  (cap_scale 0.9; scratch runs; the fixed design's 8.15 and 8.81 dB at 4 GHz in X6 are this
  peak's flank). Cause: the replica and its OTA form a loop that crosses unity near
  2 GHz by estimate (the OTA's gm over Ccm times the replica's gain from vbn to rep) with the replica's own
  poles at 5 .. 10 GHz; the signal reaches it through vref, vpc and vt (the main pair's and the
  cascodes' gate capacitance), rep swings up to 6 dB above the pad near 5 GHz, and vbn carries it
  back into the main sink Nmn_off. A 2 kohm zero in series with Ccm moved the peak to 11 GHz at
  tt. What fixes it: Ccm 140 fF (the peak there 6.3 dB at 2.9 GHz, no resonance), or an RC
  (10 kohm, 50 fF) between vbn and Nmn_off's gate (at cap_scale 1.1: 6.8 dB at 3.6 GHz); either also takes away the share of the
  loop's coupling in the nominal response: at code 1 the peaking at 4 GHz moves by +0.2, +0.3 and
  -0.74 dB at tt, ss, ff (Ccm 140 fF), outside the reset code's 0.3 dB of the fixed design, and a
  retune of Cdeg and Cload (45 .. 60 fF, 30 .. 42 fF with the RC) found no point within 0.3 dB at
  all three. Not taken: it changes the reset code's response that the calibrated figures (the
  model's characterisation, the trained codes) were made on.
- **Open: the bench's operating point failed at 4 of the 48 skewed corners** (X17: ss and ff
  with res_scale 1.2 at 0 C and 0.735 V, both cap_scales), where the fixed design's bench (X6) converged: ngspice reports a singular matrix
  at a slicer's NOR-latch node (the slicers are held in reset during the op), gmin and source
  stepping fail, and the run voids (the post script refuses it, so those corners carry no
  figure). The analyses after it converged in the same runs; without the deck's first op the ac's
  own operating point failed the same way (a scratch run). Not fixed; a nodeset of the decode's
  nodes was tried and not finished.


## Receive stage of the model (the CTLE)
- **The training through the receive equaliser ends in time-outs** (model bench, docs/runs.md,
  "Receive stage of the model", B7 .. B11): at tt 3 of 8 lanes end in done, at ss none, at ff 7;
  the others end in the lock or the trim time-out at the reset codes (level 2/3, de-emphasis 4)
  with their thresholds at code 31. Cause: through the ctle's peaking (5.6, 4.8, 5.9 dB at 4 GHz
  at tt, ss, ff) de-emphasis 4 equalises twice: the model's noiseless eye of a lane without
  offset opens over 3 PI codes at tt, 4 at ss and 8 at ff at de-emphasis 4 (15, 12 and 20 at
  de-emphasis 0), and its low and high thresholds sit at ladder codes 28 and 3 at tt, 30 and 1
  at ss, the ends of the +-40 mV windows, which the ladder centres on the ctle's levels for a
  pad at 0, 100, 200 and 300 mV (de-emphasis 0 and 1 give levels near those). A lane whose
  slicer offsets push a threshold past its window's end finds no open code at the reset codes
  and times out there. Fix: the logic's reset de-emphasis is 1 (LEVEL 0x0132, rtl/ebb_train_lanes.sv
  DeReset), near the de-emphasis at which the ladder's windows are centred; with it the training on
  the three parameter files of the equaliser (`python3 rtl/tb/logic/run.py --train
  model/params/C.json --ideal`, lanes of zero offset and skew) ends in done at tt, ss and ff in
  45,991, 46,009 and 45,931 word clocks, PI within 1 code and thresholds within 2 codes of the
  model's centre (runs E1 .. E3 of "Reset de-emphasis through the equaliser", docs/runs.md);
  de-emphasis 0 at reset gave the same (E4 .. E6). A re-centring of the ladder on the model's
  centres at de-emphasis 4 (146, 220, 292 mV) was tried first and left the trim's time-out at tt
  and ss (the lanes' thresholds at code 31 in the windows, the PI run too short at de-emphasis
  4): reverted, since the ladder is right for the de-emphasis that the trim ends at.
- **The model's form of the ctle misses its large falls** (K10): after a fall of three levels
  the model's slin sits 14 .. 24 mV below the transistor ctle's in the middle of the next UI.
  Cause: the model takes the ctle as its static curve and one linear step (its small-signal
  step, a 60 mV step fitted on both edges), and the ctle's fall through its current mirrors is
  slower for a large step than for a small one. A step of its own for rises and for falls did
  not help (the error grows with the step's size). Open: the smallest sub-eye came within 2 .. 7 %
  of the transistors' in K10 at de-emphasis 0 and 2; the lane bench's agreement rows judge it.
- **The characterisation's DC sweep of the ctle at peaking code 0 took a wrong point** (a scratch
  run at tt on ctle v2 with the first cut of the code pins, build/ctle_dev, not committed): at the
  sweep's step from a pad of 45 to 50 mV ngspice's DC iterations (limit itl2 = 50) did not
  converge, gmin and source stepping failed, and its fall-back, a transient operating point,
  gave a pad of 120 mV for a source that puts it at 50 mV; the curve then did not rise and the
  part stopped (a check that can't pass fails). Cause: the point needs more than 50 iterations
  from the one before. Fix: the ctle deck sets itl2 = 400 (model/characterise/ctle.py, ctle_deck);
  every point converged directly after it, at every code.
- **Open: the model's form still misses the ctle's large falls into the lowest level** (the lane
  runs L11 .. L13 against the model at code 1, docs/runs.md, "The receive stage at each peaking
  code", K11, K12): agree_height 26.9 % at ss (the specification's 20 %). On the transistor
  lane's own pad waveform at tt, the model's slin at the sampling instants errs by 11.7 mV rms,
  and mostly after a fall into level 0 (by -11.6, -20.4, -27.9 mV on average after a fall of
  one, two, three levels; under 4 mV after any fall into levels 1 and 2). No new form was fitted
  in this change: a term of each transition of the kind D(previous, symbol) r(t) fitted from a
  staircase of all twelve transitions in the characterisation's transient is the next step.
- **Open: the RLM at the driver pad misses at ff through the equaliser** (lane run L13: 0.907,
  trained and at de-emphasis 0, against 0.92; 0.959 and 0.931 before the equaliser, L10). The
  level trim maximises the smallest sub-eye at the slicer input, now the equaliser's output, and
  at ff picks level codes 4/3 (2/3 before), which suit the equaliser's own curve and space the
  driver pad's levels less evenly. Fixed with the peaking code's training in the order below:
  at ff the trim now keeps level 2/3 and peaking code 2, and the pad's RLM is 0.931 (L21).
- **The level trim with the peaking code first kept the reset code's neighbourhood** (lane runs
  L20, model runs E21 .. E25, 2026-12-19). With the peaking code searched before de-emphasis, at
  the reset de-emphasis 1, a stronger peaking code equalises twice and loses to the reset code;
  de-emphasis is then searched at peaking 1. At ff the trim kept level 4/3 at peaking 1 and the
  pad's RLM stayed at 0.907 (L20), and the model ranks de-emphasis 0 with peaking 2 above what
  was kept (E21, at tt). Fix: de-emphasis 0..3 first, then the peaking code (rtl/ebb_quad_top.sv,
  step 4): L21 meets the RLM rows at ff (0.931) and agree_height at ss (12.5 %), and misses
  subeye_height at ss by 0.5 mV (39.5 mV; 42.9 mV in L20).
- **Open: the trim's choice at tt narrows the sub-eye.** In either order, lane 0 of tt (zero
  offset and skew) keeps level 1/3, de-emphasis 1, peaking 1 (E24, E25), whose smallest sub-eye
  the model puts at 21 threshold codes at PI 1 against 25 for its best (peaking 2, de-emphasis 0,
  E21); the transistor lane's smallest sub-eye is 0.244 UI wide at +-15 mV (L21), against 0.319
  UI on level 4/3, de-emphasis 0 at the fixed equaliser (L11). The eight lanes of one circuit,
  apart only in the noise of their counts, keep different combinations (E24, E25): the trim's
  measure, a run of 2.6 mV threshold codes in 32-word windows under 2 mV rms of noise, ties many
  of them. A finer measure (longer windows in the trim, or the width in PI codes) costs training
  time, of which 2,718 word clocks are left in the worst case. Open.
- **The logic bench passed on the model's interim files only** (H18: 9 of 9 on parameter files
  whose peaking codes 0, 2, 3 were copies of code 1). On the files characterised at each code
  (K13 .. K15) its train_ss case misses by one threshold code (H20, H21), as the model bench at
  ss does (B31, B40, B42): logic_failures stands on the pending list with train_threshold.
- **The final threshold pass lands 2 codes from the model's centre at ff** (model bench B19, the
  logic bench's train_ff case, H7, H8; "Runs behind the figures", section "The final threshold
  pass at ff"). Two causes, separated slicer by slicer against the model's noiseless sub-eye at
  the trained PI code:
  1. The stream that the bench sends is not the pattern of the model's centre. The bench's lane
     sends the RTL's PRBS7 one word (8 symbols) later than the model's pattern of the seed
     "lane" that the centre is taken on (PRBS7 state 57 at the model's symbol 0, H11), so the
     neighbour's crosstalk falls on other symbols. At ff the low slicers' runs are cut by code 31
     and their lower edges move with it: lane 1, slicer 0 is open at 2 .. 30 on the stream sent
     and at 4 .. 31 on the model's pattern (centres 16 and 17), lane 0, slicer 3 at 1 .. 30 and
     3 .. 31 (15 and 17). Against the centre of the stream sent, every trained code of H8, H9,
     H10 and H13 is within 1 code at tt, ss and ff but one slicer of H10 at ss (FinalMaxErrs 0);
     against the model's centre, train_ff misses by 2 with every form of the final pass tried.
     Fix: the bench hands the model its first word in the word in which every lane sends the
     PRBS7's first word, so that the lanes are sent the model's own pattern from its symbol 0
     (rtl/tb/logic/bench.py, the Driver); it still prints the comparison with the stream sent
     (now the same). train_ff then passes with threshold error 1 (H17).
  2. The final pass's one error allowed (FinalMaxErrs 1) passed codes beyond an edge that a
     single pattern sets. On a run cut by the code range the other end can't move to match, so
     the middle moves by half: lane 1, slicer 0 trained lo 0 against 2 on the stream sent (H8);
     at the model's pattern, slicer 0 of lane 1 is shut at code 0 in 57 % of the windows at 1
     error allowed against 100 % at none (H15). Fix: T3 finds each edge by a ladder of 7 probes
     one code apart from 3 codes outside T2's edge inward, the edge the ladder's outer code
     plus its shut probes, so that the chance outcomes near an edge add up rather than one of
     them ending a halving (the RTL header, step 6). Replicated on the model word by word with
     the RTL's waits (H15: 30 noise draws a corner), the share of slicers more than 1 code from
     the noiseless centre of the stream they are sent, at the trained PI, fell from 0.76 %, 2.01 % and 0.49 %
     (tt, ss, ff) to 0.00 %, 0.49 % and 0.00 %; the logic bench: 8 of 9 cases, train_ff the miss
     of cause 1 (H12, H13, before the bench's fix). T3 takes 1,616 word clocks for 1,780 (worst
     case 47,282).
- **The final pass's ladders missed an edge that the final PI pass had moved** (E11, ss, the
  peaking code in the trim; "Runs behind the figures", section "The peaking code in the level
  trim"): lanes 0 and 4 ended in the eye time-out. T2 measured at the PI code before P1, and P1
  moved lane 4 from PI 1 to 63, where slicer 2's upper edge lies at 10 against T2's 14: the
  ladder from 3 codes outside T2's edge to 3 inside had no open probe. A first fix, the ladders
  from 2 codes outside to 4 inside and a slicer kept if one ladder had an open probe, ended E15
  in done on 8 of 8 lanes, but the model bench at ss (B31, the equaliser characterised at each
  peaking code) trained lane 2's slicer 1 at 13 against 11: at P1's code (6) its noiseless run is
  3 .. 20 and 7 .. 20 three codes later, so a lower ladder from 2 below T2's edge at an earlier
  code would be open at every probe and end 3 codes high (read from the model's runs, not
  traced; the run's trace was not kept).
  Tried and not kept: the trim keeping its best combination's runs, P1 on them and T2 after P1
  at P1's code, so that the ladders start from edges at their own PI code (commit 79698f1,
  reverted; 100 word clocks more). E18 (ss) then ended in done with threshold error 1, but the
  logic bench missed 3 of 9 cases (H19): train_tt and skew on lane 1, slicer 2 (17 against 19;
  noiseless run 6 .. 30 at the trained PI 28, 7 .. 31 at the model's 29) and train_ff on lane 5,
  slicer 5 (11 against 13; noiseless 1 .. 25). Both are the ladder placing a dense edge where a
  probe is open half the time, about a code inside the noiseless edge, plus a PI code one off
  the model's; in the replica of the pass at E19's codes (H15) lane 5's slicer 5 came out 12 in
  16 of 20 draws, 13 in 2 and 11 in 2. Open: B31's miss (the PI shift between T2 and T3) and
  the ladder's lean inward on dense edges; the schedule with T2 before P1 is kept (H18: 9 of 9).


## Cost of CI, third cut (docs/runs.md, "Cost of CI, third cut")
- **0.2 ps of PI phase turned the trim's choice at ff.** With the characterisation's PI part at
  a largest step of 3 ps and its step spliced at 1.75 ns (phases within 0.18 ps of 2 ps's,
  steps within 0.002, the model bench's own figures unchanged), CI run Z4's training of the
  lane of zero offset at ff kept level 4/3 instead of 2/3, and the transistor lane's RLM there
  read 0.907 against the row's 0.92 (both RLM rows failed). Cause: the level trim ranks its
  combinations by a noisy score that ties them (the trim's open points, Logic above); a change
  in the parameter file far below the model's accuracy picks another of the tied. Fix: both
  changes taken back, the characterisation's parameter file again equal to the reference's
  but for the ctle steps (within 7e-5), and the ff training back on L21's codes (C3K32).
- **ngspice's "Total analysis time" is elapsed time.** An ngspice run sharing its core with a
  busy loop printed 18.7 s of analysis time for 9.4 s of user time (C3B4), so the lane bench's
  cpu_lane_a_s and cpu_lane_b_s, read from it, were the segments' wall seconds (about twice
  their CPU under CI's load). Fix: the runner takes each run's own user + system time from
  os.wait4 and appends it to the run's log; the lane bench reads that line.
- **A B source's pwl() extrapolates its last piece.** The lane's sources as B sources of the
  time (no breakpoints) first ran with each waveform ending at its last corner: ngspice's pwl()
  carried the last slope on, the streams rose without end after their last change, and
  segment B decided 11 symbols wrong at its end (C3L5, re-analysed). Fix: every B source held
  flat for 1 us before its first and after its last corner (benches/lane_deck.py, source_lines).
- **A stop time off the 4 ps grid.** The same run's segment B ended at 153 UI, off linearize's
  4 ps grid, and its data stopped one grid point short of the stop time, which the analysis
  refused. Fix: each segment's length a multiple of 4 UI, checked (segment_plan).
- **The ctle part's cold operating points.** Each of the characterisation's eight operating
  points of the ctle deck (each code's first DC point and its transient's op) took about 2,600
  iterations of gmin stepping from ngspice's cold start: 21,000 of 33,600 at tt. Nodesets at
  an op make it 4 iterations, but only at the code they were taken at (the code decoder's nodes
  differ). Fix: one coarse transient from the reset code's op steps the code pins through the
  codes, and each code's deck starts from nodesets at its own operating point (C3K11, C3K14).
- **numpy's threads.** numpy's BLAS ran the characterisation's dense products on every core:
  11.5 CPU-s for the step's channel tail against 2.8 on one thread, 13.7 against 1.3 for the
  ctle fit. Fix: the characterisation runs numpy on one BLAS thread.
- **Found and not fixed: the slicers' latches at their metastable point.** The operating point
  of the ctle bench and of the characterisation's ctle deck, where the six slicers are held in
  reset, has their NOR latches at q = qb = 0.352 V (tt) whatever the nodesets (C3X7); no figure
  reads q there, and the step and crosstalk decks were not looked at for it.

## The logic's layout (flow/, docs/runs.md, "The logic's layout (2026-12-20)")
- **A ripple of half adders.** The platform's adder mapping turned the PRBS checker's 16-bit
  count into a chain of half-adder cells: 1,756 ps against 955 ps required (F1). Fix: no adder
  map, yosys' own carry network (F2).
- **The word clock's training datapath in RVT cells.** ebb_train_alu through the lanes' ring,
  about 30 .. 37 cells, took 1,609 ps against 951 ps at the slow corner in RVT cells and
  1,195 ps in LVT (F2, the same netlist timed by Vt). Fix: the kit's SLVT cells. Open: it closes
  by picoseconds (+10.9 ps at the global route, G1); a register stage in the RTL would give it
  margin.
- **The reset as a chain of buffers.** Repair built the reset into the 8:4 stage as 11 buffers
  in series, -434 ps at the first fast edge (F3). Fix: at most 20 loads a net, and the release
  into the 8:4 stage timed to its second fast edge (a multicycle path of 2 for recovery). Open:
  at the first fast edge the post lines' registers see D = 1 against their reset value 0, so a
  release arriving there could leave one of them metastable for a fast cycle; a release
  synchroniser on the fast clock in ebb_ser84 would remove the exception.
- **Pin access ten times dearer on abutting cells.** The global route's pin access took 694 CPU-s
  on 4 threads (F4), and without padding still ran after 367 CPU-s on one (PA0); the detailed
  route then began it again. Fix: one site of padding each side (37 CPU-s, PA1) and the detailed
  route on the global route's pin access (F5).
- **Open: the detailed route is out of CI's means.** Its iterations 0 .. 2 left 6177, 987 and 777
  violations in 37 minutes and 8,465 CPU-s on 4 threads (F6r4), and it was stopped. CI runs the
  flow to its global route (G1), and flow_violations, flow_setup and flow_hold stay open.

## Mismatch (benches/mismatch.py, docs/runs.md, "Mismatch (2026-12-20)")
- **The pi bench's dwells read the settling under mismatch.** With 2-period dwells the settling
  check refused seeds s01 and s02 (M28 .. M32), and s02's DNL read 0.58 LSB against 0.31 on
  settled dwells: a unit's switching kicks ck's phase by up to 0.98 LSB under mismatch (0.12 at
  nominal devices), decaying about 3x a period. Fix: 4-period dwells (M35); 3-period dwells
  still failed the check at s03 (M36).
- **Open: the bench's cost.** 53 CPU-minutes at tt (140 CPU-s a seed's PI run), against the 8
  it was meant to cost; a larger step (6 ps: 0.112 LSB off the pi bench) or shorter dwells did
  not hold the agreement or the settling check.

## The WCK path's decks (docs/runs.md, "A cheaper load for the WCK path's decks (2026-12-20)")
- **A capacitor alone is no slicer clock input.** Each slicer's ck input as its measured
  0.711 fF put every PI delay 0.81 .. 0.83 ps late and moved dnl_lsb by 0.0055 LSB (Q27). Fix:
  each slicer's own clock inverter, ckn on its wire and on the measured load of the tail and
  reset gates (delays within 0.014 ps, steps within 0.0006 LSB at every corner, Q21 .. Q26).
- **Found and not fixed: a whole slicer decided against its inputs.** In the former pi deck
  (inp 160 mV, inn 140 mV behind 1 kohm, no hold capacitor) the slicers decided q = 0 at tt and
  ff and q = 1 at ss (Q30), where the slicer's header says q = 1 when inp > inn; kickback onto
  the unheld inn is the likely cause, not checked. The decks that read decisions hold inn on the
  selector's 500 fF.

## De-emphasis into the reference load (docs/runs.md, "De-emphasis into the reference load (2026-12-20)")
- **deemph_off missed because the bench read the channel, not the transmitter.** The driver
  bench read both de-emphasis rows at the pad with the channel attached, whose near end takes
  0.87 dB (tt) and 1.50 dB (ss) from the first UI of code 0 (-0.96 and -1.60 dB against
  0 +- 0.5 dB). The field defines a transmitter's de-emphasis into its reference load, not into a
  particular channel. Fix: the bench reads the rows at the pad into 50 ohm to vss with the pad's
  200 fF, beside the driver's back-termination (25 ohm in all): code 0 -0.091, -0.098,
  -0.033 dB and code 7 9.27, 8.78, 9.37 dB at tt, ss, ff (DE8 .. DE10). The channel's figures
  are printed beside them under names of their own. The driver itself is unchanged.
- **The channel's hold can't be cut.** Read 8 to 12 UI after the edge (a 12 UI hold) the
  channel's figures moved by up to 0.19 dB (DE6, DE7): the pad still rings from the line's round
  trip. The channel's run keeps 16 UI; only the reference load's run is short (8 UI).
- **A header line without its `*` voids the run.** A placeholder line in the bench's header,
  without its comment mark, was read by ngspice as an element ("'results' is not a valid
  resistor instance line") and signoff gave both rows no value (DE8a, DE9a), as it should. Fix:
  the line made a comment and the runs repeated (DE8, DE9).

## Cheaper PI runs (docs/runs.md, "Cheaper PI runs (2026-12-20)")
- **A step that does not divide the period reads alternate periods on other points.** At 4 ps
  (62.5 steps a WCK period) the mismatch bench's successive periods sat on points 2 ps apart and
  their delays alternated by up to +-0.03 LSB long after a kick had settled (PC2), which the
  3-period check read as settling (M36, PC3). Fix: a step of the period / 64, one LSB (PC6: the
  7th and 8th periods within 0.0015 LSB).
- **The 4-period reading still held the kick.** Its fourth edge was up to 0.05 LSB from settled,
  s03's steps up to 0.108 LSB and its dnl_lsb 0.062 LSB high (PC1 against the 8-period
  reference PC6). Fix: 3-period dwells whose delay is extrapolated on the geometric decay with
  the run's own ratio, checked on its residual (every step within 0.0084 .. 0.0115 LSB of the
  references at s02 and s03, PC5, PC8); 20 % fewer iterations.
- **Open: the pi bench is no cheaper.** The cubic crossing at 2.5, 3 and 4 ps and B sources at
  2 ps moved its steps by 0.007 .. 0.018 LSB, beyond the 0.005 kept (PC11, PC14, PC16, PC19,
  PC23, PC24).

## Cheaper characterisation (docs/runs.md, "Cheaper characterisation (2026-12-20)")
- **The DC table's operating points stopped short of their answer.** At ngspice's default
  reltol (1e-3) an `op` ends when a Newton step moves a node by less than 0.1 % of its voltage,
  about 0.2 mV at a 0.2 V pad: 574 of the 3,200 entries of the table at tt sat more than 5 uV,
  and up to 208 uV, from the same decks' ops at reltol 1e-6 (CC11); the copies of an entry
  agreed with each other only because each op started from the same nodesets. Fix: each deck's
  level codes in one DC sweep at reltol 1e-6 (model/characterise/tx.py, tx_table_deck), every
  entry within 1 uV of the tight ops, at about half the CPU (CC10, CC16). The trained codes at
  tt, ss and ff did not move with the corrected table (CC16 .. CC18).
- **A DC sweep that also stepped the de-emphasis code lost its points** (CC12): 42,180
  iterations for the 200 points of one deck and points up to 124 mV off; a de-emphasis bit moves
  a whole unit of tail current between the taps. The sweep steps the level codes only, one
  thermometer bit from a point to the next, and a deck whose log shows a fall-back (gmin or
  source stepping, a transient op: a fall-back of the ctle's sweep once landed on a wrong point)
  is refused (check_no_fallback).
- **The training turned on 0.0003 of the step.** The step spliced to the channel's linear tail
  at 2.0 ns instead of 2.5 ns moved no sample by more than 0.0003 at tt, and lane 6's trained
  codes at tt then changed (peaking 1 to 2, PI 3 to 1, two thresholds; CC7, CC8: the corrected
  DC table alone left every lane's codes as they were). The splice stays at 2.5 ns. The
  training's sensitivity to the model's parameters is the open point noted under "Cost of CI,
  third cut"; with it, no part whose samples move by more than their rounding can be made
  cheaper without its trained codes checked at every corner.
- **Found and not fixed: the step's start may not be settled.** With 6 or 4 idle UI instead of
  8 the driver pad after the step sat 3.3 or 9.0 mV lower, the gap decaying over 0.5 ns (CC5):
  something in the path (not found) starts away from its operating point, and 8 UI may still
  leave a part of a millivolt. Not measured with more idle UI, since every sample would move.

## The receive equaliser for the slow corner (ctle v4, 2026-12-20)
Met while the equaliser was redesigned for the slow corner and for every pad level (analog/ctle.sp,
benches/ctle.sp; runs CE0 .. of docs/runs.md, "The receive equaliser for the slow corner
(2026-12-20)"). Scratch runs: decks and scripts under build/ (not committed): the bench's source,
the block, a 2.5 fF load for the slicers in reset, AC at the three pad levels, and a peak-distortion
estimate of the PAM4 sub-eye from the model's pad step through each AC response.
- **The mirror chain starved the bottom level** (ctle v3). The load's current is out/Rload, about
  8:1 between the outer levels, and v3's 1:8 PMOS mirror carried an eighth of it in a 16-fin
  diode with 144 fins of gate: at ss, code 1, the bandwidth 6.7 GHz at the bottom level against
  10.1 at the middle (CE0), and the top level's small-signal gain -3.2 dB (its output stack out of
  headroom). Fix: the current gain of 8 split 1:4 (NMOS) x 1:2 (PMOS), a standing sink at the
  output mirror's cascode node (class A for the mirrors), larger output devices (192 fins) and
  the cascode gate at 0.36 of vdd: 10.9, 17.0, 18.6 GHz at ss (CE15).
- **The zero moved with R x C, and the load's code could not move it.** v3's code switched the
  load capacitance; the zero sat at 0.84 GHz at ss (R x C 1.32 times tt's) at every code. Fix: the
  code switches shares of Cdeg (46, 38, 34, 30 fF at codes 0 .. 3), each behind its own two
  capacitors with its switch's channel at 0 V, so that no switch junction sits on s1 or s2.
- **The shares' bias resistors put a doublet in the step.** With 100 kohm from each switch node to
  vss, the share's capacitors and those resistors left the step 3.5 % short 0.2 .. 0.4 ns after
  its edge at ss and 5.5 % at tt, and the model's characterisation refused the block (CE2: "the
  fitted step ends at 0.9794" at code 0, ss). A first fix, an off 1-fin NMOS keeper on each node
  and 300 fF on the cascode gate vpc, passed the characterisation (CE4) and failed the lane:
  see the next entry. Fix: each inner node at the DC level of its own side through 1 Mohm to s1
  or s2, across the share's capacitor and not to a fixed node, with a transmission gate between
  the two (its channel at about 0.39 V): the step 4 % over its end 0.2 ns after its edge and
  within 1.6 % from 0.4 ns at ss (scratch).
- **The lane started with the equaliser at the rail** (CE6, ss, on the model's codes of CE4: 8
  symbol errors of 144, the smallest sub-eye -131 mV). Each lane segment starts from ngspice's
  transient operating point (5 ns of transient with the sources held, from 0 V), and with Ccm
  500 fF the OTA's 11 uA slewed vbn for about 8 ns: slin sat near 0.51 V for the first 6 ns of
  the segment (the keepers' nodes, kicked up with s1 and s2 and held by leakage, were a second
  risk of the same kind). Fix: Ccm 140 fF, the OTA's tail 6 fins (16 uA), the shares' nodes on
  1 Mohm: slin within 3 mV of its end 4 ns after a 200 ps supply ramp at tt, ss, ff (scratch, as
  ctle v3's header states for v3). Cost: the noise, 10.4 mV rms at tt against 6.8 with 500 fF
  (CE10, CE3).
- **A slip in the scratch template.** The first scratch netlists kept ctle v3's junction
  parameters on the devices whose fins they changed; the larger devices then showed about 2 GHz
  more bandwidth than they have. Caught by comparing two netlists line by line; every figure
  kept here was made again with the junctions of the fins (the header's rule).
- **Open: the top level at ss.** Its small-signal gain is -2.01 dB at ss (CE15), against the aim
  of 0 dB at every level: the output stack (mirror and cascode, 192 fins each, about 510 uA)
  has vdd - out = 0.29 V at the top level at 0.665 V, two devices in weak inversion at 105 C
  needing about 0.13 V each. 256-fin output devices gave -1.61 dB and cost the bottom level
  1.6 GHz of bandwidth (scratch); 128 fins -3.24 dB. Not fixed.
- **Open: the output noise.** The bench's new .noise gives 10.4, 9.7, 12.6 mV rms at slin over
  10 MHz .. 35 GHz at tt, ss, ff (CE15, CE13), against the 2 mV rms at the slicer input that the model
  assumes (model/ser.py); ctle v3 gave 13.1 mV at ss on the same bench (CE0). About 160 nV/rtHz
  flat from 10 MHz to 1 GHz: the replica, 1/16 of the main path, has 4 times its relative current
  noise, and the common-mode loop imprints it on the output below its crossover; above it the
  chain's current sources (the tails, the sink, the mirrors) at a current gain of 8. A slower
  loop lowers it (Ccm 500 fF: 6.8 mV at tt, CE3; 5 pF: 5.8 mV, scratch) but starts too slowly for
  the lane (the entry above); a larger replica, a start-up aid that lets the loop be slow, or
  degenerated current sources would be the next step. Not fixed here; since: ctle v6 ("The noise
  of ctle v4" below), 2.80 / 2.69 / 2.90 mV.
- **Open: the slow corner's width on the model's codes.** The transistor lane at ss on the codes
  of the model's ideal lanes (CE12: level 2/3, de-emphasis 0, peaking 0, PI 29, thresholds 12)
  has 0 errors and its smallest sub-eye 57.0 mV high (the specification's 40 mV met there) but
  0.223 UI wide at +-15 mV about its threshold (0.30 UI): its report puts ck 7.9 ps early (PI 31
  nearest) and the low threshold 12.5 mV under its sub-eye's centre (codes 17 13 13 nearest).
  What holds the width is the codes' placement as the model has the block (the model's stage is
  its mid-level step, before the level-following stage), not a run of the lane on the report's codes, which was
  not made (two lane runs, CE6 and CE12, were this change's budget).
- **Open: the common-mode loop lightly damped at ff with res_scale 1.2, 105 C, 0.735 V** (CE13,
  cap_scale 0.9): no resonance in the pad-to-slin response (its largest gain over DC at any
  code or level over the 48 skewed runs is 10.05 dB, a broad peak; ctle v3's 19.6 dB at 4.8
  GHz), but slin's noise peaks at 4.5 GHz at 515 nV/rtHz (28.4 mV rms, against 9.7 .. 12.6 at
  the three corners) and code 1's gain ripples there: the loop's pole pair is lightly damped.
  Cause, by the same reasoning as v3's entry: the OTA's 16 uA (for the start-up) puts the loop's
  crossover near the replica's own poles at that corner. Not fixed: a larger Ccm costs the
  start-up (see above); an RC between vbn and Nmn_off's gate (v3's entry) was not tried here.
- **The bench's noise wrote nothing.** Its `.save` lines (five vectors, for the transient's
  size) left ngspice's noise analysis no data ("no data saved for Noise analysis"), and after
  the ac and dc plots `setplot noise1` named no plot. Fix: `save all` right before the noise
  (the last analysis) and `setplot previous` from the integrated totals to the spectrum.
- **The small-signal step needs the sweep past 40 GHz.** The rise from an AC sweep to 40 GHz
  came out 3.5 % long for a first-order 8 GHz pole with a 10 ps edge (the response cut where it
  was not small). Fix: the level ACs to 100 GHz, the first null of the 10 ps edge's spectrum,
  and the integral ends there (ebbquad/ctle_measure.py ac_step; its tests hold 1 %).

## The receive stage at each level (docs/runs.md, "The receive stage at each level (2026-12-20)")
- **A level's step from a fast, large step is no small signal at the bottom.** A 40 mV step out
  of a pad at 0 V under a 25 ps edge rose 8 ps later than it fell back (ss, code 0), and steps
  between neighbouring PAM4 levels cut the fall into 0 V: through the model the lane's level 0
  after falls came out 13 to 18 mV too high and the smallest sub-eye closed. The lane's pad moves
  slowly (its step 255 ps from 20 to 80 %). Fix: 20 mV steps under 80 ps edges, the fit's
  smoothing held at the ctle part's and each step held at 0 at its start.
- **Bounding each transition's term by itself blew up the error rate's window.** With the level
  steps the terms of settled cursors each spanned a level swing: a 4.1 V window for a 0.47 V one,
  23 s a block of phases against 0.45. Fix: bound their deviation from the settled change, and
  the one-step chain over the cursors where the bases agree (1.2 s a block).
- **Open: the level steps' cost.** About 22 to 26 CPU-s a corner more in the ctle part (ML2,
  ML4), over the 15 meant; windows of 350 ps left the low level's fall unsettled at ss.
- **Open: the form leaves the large-signal rise into the top level out.** Level 3 after a rise
  from level 0 stays 13 mV below the transistor lane's at ss in the model, with or without the
  level steps; a time-domain form of the same steps (each increment of the pad's waveform
  through the step of its level then) holds it within 2.3 mV but is no superposition of steps,
  which the bit-by-bit model is built on (not built). The trained high threshold lands 15 to
  17 mV below the transistor sub-eye's centre (ML2, ML4).
- **Found: a bench run from the worktree reads the code as it is edited.** ML1's lane ran 13
  minutes and then failed in its agreement on a half-edited rx.py. Runs since from a copy of a
  commit.
- **Open: the training on the level-following model picks codes that the transistors do worse
  on at ff.** At ff it trained de-emphasis 1 and peaking 1 (before: 0 and 2) and the lane's
  smallest sub-eye fell from 78.3 mV, 0.424 UI to 63.0 mV, **0.191 UI** (ML9; the row's 0.30 UI
  was met), and the model bench's worst lanes at tt and ff trained peaking 1, where margin_ui
  fell to 0.0153 and 0 UI (ML11, ML10; 0.0512 and 0.0580 before). At those codes the model with
  the middle step alone gives 0 UI too: the codes, not the error rate's chain, cost the margin.
  Not analysed further here: what in the training's choice of the peaking and de-emphasis codes
  the level steps move.
- **Found: the lane report's "ck to move" leaves the slicer's aperture out.** The slicers decide
  an aperture after their clock's crossing (20.1 ps at ss, 14.1 at tt, 10.4 at ff in the
  characterisation), so the report's 23.1 ps "early" at ss (ML1) is 3.0 ps with it; the landing
  figures (benches/lane_landing.py) take it in.

## Found while closing the slow corner's equaliser (2026-12-20), not fixed
Each was found by a run or a read named here; none is mended in this change.
- **The equaliser's output noise is not in the margin.** The margin row is read at 2 mV rms of
  slicer noise, as the specification's table gives it, and the model holds that; the ctle
  bench's `.noise` integrates 10.4 / 9.7 / 12.6 mV rms at the equaliser's output over 10 MHz ..
  35 GHz at tt / ss / ff (ctle v4, CE15 and CE13; ctle v3 13.1 mV, CE0). Which band the slicer's
  decision integrates, and so how much of it a real lane would see, is not worked out here. The
  main source is the 1/16 replica's noise, which the common-mode loop copies onto the output
  below its crossover. Since counted (docs/runs.md, "The model with the equaliser's noise
  (2026-12-20)"): the characterisation measures it at each peaking code and the model adds it
  to the slicers' 2 mV in root sum of squares over 10 MHz .. 35 GHz; the margin then falls to
  0 at every corner (below, "The margin with the equaliser's noise").
- **ctle v4's own aims left open** (its header and "The receive equaliser for the slow corner"):
  DC gain below 0 dB at ss at the pad's top and bottom levels (-2.01 and -0.14 dB); the bottom
  level's bandwidth about half the top's; the common-mode loop lightly damped at ff with
  res_scale 1.2, 105 C, 0.735 V (slin's noise peaks at 4.5 GHz, 28 mV rms); over the 48 skewed
  runs code 1 peaks above 8 dB at 6, the DC gain falls below -0.5 dB at 2 and the power passes
  1000 uW at 6 (up to 1167 uW): none of them a corner of the specification's table.
- **The trained codes land off the transistor eye's centres** (the lane bench's new landing
  figures, IL_tt, IL_ss, IL_ff): the PI code 2.2 / 3.3 / 4.0 codes early and a threshold 3.9 /
  5.6 / 2.9 codes from its sub-eye's centre at tt / ss / ff, against the aim of 2 and 1 codes.
  The model's level-following stage brought the agreement rows to 13.5 / 1.4 / 5.0 % (height)
  and 7.3 / 6.1 / 3.0 % (width), so the model's eye is close to the transistors'; what moves the
  codes is the training's aim (its score, its pattern, the centre it judges), a later change's
  subject. Cause since found (docs/runs.md, "The trained codes against the transistor eye
  (2026-12-20)"): the PI figure's own definition of the centre (1.2 / 1.7 / 4.6 codes of it at
  tt / ss / ff) and the model's eye against the transistors': the transistor eye opens and
  closes 4.5 .. 10.5 ps earlier (the transmit rails' own delays, the receive stage's faster rises
  out of its low level); the thresholds 2.4 .. 2.7 mV from the lane's
  thresholds starting below their taps after its transient operating point, and 6 .. 11 mV from
  the transistor sub-eyes' centres standing above the model's at the instant (the slicers'
  kickback onto slin and the same waveform terms). The threshold aim is not met. The lane report's "ck to move" leaves the slicer's aperture out (14.1 / 20.1 / 10.4 ps
  at tt / ss / ff); the landing figures count it.
- **The peaking code's direction changed.** ctle v4 moves the boost's zero up with the code, so
  the boost at 4 GHz falls with the code (docs/conventions.md, "Codes"); ctle v3's rose. The
  training searches every combination, so it is unaffected; the characterisation's test of the
  committed parameter files now holds the v4 direction.
- **A `pkill -f "ngspice -b aperture.sp"`** during the characterisation's cost work
  could have ended another run of a deck of that name on the machine (CC14 of "Cheaper
  characterisation"); no later run depends on one that was cut.
- **The shared block list's driver bench row** still reads "into pad and channel"; the bench now
  reads its rows into the reference load (a file of the specification's owner, not changed here).
- **The landing figure's PI reading points the wrong way at ss.** landing_pi_ps counts the
  slicer's aperture into the sampling instant and read Z9's ss lane 12.8 ps late (3.3 codes);
  the lane report, without the aperture, asks for ck 7.3 ps later (PI 29 -> 31). The lane run on
  PI 26 (A3, the landing's reading, thresholds at the taps nearest the sub-eye centres) closed
  ck's low sub-eye at +-15 mV (0 UI; 0.217 UI on PI 29). Which instant the transistor slicer
  decides at, against the aperture that the characterisation measures, is not settled; the
  landing figures stand as printed, and their definition is to be checked against a PI sweep of
  the transistor lane before the training aims at them.
  Since (docs/runs.md, "The trained codes against the transistor eye (2026-12-20)"): A3's width
  of 0 came with code 18 on ck's low sub-eye, 2 .. 3 codes above that sub-eye's widest on AL1's
  and AL2's waveforms (15, 16; AL2 at PI 28 with the widest codes gave 0.274 UI); and
  landing_pi_ps measures against the mean of the sub-eyes' peak phases, not
  against the centre that the training aims at (the middle of the run at which all six sub-eyes
  are open). Against that centre (landing_pi_open_ps) the trained PI is -0.96 / -1.54 / +0.58
  codes from the transistor eye's at tt / ss / ff (AL3, AL1, AL4): within 2 codes.
  Settled (docs/runs.md, "The landing figures' direction (2026-12-20)", LP1 .. LP5): the lane at
  ss on PI 25, 27, 29, 31 with the thresholds fixed: the figures' sign is right (positive: the
  trained instant earlier than the centre, move the code up; PI 29 is late), landing_pi_open
  followed ck's crossing within 0.4 ps a step and read +0.19 codes at PI 27, where the
  thresholds' distance from the sub-eyes' sides at the decision instant was largest; the lane's
  decisions agree with its waveform only 7 .. 35 ps after the crossing (the aperture, 20.1 ps,
  belongs in the instant). The width at fixed thresholds grew with the code (0, 0, 0.225, 0.243
  UI) because the bench reads each sub-eye's width about its own peak phase and the codes were
  chosen on PI 29's waveform; at each sub-eye's widest code the smallest is 0.262 .. 0.269 UI at
  all four. The report's crossing line now says that it leaves the aperture out.
- **The slow corner's sub-eye width is not in the codes** (run AL2, "The trained codes against
  the transistor eye (2026-12-20)"). With Z9's level, de-emphasis and peaking codes, the PI at the
  middle of the transistor eye's open run (28) and each sub-eye's widest threshold code, the lane
  at ss gave 0.274 UI at +-15 mV (ckb's low sub-eye), and on AL1's and AL2's waveforms no
  threshold code gives that sub-eye more than 0.263 / 0.274 UI; at peaking 2 (AL7) the other five
  sub-eyes widen to 0.382 .. 0.470 UI and that one stays at 0.258 UI (the model: 0.395). The
  row's miss at ss lies in the receive path's eye, not in the training's placement: ckb's low
  sub-eye's lower side (the highest level-0 sample) clears its best threshold by at most 28 mV,
  held down over ckb's evaluation by the receive stage's slow fall into its low level and by
  ckb's slicers' kickback there (+12 mV at level 0 on a prototype deck at ss, +7 mV on ck). The
  model has neither. Not fixed.

## The receive equaliser v5 (docs/runs.md, "The receive equaliser v5 for the slow corner's width (2026-12-20)")
Met while the equaliser got an active pull-down for the slow corner's low sub-eye (analog/ctle.sp,
ctle v5). Scratch decks and scripts under build/cv/ (not committed).
- **ctle v4's bottom level had no pull-down but Rload.** A large fall into level 0 asks the
  boosted output to undershoot below that level; the chain's current can't go below zero and
  the output fell on Rload x Cout, with the bottom level's gain at 4 GHz 2.6 dB under the middle
  level's at ss: ckb's low sub-eye at most 0.274 UI (AL2; the lane's receiver replayed, CVR0,
  0.276). More standing current at x2 (CVR2, 0.258 UI), more mirror gain (CVR3, 0.226), more
  load (CVR4, 0.225), a lower zero (CVR5, CVR6) and a sink on out at a fixed gate (CVR9: the
  bottom level 1.9 dB under at DC, its Vds in weak-inversion triode) each made it narrower. Fix:
  the output's sink with its gate coupled to the PMOS mirror's gate (Nmn_pdn, Cgk, Rgk), the
  PMOS mirrors denser, 1 fF of load: 0.320 UI on the trained codes (CV8, ctle v5 of commit
  916d51f), but see the next entries: the lane at ff then missed its driver RLM.
- **The first cut of the pull-down boosted too much and cost too much** (CV2: 32 fins, Cgk 8 fF,
  with the pair's tails 64 fins, Rload 600 ohm and v4's Cdeg): ctle_peaking 8.07 dB at tt and
  8.76 at ss (at most 8), ctle_power 1160 uW at ff (at most 1000). Fix: v4's pair and loads, the
  degeneration capacitors x 0.8, Cgk 4 fF, the sink in place of v4's standing sink (the same DC).
- **The pull-down added noise** (CV3, Rgk 200 kohm: 11.6, 11.1, 13.8 mV rms at tt, ss, ff against
  v4's 10.4, 9.7, 12.6): pp's noise reaches the output through Cgk and the sink, besides the
  signal. Fix: Rgk 30 kohm (the coupling from about 1 GHz) and Ccm 170 fF (v4 140) on the loop's
  low-frequency plateau: 9.95, 9.41, 11.74 mV (CV12); the start-up 1.6 mV from its end 5 ns
  after the supply's ramp at ss (v4 1.3).
- **The ctle bench's operating point failed at ff** (CV4, Rgk 50 kohm: gmin and source stepping
  failed on the slicers' latch nodes, then the transient operating point: "timestep too small");
  45 and 56 kohm converged (CVW1, CVW2). A convergence accident of the bench's cold operating
  point, not a design figure; the committed cut converges at tt, ss, ff in the ctle bench (CV7),
  the characterisation and the lane.
- **The characterisation refused the coupled sink's tail** (CV6, Rgk 56 kohm on nb: "the fitted
  step ends at 1.0358"; CVC1 .. CVC3: 1.036, 1.023, 1.025 with 56, 20 and 30 kohm on nb). The
  charge that Cgk pushes through Rgk moved nb, the bias of the replica's sink, and the loop
  carried it to the output for about a nanosecond. Fix: gk's own bias diode ng (Nmp_gs, Nmn_gd,
  Cdec_ng), the replica's sink on ng too (on nb it left the output 11 mV low, scratch), Rgk 30
  kohm: the fitted step ends within 0.012 of 1 at every code and corner (CVC4).
- **The first cut's sink compressed the bottom level, and the training answered at ff with the
  driver's RLM** (CV10: trained level 3/3, rlm_trained 0.9166 and rlm_0db 0.9169 against 0.92).
  With all 87 uA of standing current in Nmn_pdn, whose Vds at the bottom level (50 .. 77 mV) is
  in weak inversion's triode, the bottom level's DC gain fell to -2.13 dB at ss and -0.89 at ff
  and the levels' RLM at ff to 0.958 (v4 0.975, CV7); the level trim, which maximises the
  smallest sub-eye at the slicer input, then pre-distorted the driver. Fix: the sink at 38 uA
  (its bias diode Nmn_gd 8 fins) and v4's Nmn_ks back at x2 with 16 fins (32 uA): the levels'
  RLM at ff 0.981 (CV12), the lane at ff trained 2/3 with 0.940 / 0.930 (CV13). **Not a fix**:
  that cut's lane at ss trained level 2/3, PI 28, peaking 0 and its smallest sub-eye was 0.199
  UI wide (CV14; at the widest thresholds 0.306 UI, against 0.321 on commit 916d51f's lane
  CV8, whose trained codes gave 0.320). Open: no cut run here meets both the slow corner's width
  and the fast corner's driver RLM on trained codes; ctle v4 stays the product (the branch's
  last commit restores it). A cut between the two (Nmn_gd 6 fins, no Nmn_ks: the levels' RLM at
  ff 0.974) lost the slow corner too: 0.165 UI on its trained codes (CV17), 0.303 at the widest
  thresholds. What holds the slow corner on trained codes is now as much the training's codes
  (level 2/3 and peaking 0 with the low threshold 3 .. 4 codes under its sub-eye's centre on the
  two later cuts) as the eye; what is left to try: the level trim's aim at ff and the
  thresholds' placement at ss (the training, model/), or more eye at ss than 0.32 UI.
- **Open: the outer levels' DC gain at ss**: -1.22 dB at the bottom level (v4 -0.14) and -2.72 at
  the top (v4 -2.01) against the aim of 0 dB at every level (CV12): the sink's conductance as
  its Vds falls to 70 mV, and the output stack's headroom. The levels' RLM at ss 0.911 (v4
  0.920; ctle_rlm asks 0.85).
- **Open: the kickback** is larger with 1 fF of load: 14.5, 17.1, 20.5 mV peak to peak at ss,
  tt, ff (v4 11.1, 13.5, 16.6, CV12); on the lane's waveform the output's speed outweighs it
  (CVR1).
- **Not run: the 48 skewed corners** of the common-mode loop (v4's sweep CE13) on v5.

## The margin with the equaliser's noise (docs/runs.md, "The model with the equaliser's noise (2026-12-20)")
- **The margin is 0 UI at tt, ss and ff once the equaliser's noise is counted** (model bench
  runs NM13 .. NM15, against 0.0901 / 0.0269 / 0.1297 UI at the slicers' 2 mV alone, NM1 ..
  NM3). Cause: ctle v4's output noise, 10.32 .. 10.40 / 9.66 .. 9.78 / 12.52 .. 12.62 mV rms at
  slin over 10 MHz .. 35 GHz over its four peaking codes at tt / ss / ff, makes the noise at the
  decision point 10.5 / 9.9 / 12.7 mV rms, five to six times the 2 mV that the margins were read
  at. A 1e-12 rate needs a sample about 7 sigma from its threshold, 74 / 70 / 90 mV at those
  figures, where the lane's smallest sub-eyes are 74 / 58 / 84 mV high at their centres (Z11's
  subeye_height), about half of that each side of the threshold: some slicer's estimated error
  rate at its own instant lies at or above 1e-12. With it the training's thresholds land 3 / 3 / 4 codes
  from the model's noiseless eye centre (train_threshold missed at every corner) and one lane's
  eye search times out at ss and at ff; the logic bench's five training cases miss likewise
  (logic_failures 5, run NM16). Fix: a quieter equaliser (its noise is mostly the
  replica's below the common-mode loop's crossover, above); not fixed in this change, which
  only counts it.

## The noise of ctle v4 (docs/runs.md, "The quiet receive equaliser (2026-12-20)")
- **Not the product.** The fixes below are ctle v6's (branch `quiet`); ctle v6 was not kept
  ("ctle v6 in the lane", below): `analog/ctle.sp` is ctle v4, whose noise stands.
- **The replica's noise reached the output through the common-mode loop.** ctle v4 integrated
  10.36 / 9.72 / 12.57 mV rms at slin over 10 MHz .. 35 GHz at tt / ss / ff against the 3 mV
  (2 mV the aim) that the model's margin needs; 79 % of the power at tt came from the 1/16
  replica (Nmn_off_r, Nmp_t2_r, Nmn_dio_r first): the loop moves vbn to cancel the replica's
  noise at rep up to its crossover, and vbn drove the main sink Nmn_off too, so the main output
  carried 16 times the replica's current noise, flat to about 1 GHz (QNS-v4). Fix (ctle v6):
  the main sink's gate behind 2 Mohm / 100 fF (0.8 MHz) and the reference tail's behind 2 Mohm /
  50 fF (the bias's 6.8 %), the replica keeping the loop's own dynamics.
- **The main path alone was 3.9 mV.** With the loop's and the bias's noise filtered, ctle v4's
  main path still gave 3.91 mV at tt (QNS-c1): current noises at d2 (the sink, the diode, the
  reference tail) times its current gain of 8. Fix: the gain 4 (NMOS 1:2) with Rdeg 1500 ohm on a
  96 + 96-fin pair with 180 uA tails, the sink degenerated by 450 ohm: 2.80 / 2.69 / 2.90 mV at
  tt / ss / ff (QN10). Cost: the pair swings +-72 uA of 180 (v4 +-32 of 135), so the bottom
  level's bandwidth is 4 .. 6 % below v4's and the peaking moves more with the pair's gm over
  corners (ss 6.09 dB against 6.67, ff 6.07 against 5.52).
- **The filters held the output off its level after power-up.** With 200 and 100 ns on the main
  sink's and tail's gates the main path runs open-loop for a microsecond. A timer (Rpor / Cpor
  from vdd, inverters) shorts the filters for 3.7 / 5.1 / 2.6 ns at tt / ss / ff. Met on the way:
  the filters' capacitors, charged through the switches, slowed the bias (the beta multiplier
  pulls vbp down with 15 uA) to 5 .. 7 ns at ss (QNS-i1, q1, t3): 50 fF on the reference tail
  only, Nmp_t1 left on vbp, nb on a plain 50 fF; the loop slowed by Cf_bn and the degenerated
  sink: a copy of the OTA five times its size during the timer (a larger tail alone moved the
  loop's end by the OTA's own offset, QNS-l3), turned off after the switches open (before them:
  +15 mV at 4 ns at ss, QNS-w4); the switches' charge at their opening: dummies (none: -8 mV
  at ff, QNS-w5); vref settled too slowly once the main path follows it alone: the string at half
  its resistance. Result: slin within 3 mV of its end from 2.88 / 4.00 / 1.80 ns at tt / ss /
  ff with all nodes at 0 V (4.16 ns at ss with a 200 ps supply ramp), against v4's 2.87 / 3.88 ns.
- **The bench's operating point at ff failed on the new nodes** (QN3, QN4, QN4b, QN7, QN9:
  "Transient op failed" after gmin and source stepping, each a void run): dummies with source and
  drain on the same node (singular internal nodes), then the off OTA copy's floating nodes. Fix:
  the dummies' sources through 100 kohm, the copy's mirror node clamped by Nmn_otc_z and its
  common source by Ro_otc (1 Mohm): every analysis converged at tt, ss, ff (QN10). **Not fixed**
  at the skewed points: the sweep of 48 (QN11, stopped unfinished) voided 8 of its first 30
  runs, all at 0 C (tt at 6 of 8 points, ss at 0.735 V at 2), where ctle v4 converged at all 48
  (CE13). A scratch copy of one voided deck converged in 34 CPU-s without the timer and the
  OTA's copy, and ran past 370 CPU-s with them (QNS-dbg3): the start-up aid's nodes make the
  bench's cold operating points hard; nodesets on them did not help (scratch).
- **Open:** the noise's 2 mV aim (2.69 .. 2.90 mV: the mirrors 1.87 mV, the sink 1.05, the tails
  1.02, the pair 0.98 at tt); the bottom level's bandwidth and the ss top level's DC gain (-2.10
  dB against v4's -2.01, 0 dB the aim) just short of v4's; the bench's CPU at tt 50.7 s against
  37.3 for v4 (QN10, QN1; the operating points' gmin stepping); the model's parameter files and
  the lane on ctle v6 (not run here).

## ctle v6 in the lane (docs/runs.md, "The quiet equaliser in the lane (2026-12-20)")
- **The characterisation refused ctle v6's first cut.** Its ctle step ended at 0.979 of the DC
  sweep's at tt, ss and ff (I0), outside the part's 0.02. Cause: the filtered gates vbnf (2 Mohm,
  100 fF) and vbpf (2 Mohm, 50 fF) took charge from the drains of Nmn_off and Nmp_t2 through their
  drain-gate capacitance and held it for microseconds: the gain 1.5 % below DC from 1 to 100 MHz.
  Larger filter capacitors (1 pF, 500 fF) were not charged within the start-up timer (slin 71 mV
  off at 12 ns, I0s). Fix: a cascode on the reference tail (gate vt; on vpc the bench's operating
  point failed at ff, I1): steps 0.980 .. 0.989 (I2c).
- **ctle v6's eye is smaller than ctle v4's, and the training misses on it.** Cause: the current
  gain of 4 with Rdeg 1500 ohm gives less shelf at the same DC gain; the model's linear ceiling at
  tt 66.5 mV, 0.371 UI against 77.3 mV, 0.442 UI (I4b); the lane's width at ss 0 UI (I3), and
  the training's thresholds 2 codes from the model's centre at tt and ss even at 2 mV (I7), where
  train_threshold allows 1. Re-tuned with Rdeg 1800 ohm, the width came back and the height went
  (VA .. VC2). **Not fixed:** ctle v4 stays the product; ctle v6 is kept on branch `ctle6c`, the
  3 mV noise bound is pending, and the margin with the noise counted is 0 at every corner.
- **The training on the counted noise.** On ctle v4 (10.5 mV at the decision point) the
  training's thresholds land 3 to 4 codes off and five logic cases miss (NM13 .. NM16). Not fixed:
  the training's model runs on the slicers' 2 mV alone (TRAIN_NOISE_V, signoff/pending,
  train_noise) until the training is aimed at the centre that the noise moves.

## The register block and the bench's checks of the training (docs/runs.md, "The register block while busy and the logic bench's checks of the training (2026-12-20)")
- **A CTRL write during a training was taken.** Cause: CTRL's write check tested its reserved bits
  alone, the busy check stood on the code writes; a clear zeroed the counts that the training
  reads in its windows, a resync dropped the lock that a probe waits for, and the error flag
  stayed 0 (RG7: BITERR cleared, the lock bits low, T0's OFFB moved on two lanes). Fix: a CTRL
  write with bit 1 or 2 set is refused while busy (error flag, nothing changed); the PRBS bit
  alone is taken (writes_busy, RG3).
- **A trim that threw its result away passed every training case.** Cause: the bench judged the
  final PI and thresholds, which the training reaches at the reset combination too (RG6: PI error
  1, threshold error 1), and read no register of the trim. Fix: the trim's choice judged against
  the model's best on its path, HEIGHT, OFFB and T3's runs against the model (fault_trim, RG6,
  RG18).
- **FLAGS bit 5 was described as "training, not timed out".** It stays 1 after a training that
  ended done (the RTL clears it at a time-out alone). Fix: the register map says so.
- **The training's thresholds against the eye centre on the margin's criterion.** Judged
  against the centre of each slicer's estimated 1e-12 window over random data (model/centre.py,
  at the training's 2 mV), the landed training's thresholds lie 5 / 4 / 6 codes from it at
  tt / ss / ff (MC1 .. MC3; 4 to 8 codes over the model bench's 8 seeds at tt, MC6), where
  train_threshold allows 1; against the former centre (the noiseless PRBS7's, cut by the 32
  codes) 1 at every corner. The PI codes stay within 1 (2 on the linear model at ff). Cause:
  the RTL centres each threshold in the run of codes that its own count finds error-free over
  0..31, which is nearer the noiseless PRBS7 eye: the random data's 1e-12 window is narrower and
  not centred in it (the rare ISI sequences that PRBS7 lacks close one side further), and where a
  slicer's offset takes its sub-eye past code 0 or 31 (some lanes at 11 mV sigma) the RTL's run
  is cut by the code range while the 1e-12 window runs on (tt lane 0, slicer 1: window -2 .. 15,
  centre 6; trained 11). **Not fixed here:** aiming the training at this centre is the training's
  own change (rtl/ebb_train_*.sv); until then train_threshold and the logic bench's training
  cases miss (MC8).

## The training's final pass, flags and trim (docs/runs.md, "The training's final pass, flags and trim (2026-12-20)")
- **The final threshold pass measured its edges at another PI code.** Cause: T3's ladders started
  from T2's edges, measured at the PI code before the final PI pass P1, and reached 2 codes out
  and 4 in to cover the move. Fix: TF, a grid and halving at P1's code, before the ladders, which
  now reach 3 codes either side (TR1 .. TR4). The judged 2-code misses at ss (TR1) did not go:
  every slicer was already within 1 code of the model's runs' middle at the trained PI code, and
  the misses are on lanes whose PI code is one from the reference's (TR3).
- **Most threshold runs are cut by the code range.** Cause: at the trained codes the sub-eyes are
  taller than the selector's 80 mV windows or stand off their middles: 43 / 27 / 35 of 48 runs
  reach code 0 or 31 at tt / ss / ff on the bench's seed, 48 / 32 / 48 with zero offsets; a cut
  sub-eye goes on up to 24 mV beyond its window (TR5). The middle of a cut run is not the
  sub-eye's centre. Flagged, not fixed: the lane's cut-run flag (FLAGS bit 6) says so; the
  windows (vladder, vsel) would have to widen, about to 150 mV to hold a 3 sigma offset (an
  estimate), a circuit change.
- **A lane with an open but tiny eye was done.** Cause: the final pass timed out only when a
  slicer or the base PI code had no open code at all. Fix: minimums EyeHMinCodes and
  PiRunMinCodes (8 and 8, about 60 % of the smallest trained eye and PI run on the model, TR5);
  below either, the eye time-out (TR7, TR8).
- **The trim's levels moved on ties.** Cause: on the model the MSB and LSB scores are flat about
  the reset codes (TR17), so the first of equals from MSB 0 up, or a code's chance outcome, moved
  the lane bench's trained level to 3/3 at tt (rlm_trained 0.9468 against the stretch row's 0.95,
  TR14) and 1/3 at ff (TR19). Tried: the levels from their reset codes up with a gain of 2 codes
  (TR17); it put a run against code 31 at ff and missed train_threshold by a code. Not fixed.
- **The lane's width at ss moves with a code of threshold.** Cause: the small eye (22 codes,
  0.22 UI); TF's thresholds, a code from main's on five slicers, gave 0.1779 UI against 0.2201
  (TR18). Not fixed: the training aims at the model's centre, 4 .. 5 codes from the transistor
  eye's (landing_threshold), and under its noise lands within a code of it.

## The centre of a threshold run cut by the code range (docs/runs.md, "The centre of a threshold run cut by the code range (2026-12-21)")
- **The final pass centred a cut run at its middle.** Cause: T3 put every threshold at
  (lo + hi) / 2; most runs reach code 0 or 31 (the cut-run flag on every lane), and the middle of
  a cut run follows the window, not the sub-eye, so the thresholds lay 6 / 4 / 5 codes from the
  model's eye centre at tt / ss / ff on the bench's seed and 4 .. 8 on seeds s1 .. s6 (CC1 ..
  CC3). Fix: a run cut at one end is centred from the edge that it shows, by the height of its
  partner's run (the same sub-eye on the other clock) or, where that is cut too, a constant a
  sub-eye capped by the lane's tallest whole run (ebb_pkg CutRunH0 .. CutRunH2,
  CutWholeMargin): 2 / 2 / 2 codes on the bench's seed, 2 .. 4 on seeds s1 .. s6 (CC6 .. CC8).
  **Not met: train_threshold (limit 1 code).** What is left: the constant for a sub-eye cut on
  both clocks does not follow the corner (the cut sub-eyes are some 6 codes shorter at ss than
  at tt and ff: 21 .. 25 % of the slicers so centred land more than a code off in the
  emulation's draws), and even a run cut at neither end lands more than a code off on 4 .. 5 %
  of the slicers (the 1e-12 window's centre is not the middle of the run where a 32-word probe
  is clean half the time; the ladders' noise; CC11), so a lane of 48 slicers rarely has all
  within a code.


## The training on the margin's criterion, merged (docs/runs.md, "The training on the margin's criterion, merged (2026-12-21)")
- **The trim's joint, width-aware score lost rows met on the transistor lane.** Cause: scored by
  the smaller smallest sub-eye at the lane's PI code +-3 over de-emphasis 0..1 x peaking, with
  edges by halving from T0's centres, the trim ranked the model's margins better at tt and ff
  (0.141 and 0.015 UI lost over 8 lanes against 0.165 and 0.073, TR9) but the MSB and LSB scores
  are flat about the reset codes, so the lane bench's trained levels moved to 3/3 at tt
  (rlm_trained 0.9468, below the stretch row's 0.95, TR14) and its width at ss fell to 0.1823 UI
  (TR16). Not landed: the RTL keeps the coordinate search (commit ce17cc5); the change stays on
  branch train (commit 3deff3f) with its score's model and ranking tool.
- **PRBS15 as the training's pattern did not move the thresholds.** Cause: the final pass puts
  an edge where a 32-word probe is clean half the time, an error rate of about 5e-3 whatever the
  pattern, where a sub-eye's run is 25 .. 30 codes high and reaches code 0 or 31 on most slicers;
  211 of the 218 slicers more than a code off over 15 trainings had a cut run (PB4). It also let
  the trim's chance pick MSB level 4 at ff (rlm_trained 0.9072 against 0.92, PB10). Not landed:
  branch prbs (commits 5ce5e2c .. 5b50c49); what moved the thresholds was the centre of a cut run
  from its visible edge (CC6), landed.

## The cut run's centre in two passes of the datapath (docs/runs.md, "The cut run's centre in two passes of the datapath (2026-12-21)")

- **The cut run's centre made the training's datapath miss the word clock.** Cause: the centre
  of a run cut by the code range (height of each run, the lane's tallest whole run by a chain of
  six comparisons, the cap, the partner's height, the centre, the threshold) was one pass of the
  shared datapath ebb_train_alu, 96 gates on its longest topological path against 61 before
  (PP3), and in CI's flow bench the logic missed the 1 GHz word clock (u_lanes.codes_o). Fix: a new step OpTCutH computes each slicer's height into record fields
  that only the acquisition uses (agrid, acq_best) and OpTCentre finishes the centre from it;
  the tallest whole run and the trim's smallest height as trees of pairs: 55 gates, every lane
  of the logic bench's six training cases the same (PP1, PP4), 8 word clocks more. The flow's
  timing of it is not run.

## ctle v7 (docs/runs.md, "ctle v7, a quiet and wide receive equaliser (2026-12-21)")
- **ctle v4 retired.** ctle v4 (the topology of ctle v7 at 1/5 of its width, its gates
  unfiltered: 10.36 / 9.72 / 12.57 mV rms of noise, 668 / 582 / 904 uW, runs CE13 .. CE15) is
  replaced by ctle v7 (analog/ctle.sp) with 1.87 / 1.83 / 1.92 mV at 3.9 / 3.5 / 5.2 mW (V7-2).
- **The filters made the main path open-loop, and the pair's coupling into the reference string
  then showed.** With the main sink on a filtered gate, what the main path's signal pushes into
  the nodes it shares with the replica (vref, vpc through the string) is no longer undone by the
  loop: the first cut's response sat 5.5 % below DC at 100 MHz (V7H-c1; v4 +0.5 %) and its
  peaking 1 dB lower. Fix: the string at 1/10 of its resistance with 2 ns across each segment,
  the main cascodes' gate on vpcx behind 2 kohm and 1 pF (0.988 .. 0.991 at 100 MHz).
- **The filters' own coupling shortened the step.** The drain-gate capacitance of the filtered
  devices into 1 pF left the response 0.9 % below DC from 1 MHz on and the characterisation's
  fitted step at 0.982 .. 0.986 of DC (V7-ch1, V7-c8; the part refuses beyond 0.02), which cost
  the model's sub-eyes about 3 .. 5 mV (V7-P, the steps divided by their end, scratch). Fix: 2 and
  3 pF on the reference tail's and the standing sink's gates (the steps 0.989 .. 0.993, V7-P4).
  Not a fix: cascodes on the filtered devices (V7H-k1, k3): a dip at 200 MHz instead, the bottom
  level's bandwidth at ss 11.5 GHz; 3 pF on the sink's gate too (V7H-q1): the loop too slow to
  start.
- **The start-up froze the filters where the bias and the loop had not arrived.** The bypass
  opens once, and what the filtered gates hold then stays for microseconds: with the bias at 5 x
  v4's current, its decoupling to vdd alone (vbp kicked to vdd at power-up) and the gates opening
  at 3.4 ns, slin sat 7.5 mV from its end at ss (V7H-e8; 8.1 .. 10.3 mV in h1, h2). Fix: the bias
  at 10 x, every decoupling and filter capacitor split to vdd and vss at its node's ratio of vdd
  (a supply step charges it near its end), the string compensated, the timer at 120 kohm: 0.89 /
  0.77 / 0.10 mV at the end of the lane's 5 ns transient operating point (V7-S2). At ss the
  bypass opens at 6.2 ns, 1.2 ns into the lane's transient; slin then sits 0.2 mV from its end.
- **The characterisation's homotopy run failed on some cuts at tt** (V7-ch1 on V7H-i2, V7H-spl
  w1, w5: "Timestep too small" at 0.11 ns of a transient that starts at rest, its six slicers'
  latches at their metastable point; the same deck passed with a 2 ps step or 1 pS shunts,
  scratch). A numerical accident of that deck, not a figure of the block; the committed cut
  passes at tt, ss and ff (V7-P4). The deck is the model's (model/characterise/ctle.py) and was
  not changed here.
- **Two of the 48 skewed runs' operating points failed with the filters at 2 Mohm** (V7-sweep:
  ss, res_scale 0.8, 0 C, 0.665 V, both cap_scales; the code-2 ac's operating point after code
  1's DC sweep, gmin and source stepping and the transient operating point all failed). Fix: the
  filters at 200 kohm (800, 400, 265 kHz, still a decade and more below the band's start; their
  resistors 0.5 % of the noise power): the voided deck converged (V7H-vd), and the sweep again:
  V7-sweep2.
- **Not met: the power at ff** (5160 uW against the project's 4000 uW, V7-2; signoff/pending):
  the load's 2.0 mA at ff and the class-A sink's 1.7 mA. Attempts: the sink at 2 x v4's share
  (4.56 mW, the bottom level at ss 12.7 GHz, V7H-c2), a current gain of 6 (peaking 5.3 dB, 12.3
  GHz, V7H-v2); the path at 4 x would give about 4.8 mV of kickback at ff against the 4 mV bound
  (reasoned).
- **Not met: the top level's DC gain at ss** (-2.16 dB against 0 dB) and the levels' RLM at ss
  (0.901 against the aim of 0.92; v4 0.920): 3.3 mA in the output stack at the top level with
  vdd - out = 0.29 V. vpc from 0.36 to 0.40 of vdd gave +0.12 dB; higher lost the top level
  (V7H-v4b .. v6b).
- **Not met: the large fall** slews at 0.54 .. 0.58 of the same rise (v4 0.42 .. 0.46, V7-0b):
  once the pair's current into d2 reaches zero the only pull-down is Rload on 140 ohm x about
  90 fF. Not attempted here: an active pull-down (ctle v5's, whose coupling to the PMOS gate
  added noise and a tail to the step: "The receive equaliser v5" above).
- **Not met: the model's sub-eyes at tt and ff.** The linear ceiling is wider at every code and
  corner and higher at ss at codes 1 .. 3 (0.3 mV lower at code 0), but lower at tt (3.0 mV at
  the reset code) and at ff (7.3 mV at the reset code, 5.8 mV between the best codes) (V7-L7
  against V7-L4). Attempts: the load, Rdeg, Cdeg, Cf_bn, Nmn_ks (V7H-spl w1 .. w6): none higher at tt.
