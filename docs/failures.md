# Design failures met, with cause and fix

Short notes, newest last within each block: what failed, its cause, its fix (or that it is open),
and the run or check that showed it. Each note's narrative, figures and reasoning are in
docs/runs.md, "Failure narratives moved from docs/failures.md (2026-12-21)", under "Failures:"
and the title of its block here; run names are those of docs/runs.md.

## Channel
- **The channel's transient was too slow for CI** (3 min 25 s a pulse run). Cause: sections far
  shorter than the edge needs. Fix: sections of at most a fifth of the 15 ps edge, a 1 ps step,
  KLU. Runs: the channel's first pulse runs (not named).
- **The skin-effect branches rippled 20-30 % about sqrt(f).** Cause: parallel R||L cells in series.
  Fix: five series R-L branches in parallel, one a decade. Runs: the channel's fits (not named).
- **The dielectric branches missed G by about 80 %.** Cause: C and G fitted together. Fix: G fitted
  alone, then C set at 4 GHz. Runs: the channel's fits (not named).
- **The FFT pulse reached above the ladder's cut-off.** Cause: a 150 GHz upper frequency against a
  106 GHz cut-off. Fix: 100 GHz. Runs: not named.

## Receiver (ladder, selector, slicer)
- **Kickback moved the threshold** on a 100 fF hold capacitor. Cause: the StrongARM's charge onto
  inn at each evaluation. Fix: 500 fF. Run: benches/slicer_tran.sp at tt.
- **A bench line was read as a redirection** (`<` in the control language). Fix: the `lt`/`gt`
  operators. Run: the slicer bench (not named).
- **A measure that finds nothing voided the run** (clock-to-q on a slicer whose q did not toggle).
  Fix: measured only where q toggled; a wrong decision counts as a decision error. Run: the
  slicer bench (not named).

## Measurements and runner
- **Eye widths one grid step short.** Cause: the folding grid stopped one step short of 1 UI. Fix:
  the grid holds 0 and 1 UI. Check: the test of a synthetic eye.
- **`linearize` hid an early stop.** Cause: the linearized file is padded to the end time. Fix:
  the end time only from files written before the first `linearize`. Run: not named.
- **A `.spiceinit` in the deck's folder shadowed signoff's.** Cause: ngspice reads the deck
  folder's first. Fix: the runner refuses two different start-up files. Run: not named.

## Lane and its benches
- **The transmit path's operating point failed** (benches/driver.sp). Cause: a singular matrix at
  a gate of the driver's code steering. Fix: supplies and code bits ramped from 0 V, the
  transient from 0 V (`uic`). Run: the driver bench (not named).
- **The lane timed out at 40 minutes, the pi bench at 30.** Cause: the kit cells' extracted R and
  C (about 14 iterations a time point). Fix: C-only kit netlists (`tools/kitcells.py`). Runs:
  `signoff sim lane` at tt, `rusage` on pieces of the lane.
- **The thresholds had not settled when the PRBS arrived.** Cause: the selectors' 500 fF hold
  capacitors charge over tens of ns from 0 V. Fix: the threshold path's own operating point as
  the lane's `.ic`. Run: the first short lane (not named).
- **The pi bench timed out (over 30 minutes at tt).** Cause: 64 transients, one a code. Fix: one
  transient that steps the code live, KLU, a post script. Run: the pi bench at tt.
- **A live code step takes WCK periods to settle.** Cause: ckdrv's AC coupling. Fix: each code held
  2 WCK periods and one LSB (6 periods at a quadrant's first code). Runs: the pi bench against
  codes held 4 ns (not named).
- **The WCK path's wire loads disagreed between the lane and the pi bench.** Cause: local-net
  loads in one, wire_wck_scale in the other. Fix: clock-net loads of the WCK path in both. Found
  by reading the decks.
- **The lane's DC operating point failed, and its transient operating point at 20 ps for one
  start.** Cause: singular matrices (s2d, a StrongARM's tail, the ctle, the kit cells). Fix:
  ngspice's transient operating point at 10 ps (5 ps on a failure), the clocks in their steady
  state from t = 0. Runs: Q1, Q5 (tt).

## Driver
- **The first UI after a full-scale step was low at de-emphasis code 0.** Cause: the channel's
  near end, not the driver (separated by `benches/drv_step.sp`, below). Fix: the rows read into
  the reference load ("De-emphasis into the reference load", below). Run: `signoff sim driver`
  at tt, 2026-12-18.
- **The interpolator's start-up was not settled at ss.** Cause: the first code change at 2.8 ns.
  Fix: at 3.8 ns. Run: `signoff sim pi` at ss (and at wire_wck_scale 2).
- **The lane stopped at ff with "Timestep too small"** at a 5 ps step. Fix: 4 ps at every corner,
  a rerun at 2 ps on a lost step, the step printed. Run: `signoff sim lane` at ff.
- **The pad's slow step is not in the s2d or the pre-drivers' pull-ups.** Three changes moved the
  de-emphasis by at most 0.18 dB; none kept. Runs: "Driver attempts" (ss, 2026-12-19).
- **The driver bench measured its step before the tail bias had settled.** Cause: the bias
  settles over about 0.7 ns, the step came at 2 ns. Fix: 36 UI of symbol 0 before the step
  (since, a transient operating point and 0.8 ns). Runs: copies of the bench at tt and ss;
  C3D17 .. C3D19.
- **Open: the code-7 low level still falls when the step comes.** Likely cause: the channel's
  skin-effect branches (not shown by a run). Run: C3D5 (tt).
- **The code-0 de-emphasis at the pad is the channel's near end, not the driver.** Cause: the
  package's 45 ohm for the first UI, the line's resistance and far end after. Fix: none in the
  driver; the rows since read into the reference load. Runs: `drv_step` ("Driver attempts"),
  `python3 channel/nearend.py`.
- **Code 7 read 5.10 dB at ss against at least 6 dB.** Cause: the channel's near end and the top
  levels' compression. Fix: 17 tail units a rail, 7/17 on the post tap at code 7. Runs: the
  `drv_step` bench ("Driver attempts").

## Serialiser and s2d (block benches)
- **Open: the s2d's edges are slow** (43-45 ps rises, 10 ps skew, 54.7 % duty into the pre-driver).
  Cause: the first stage's slow rising edges. Not changed: faster cuts kept the skew or loaded
  the serialiser 1.75 times. Runs: `benches/s2d_tran.sp` at tt, "s2d trials".
- **The s2d and mux4 benches loaded the s2d with 1 fF** (the pre-driver draws 6.6 fF). Fix: their
  real next stages. Runs: not named.
- **A measurement window too short for the real load cut every s2d edge.** Fix: 120 ps, and an
  error line for a window that misses its edge. Runs: not named.
- **The mux4 bench's clock power read about 0.** Cause: an ideal source behind 100 ohm takes back
  what it gave; the figures printed after `linearize`. Fix: vdd times the clock's charge a
  period, printed before `linearize`. Runs: the mux4 bench (not named).

## Logic (RTL, its benches)
- **The first RTL was 29,296 cells.** Cause: a training datapath a lane, shifters in the read-back.
  Fix: one time-shared datapath, the lanes' ring, a one-hot read-back. Run: yosys synthesis,
  2026-12-19.
- **The ring cost one inverter a flip-flop.** Cause: DFFASRHQNx1 has QN only. Fix: odd places hold
  their record inverted. Run: `make rtl-cells`.
- **Icarus 13 rejected a loop index into packed arrays and struct members.** Fix: flat vectors
  indexed `[W*k +: W]`, structs whole through a local. Run: the Icarus build (not named).
- **The acquisition at nominal thresholds chose a PI code outside the eye.** Cause: it kept the
  fewest middle-slicer errors. Fix: a two-dimensional acquisition scored by open sub-eyes. Run:
  logic bench, `train_tt`.
- **The first PI pass timed a lane out at an eye's edge.** Cause: it asked every slicer to be open.
  Fix: it asks those that the threshold pass before it found open. Run: `train_tt`, lane 3.
- **The threshold grid 3, 7, .., 31 missed a run in 0..2.** Fix: 9 points, 0, 4, .., 28, 31. Run:
  logic bench case `skew`, lane 3.
- **Open: a run cut by the end of the code range moves its middle under noise** (it shrinks at
  one end only). Seen once before the grid change; see also "The centre of a threshold run cut
  by the code range" below. Run: not named.
- **train_ss trained a threshold 2 codes off the model's centre.** Cause: the final pass took a code
  as open only at 0 errors. Fix: up to 1 error in the final pass (`FinalMaxErrs`). Runs: H1, H1t,
  H4.
- **Open: the model alone still misses by 2 codes about once in 10 seeds at tt**, mostly on cut
  runs; the threshold waits are sized for an 18 ns selector against ss's 25.8 ns (read from the
  files, not run). Run: H2.
- **A shared logic binary that was no Verilator build** ("Exec format error"). Cause: a test draft
  wrote a stand-in into build/logic_bin, and make kept it. Fix: the folder read at call time,
  `--build-shared` from an empty folder, a test. Run: `signoff sim ... model` at tt, 2026-12-19.

## Model
- **The margin search found crossings of 1e-12 that were not there.** Cause: a cubic spline
  through log10(rate) rang where the rate fell to 0; brentq's default xtol. Fix: the rate floored
  and interpolated as a Gaussian tail by PCHIP; xtol in seconds. Check: tests/test_model_ser.py
  (2026-12-19).
- **BLAS threads slowed the model's long runs.** Fix: OPENBLAS_NUM_THREADS=1 in bench_speed.py and
  report.py. Runs: `make bench-model` drafts (2026-12-19).

## Characterisation for the model (model/characterise/)
Decks of model/characterise/ at tt, run by hand in build/dev/ and through `signoff sim
benches/characterise.toml characterise`, 2026-12-19 (docs/runs.md, "Characterisation for the model").
- **Every `op` started cold** (about 160 iterations). Cause: after `alter` ngspice starts from its
  junction initialisation. Fix: nodesets predicted from a calibration op. Runs: build/dev/.
- **Sixteen copies in one deck were fifty times slower a Newton iteration.** Cause: ngspice's
  reordering and nodeset clearing grow faster than the circuit. Fix: one copy a deck. Runs:
  build/dev/.
- **A 2 fs transient closed each DC deck.** Fix: the runner's `run_ngspice_ops` and its marker.
  Runs: build/dev/.
- **`echo` prints six significant digits.** Fix: the pads echoed in uV. Runs: build/dev/.
- **The whole transmit path's operating point failed.** Cause: with the clocks low the post rails'
  muxes leave their inner node floating. Fix: the step's transient from an op of the DC path
  (`.ic`), the clocks in window 3. Runs: K1, K2.
- **At ss the driver pad sat 1.2 mV off its level after 1 ns.** Cause: the kit cells' inner nodes
  at 0 V in the `.ic`. Fix: those nodes and the mux4 stacks at their static levels. Run: the
  first cut of the `.ic` start at ss (not named).
- **The transistor step ended short of the DC table.** Cause: the channel settles over tens of ns.
  Fix: the run to 2.5 ns, then the channel's linear tail. Run: not named (tt).
- **One WCK period a code read the quadrant entries 0.11 LSB off the pi bench.** Cause: the phase
  lags the stepped code. Fix: two periods and one LSB a code. Runs: "Against the pi bench".
- **The start-up left ckb 0.31 ps from settled.** Fix: code 0's phases from code 16's long dwell.
  Run: not named.
- **At ss the PI's symmetry check failed.** Cause: too short a start-up and dwell at code 16. Fix:
  the pi bench's 14 periods and 6 at code 16. Run: the PI part at ss (not named).
- **The first aperture sweep did not bracket the flip.** Cause: the input's and the decision's
  delays. Fix: offsets 0 to 28 ps. Run: not named.
- **A slicer decided 0 with its input 1 mV above its threshold** just after the `.ic` release.
  Fix: the check holds 2 mV, two cycles after the sweep. Run: not named.

## Model bench and its fault
- **The characterisation refused a driver whose levels fell together** (fault_circuit_model: a
  crash, not a caught fault). Cause: the check took the levels' order for a failed measurement.
  Fix: it refuses only what no driver gives. Run: B4.
- **The lane bench folded both clocks' symbols into one eye.** Fix: each clock folds the symbols of
  its parity (`measure.subeyes(..., parity=)`), tests of both. Check: the tests (no run named).
- **The training's threshold centring missed by 2 codes at ss.** Cause: the middle of the
  error-free run under noise. Fix: one error allowed in the final pass (`FinalMaxErrs`). Runs: B2,
  G3, H1 .. H5, B6.
- **Open: the model's sub-eye 26 % above the transistors' at ss.** Cause not separated; agree_height
  on the pending list. Run: L9.
- **Open: the threshold waits may be short at ss** (18 ns against K5's 25.8 ns, read from the
  files, not run). The run that would show it: B6.
- **Open: the behavioural stand-in lane's 0 dB run fails its RLM.** Not fixed (no row uses it). Run:
  `benches/lane.py --behavioural` at tt, 2026-12-19.

## Receive equaliser (analog/ctle.sp, benches/ctle.sp)
Met on the way to the equaliser (2026-12-19); scratch runs under build/ (not committed); the
block's figures in its header and docs/runs.md (X1 ..).
- **The slicers' kickback moved their thresholds on the equaliser's output.** Cause: the tails'
  kicks into a light output node. Fix: a 700 ohm load with 30 fF of its own. Runs: scratch; X9.
- **A load of 700 ohm left the simple pair no gain.** Cause: 1/gm_ref swings with the load's
  current. Fix: the current chain of mirrors. Runs: scratch.
- **The output mirror bent the top level.** Cause: drain-induced barrier lowering of an uncascoded
  output device. Fix: a low-voltage cascode mirror. Runs: scratch.
- **The common-mode loop missed its target at ss.** Cause: the OTA's output device in triode. Fix:
  a 48-fin sink, an lvt OTA pair. Runs: scratch.
- **The main path stood off the replica.** Cause: the replica had no in side. Fix: a 1/16 copy of
  the in side. Runs: scratch.
- **The bias did not start.** Cause: vbp's decoupling lifted it into the state of no current. Fix:
  a 2-fin start-up device. Runs: scratch (the lane bench's start).
- **The loop rang at ff.** Fix: 70 fF on its dominant node, a 4-fin OTA tail. Runs: scratch.
- **The bench's post script refused ss and ff.** Cause: the DC sweep's source not scaled for the
  termination; a 1 nV tolerance at 0 V. Fix: levels times 1 + 1/res_scale, 1 uV. Run: X2.
- **The slicer bench erred on the equaliser's impedance.** Cause: 700 ohm into 30 fF settles too
  slowly (an estimate). Fix: the bench back on its stiff source. Run: X5.
- **Open: the ss corner's eye** (a linear estimate). Cause: the boost peaks low at ss. Not tried:
  more boost or a boost code. Runs: X10, X12.
- **Open: peaking and gain over skewed corners.** Cause: the zero moves with R x C. Not fixed.
  Runs: X6, X9 .. X11.

### The peaking code (ctle v3, pk0 pk1)
Met while the equaliser got its 2-bit peaking code (2026-12-19); scratch runs under build/; the
block's figures in its header and docs/runs.md (X14 ..).
- **Switched degeneration capacitors moved the reset code at ss.** Cause: the gates' resistance and
  junctions on s1, s2. Fix: the code switches load capacitance (NMOS switches to vss). Runs:
  scratch.
- **More boost from the degeneration closed the slow corner's eye.** Cause: the load's pole at ss.
  Fix: codes 2 and 3 take load capacitance away. Runs: scratch, X18.
- **A resistance in series with the load capacitance cost boost.** Cause: the output's phase
  reaches the inner loop. Fix: 48-fin switches. Runs: scratch.
- **Open: the common-mode loop resonates at ff, 105 C, res_scale 1.2, 0.735 V.** Cause: the
  replica's loop crosses near its own poles. The fixes found change the reset code; not taken.
  Runs: scratch, X6.
- **Open: the bench's operating point failed at 4 of the 48 skewed corners** (a slicer's NOR-latch
  node). Not fixed. Run: X17.

## Receive stage of the model (the CTLE)
- **The training through the equaliser ended in time-outs.** Cause: de-emphasis 4 equalises twice
  through the ctle's peaking. Fix: reset de-emphasis 1. Runs: B7 .. B11, E1 .. E6.
- **Open: the model's form of the ctle misses its large falls.** Cause: a static curve and one
  linear step. Run: K10.
- **The ctle's DC sweep at peaking code 0 took a wrong point.** Cause: more than itl2 = 50
  iterations, and a fall-back that landed wrong. Fix: itl2 = 400. Run: a scratch run at tt.
- **Open: the model's form still misses the ctle's large falls into the lowest level**
  (agree_height at ss). Runs: L11 .. L13, K11, K12.
- **The RLM at the driver pad missed at ff through the equaliser.** Cause: the trim's level codes
  suit the ctle's curve. Fix: the peaking code's training, in the order below. Runs: L13, L10, L21.
- **The level trim with the peaking code first kept the reset code's neighbourhood.** Fix:
  de-emphasis 0..3 first, then the peaking code. Runs: L20, E21 .. E25, L21.
- **Open: the trim's choice at tt narrows the sub-eye.** Cause: the trim's noisy measure ties many
  combinations. Runs: E21, E24, E25, L11, L21.
- **Open: the logic bench passed on the model's interim files only**; on the files at each code
  train_ss misses by one code. Runs: H18, H20, H21, K13 .. K15, B31, B40, B42.
- **The final threshold pass landed 2 codes from the model's centre at ff.** Causes: the bench sent
  the PRBS7 a word later than the model's pattern; one error allowed passed a cut run's edge.
  Fixes: the bench's alignment, T3's ladders. Runs: B19, H7 .. H17.
- **Open: the final pass's ladders missed an edge that P1 had moved.** Cause: T2 measured at the PI
  code before P1. Tried and not kept: wider ladders, T2 after P1 (commit 79698f1, reverted). Runs:
  E11, E15, E18, B31, H15, H18, H19.

## Cost of CI, third cut (docs/runs.md, "Cost of CI, third cut")
- **0.2 ps of PI phase turned the trim's choice at ff.** Cause: the trim's noisy score ties. Fix:
  both changes taken back. Runs: Z4, C3K32.
- **ngspice's "Total analysis time" is elapsed time.** Fix: the runner appends each run's user +
  system time (os.wait4). Run: C3B4.
- **A B source's pwl() extrapolates its last piece.** Fix: every B source held flat beyond its
  corners. Run: C3L5.
- **A stop time off the 4 ps grid.** Fix: segment lengths a multiple of 4 UI, checked. Run: C3L5.
- **The ctle part's cold operating points.** Cause: nodesets help only at their own code. Fix: a
  coarse transient through the codes, each code's deck from its own op. Runs: C3K11, C3K14.
- **numpy's threads** ran the characterisation's products on every core. Fix: one BLAS thread.
  Runs: this cut's (not named).
- **Open: the slicers' latches at their metastable point** in the ctle decks' operating point. No
  figure reads q there. Run: C3X7.

## The logic's layout (flow/, docs/runs.md, "The logic's layout (2026-12-20)")
- **A ripple of half adders.** Cause: the platform's adder map. Fix: yosys' own carry network.
  Runs: F1, F2.
- **The training datapath in RVT cells missed the word clock.** Fix: SLVT cells. Open: it closes by
  picoseconds. Runs: F2, G1.
- **The reset as a chain of buffers.** Fix: 20 loads a net, a multicycle release. Open: a release
  synchroniser would remove the exception. Run: F3.
- **Pin access ten times dearer on abutting cells.** Fix: one site of padding, the detailed route
  on the global route's pin access. Runs: F4, PA0, PA1, F5.
- **Open: the detailed route is out of CI's means.** CI runs the flow to its global route. Runs:
  F6r4, G1.

## Mismatch (benches/mismatch.py, docs/runs.md, "Mismatch (2026-12-20)")
- **The pi bench's dwells read the settling under mismatch.** Cause: a unit's kick under mismatch.
  Fix: 4-period dwells. Runs: M28 .. M32, M35, M36.
- **Open: the bench's cost** (53 CPU-minutes at tt against 8). Runs: "Mismatch (2026-12-20)".

## The WCK path's decks (docs/runs.md, "A cheaper load for the WCK path's decks (2026-12-20)")
- **A capacitor alone is no slicer clock input.** Fix: each slicer's own clock inverter on its
  measured load. Runs: Q21 .. Q27.
- **Open: a whole slicer decided against its inputs** in the former pi deck (unheld inn; kickback
  the likely cause, not checked). Run: Q30.

## De-emphasis into the reference load (docs/runs.md, "De-emphasis into the reference load (2026-12-20)")
- **deemph_off missed because the bench read the channel, not the transmitter.** Cause: the
  channel's near end. Fix: the rows read into the reference load (50 ohm with 200 fF). Runs: DE8
  .. DE10.
- **The channel's hold can't be cut.** Cause: the line's round trip. Fix: the channel's run keeps
  16 UI. Runs: DE6, DE7.
- **A header line without its `*` voided the run.** Fix: a comment. Runs: DE8a, DE9a, DE8, DE9.

## Cheaper PI runs (docs/runs.md, "Cheaper PI runs (2026-12-20)")
- **A step that does not divide the period reads alternate periods on other points.** Fix: a step
  of the period / 64. Runs: PC2, PC3, M36, PC6.
- **The 4-period reading still held the kick.** Fix: 3-period dwells extrapolated on the geometric
  decay, checked on the residual. Runs: PC1, PC5, PC6, PC8.
- **Open: the pi bench is no cheaper.** Cheaper settings moved its steps beyond 0.005 LSB. Runs:
  PC11, PC14, PC16, PC19, PC23, PC24.

## Cheaper characterisation (docs/runs.md, "Cheaper characterisation (2026-12-20)")
- **The DC table's operating points stopped short of their answer.** Cause: ngspice's default
  reltol. Fix: one DC sweep a deck at reltol 1e-6. Runs: CC10, CC11, CC16 .. CC18.
- **A DC sweep that also stepped the de-emphasis code lost its points.** Fix: the level codes alone;
  a fall-back refused (check_no_fallback). Run: CC12.
- **The training turned on 0.0003 of the step.** Fix: the splice kept at 2.5 ns. Open: the
  training's sensitivity. Runs: CC7, CC8.
- **Open: the step's start may not be settled.** Cause not found. Run: CC5.

## The receive equaliser for the slow corner (ctle v4, 2026-12-20)
Runs CE0 .. of docs/runs.md, "The receive equaliser for the slow corner (2026-12-20)"; scratch
runs under build/ (not committed).
- **The mirror chain starved the bottom level** (ctle v3). Fix: the current gain split 1:4 x 1:2, a
  standing sink, larger output devices. Runs: CE0, CE15.
- **The zero moved with R x C, and the load's code could not move it.** Fix: the code switches
  shares of Cdeg. Runs: scratch.
- **The shares' bias resistors put a doublet in the step.** Fix: each inner node on 1 Mohm across
  its share, a transmission gate between. Runs: CE2, CE4, scratch.
- **The lane started with the equaliser at the rail.** Cause: the OTA slewed a 500 fF Ccm. Fix: Ccm
  140 fF, a larger OTA tail (cost: noise). Runs: CE6, CE3, CE10.
- **A slip in the scratch template** (other fins' junctions). Caught by comparing netlists; the
  figures made again. Runs: scratch.
- **Open: the top level at ss** (DC gain below 0 dB). Cause: the output stack's headroom. Runs:
  CE15, scratch.
- **Open: the output noise.** Cause: the replica's noise through the common-mode loop. Since: ctle
  v6 ("The noise of ctle v4" below). Runs: CE0, CE3, CE13, CE15.
- **Open: the slow corner's width on the model's codes.** Runs: CE6, CE12.
- **Open: the common-mode loop lightly damped at ff, res_scale 1.2, 105 C, 0.735 V.** Cause: the
  loop's crossover near the replica's poles. Run: CE13.
- **The bench's noise wrote nothing.** Cause: `.save` lines left no data; `setplot noise1` named no
  plot. Fix: `save all` before the noise, `setplot previous`. Run: the ctle bench (not named).
- **The small-signal step needs the sweep past 40 GHz.** Fix: the level ACs to 100 GHz
  (ebbquad/ctle_measure.py, ac_step). Check: its tests.

## The receive stage at each level (docs/runs.md, "The receive stage at each level (2026-12-20)")
- **A level's step from a fast, large step is no small signal at the bottom.** Fix: 20 mV steps
  under 80 ps edges. Runs: the design runs on ML1's ss lane.
- **Bounding each transition's term by itself blew up the error rate's window.** Fix: bound the
  deviation from the settled change. Runs: not named.
- **Open: the level steps' cost.** Runs: ML2, ML4.
- **Open: the form leaves the large-signal rise into the top level out.** Runs: ML2, ML4.
- **A bench run from the worktree read the code as it was edited.** Fix: runs from a copy of a
  commit. Run: ML1.
- **Open: the training on the level-following model picks codes that the transistors do worse on
  at ff.** Runs: ML9, ML10, ML11.
- **The lane report's "ck to move" left the slicer's aperture out.** Fix: the landing figures
  count it (benches/lane_landing.py). Run: ML1.

## Found while closing the slow corner's equaliser (2026-12-20), not fixed
- **The equaliser's output noise was not in the margin.** Since counted ("The margin with the
  equaliser's noise" below). Runs: CE0, CE13, CE15.
- **Open: ctle v4's own aims** (DC gain at ss, the bottom level's bandwidth, the loop at ff
  skewed, the skewed runs' peaking and power). Runs: CE13, the block's header.
- **The trained codes landed off the transistor eye's centres.** Cause since found: the PI figure's
  centre and the model's eye against the transistors'. Open: the threshold aim. Runs: IL_tt,
  IL_ss, IL_ff; "The trained codes against the transistor eye (2026-12-20)".
- **The peaking code's direction changed** (ctle v4: the boost falls with the code). The training
  searches every code; the test holds v4's direction. Found by reading.
- **A `pkill -f` of a deck's name could have ended another run.** No later run depends on one that
  was cut. Run: CC14.
- **Open: the shared block list's driver bench row still reads "into pad and channel"** (a file of
  the specification's owner).
- **The landing figure's PI reading seemed to point the wrong way at ss.** Settled: the sign is
  right; landing_pi_open measures against the training's centre. Runs: Z9, A3, AL1 .. AL4, LP1 ..
  LP5.
- **Open: the slow corner's sub-eye width is not in the codes.** Cause: the receive stage's slow
  fall into level 0 and ckb's kickback, neither in the model. Runs: AL1, AL2, AL7.

## The receive equaliser v5 (docs/runs.md, "The receive equaliser v5 for the slow corner's width (2026-12-20)")
Scratch runs under build/cv/ (not committed).
- **ctle v4's bottom level had no pull-down but Rload.** Fix: a sink coupled to the PMOS mirror's
  gate (Nmn_pdn). Runs: AL2, CVR0 .. CVR9, CV8.
- **The first cut of the pull-down boosted too much and cost too much.** Fix: v4's pair and loads,
  smaller Cdeg and Cgk. Run: CV2.
- **The pull-down added noise.** Fix: Rgk 30 kohm, Ccm 170 fF. Runs: CV3, CV12.
- **The ctle bench's operating point failed at ff** (a convergence accident of the bench's cold
  op). The committed cut converges. Runs: CV4, CVW1, CVW2, CV7.
- **The characterisation refused the coupled sink's tail.** Cause: Cgk's charge moved nb. Fix: gk's
  own bias diode. Runs: CV6, CVC1 .. CVC4.
- **Open: the first cut's sink compressed the bottom level, and the training answered at ff with
  the driver's RLM.** The fix tried lost the slow corner; ctle v4 stays the product. Runs: CV7,
  CV8, CV10, CV12 .. CV14, CV17.
- **Open: the outer levels' DC gain at ss.** Run: CV12.
- **Open: the kickback is larger with 1 fF of load.** Runs: CV12, CVR1.
- **Not run: the 48 skewed corners on v5.**

## The margin with the equaliser's noise (docs/runs.md, "The model with the equaliser's noise (2026-12-20)")
- **Open: the margin is 0 UI at tt, ss and ff once the equaliser's noise is counted.** Cause: ctle
  v4's output noise, five to six times the slicers' 2 mV. Fix: a quieter equaliser, not made in
  that change. Runs: NM1 .. NM3, NM13 .. NM16, Z11.

## The noise of ctle v4 (docs/runs.md, "The quiet receive equaliser (2026-12-20)")
- **Not the product**: the fixes below are ctle v6's, which was not kept; `analog/ctle.sp` is ctle
  v4, whose noise stands.
- **The replica's noise reached the output through the common-mode loop.** Fix (ctle v6): the main
  sink's and reference tail's gates filtered. Run: QNS-v4.
- **The main path alone was 3.9 mV.** Fix (ctle v6): a current gain of 4, more degeneration. Runs:
  QNS-c1, QN10.
- **The filters held the output off its level after power-up.** Fix (ctle v6): a start-up timer
  and what it needed. Runs: QNS-i1, QNS-q1, QNS-t3, QNS-l3, QNS-w4, QNS-w5.
- **The bench's operating point at ff failed on the new nodes.** Fix: the dummies' sources on
  100 kohm, clamps. Open: 8 of the first 30 skewed runs voided. Runs: QN3, QN4, QN4b, QN7, QN9,
  QN10, QN11, QNS-dbg3.
- **Open: the noise's 2 mV aim, the bottom level's bandwidth, the top level's DC gain at ss, the
  bench's CPU, the parameter files and the lane on ctle v6.** Runs: QN1, QN10.

## ctle v6 in the lane (docs/runs.md, "The quiet equaliser in the lane (2026-12-20)")
- **The characterisation refused ctle v6's first cut.** Cause: the filtered gates held charge.
  Fix: a cascode on the reference tail. Runs: I0, I0s, I1, I2c.
- **Open: ctle v6's eye is smaller than ctle v4's, and the training misses on it.** Not fixed: ctle
  v4 stays the product, v6 on branch `ctle6c`. Runs: I3, I4b, I7, VA .. VC2.
- **Open: the training on the counted noise.** The training's model runs on the slicers' 2 mV
  (TRAIN_NOISE_V, train_noise pending). Runs: NM13 .. NM16.

## The register block and the bench's checks of the training (docs/runs.md, "The register block while busy and the logic bench's checks of the training (2026-12-20)")
- **A CTRL write during a training was taken.** Cause: CTRL's check tested its reserved bits alone.
  Fix: a CTRL write with bit 1 or 2 set is refused while busy. Runs: RG7, RG3.
- **A trim that threw its result away passed every training case.** Cause: the bench read no
  register of the trim. Fix: the trim's choice judged (fault_trim). Runs: RG6, RG18.
- **FLAGS bit 5 was described as "training, not timed out".** Fix: the register map says it stays 1
  after done. Found by reading the RTL.
- **Open: the training's thresholds against the eye centre on the margin's criterion.** Cause: the
  RTL centres each threshold in its own error-free run. Runs: MC1 .. MC3, MC6, MC8.

## The training's final pass, flags and trim (docs/runs.md, "The training's final pass, flags and trim (2026-12-20)")
- **The final threshold pass measured its edges at another PI code.** Fix: TF at P1's code, ladders
  3 codes either side. Open: the judged 2-code misses at ss. Runs: TR1 .. TR4.
- **Open: most threshold runs are cut by the code range.** Flagged (FLAGS bit 6); wider windows
  would be a circuit change. Run: TR5.
- **A lane with an open but tiny eye was done.** Fix: EyeHMinCodes, PiRunMinCodes. Runs: TR5, TR7,
  TR8.
- **Open: the trim's levels moved on ties.** Tried and not kept: the levels from their reset codes.
  Runs: TR14, TR17, TR19.
- **Open: the lane's width at ss moves with a code of threshold.** Run: TR18.

## The centre of a threshold run cut by the code range (docs/runs.md, "The centre of a threshold run cut by the code range (2026-12-21)")
- **The final pass centred a cut run at its middle.** Fix: a cut run centred from the edge it shows
  (CutRunH0 .. CutRunH2). Open: train_threshold (1 code) not met. Runs: CC1 .. CC3, CC6 .. CC8,
  CC11.

## The training on the margin's criterion, merged (docs/runs.md, "The training on the margin's criterion, merged (2026-12-21)")
- **The trim's joint, width-aware score lost rows met on the transistor lane.** Cause: flat MSB and
  LSB scores about the reset codes. Not landed (branch train, commit 3deff3f). Runs: TR9, TR14,
  TR16.
- **PRBS15 as the training's pattern did not move the thresholds.** Cause: the final pass's edge at
  a 5e-3 error rate whatever the pattern. Not landed (branch prbs). Runs: PB4, PB10.

## The cut run's centre in two passes of the datapath (docs/runs.md, "The cut run's centre in two passes of the datapath (2026-12-21)")
- **The cut run's centre made the training's datapath miss the word clock.** Cause: one pass of the
  shared datapath, 96 gates on its longest path. Fix: two steps (OpTCutH, OpTCentre), trees of
  pairs: 55 gates. The flow's timing of it was not run in that change (since: FP1). Runs: PP1,
  PP3, PP4.

## The slicers' kickback in the model
- **The kick part's reset deck had no operating point at ff** under KLU. Cause: its transient
  operating point failed at node pad. Fix: both decks without KLU, same CPU. Runs: KB5 (failed),
  KBS5, KB6, KB8, KB9.
- **The kickback in the model did not land the thresholds** (worst landing 3.90 -> 2.93 codes at
  tt, 7.47 -> 6.27 at ss, 2.96 -> -3.76 at ff, against 1). Cause: the transistor sub-eyes'
  centres do not fall over the levels as slin's shift does; not found. Open. Runs: KB1, KB2,
  KB7, KB10 .. KB12.

## ctle v7 (docs/runs.md, "ctle v7, a quiet and wide receive equaliser (2026-12-21)")
- **ctle v4 retired** for its noise (10.36 / 9.72 / 12.57 mV rms at tt / ss / ff, CE13 .. CE15);
  ctle v7 gives 1.87 / 1.83 / 1.92 mV at 3.9 / 3.5 / 5.2 mW (V7-2).
- **The filtered main path sat 5.5 % below DC at 100 MHz.** Cause: the pair's coupling into the
  reference string, no longer undone by the loop. Fix: the string at 1/10 of its resistance,
  compensated, the cascodes' gate behind 2 kohm and 1 pF. Runs: V7H-c1.
- **The filters' coupling shortened the step** (0.982 .. 0.986 of DC). Cause: drain-gate
  capacitance into 1 pF. Fix: 2 and 3 pF on two gates (0.989 .. 0.993). Runs: V7-ch1, V7-c8, V7-P4.
- **The start-up froze the filters before the bias arrived** (slin 7.5 mV off at ss). Fix: bias
  at 10 x, capacitors split to vdd and vss at their node's ratio, the timer at 120 kohm (0.77 mV
  at ss). Runs: V7H-e8, V7-S2.
- **The characterisation's homotopy run failed on some cuts at tt** (a step too small at 0.11
  ns, the slicers' latches metastable). Cause: that deck's numerics; the committed cut passes at
  every corner. Runs: V7-ch1, V7-P4.
- **Two of the 48 skewed runs had no operating point with 2 Mohm filters.** Fix: 200 kohm
  (still a decade below the band). Runs: V7-sweep, V7H-vd, V7-sweep2.
- **Open: the power at ff** (5160 uW against the project's 4000 uW). Cause: the load's 2.0 mA and
  the class-A sink's 1.7 mA. Attempts: V7H-c2, V7H-v2, a 4 x path (reasoned). Runs: V7-2.
- **Open: the top level's DC gain at ss** (-2.16 dB) and the levels' RLM at ss (0.901 against the
  aim 0.92). Cause: the output stack's headroom at the top level. Runs: V7H-v4b .. v6b, V7-2.
- **Open: the large fall slews at 0.54 .. 0.58 of the rise.** Cause: only Rload pulls down once
  the chain's current reaches zero. Not attempted: an active pull-down. Runs: V7-0b, V7-2.
- **Open: the model's sub-eyes lower at tt and ff** (3.0 and 7.3 mV at the reset code against v4),
  wider at every corner. Attempts: V7H-spl w1 .. w6. Runs: V7-L4, V7-L7.

## ctle v7 and the kickback in the lane (docs/runs.md, "ctle v7 and the kickback in the lane: the integration runs (2026-12-21)")
- **The kick part's reset deck stopped at ss on ctle v7's 2 Mohm cut** ("Timestep too small" at
  40 ps, node pad). Fix: the 200 kohm cut, on which the same deck runs to its end. Runs: IN1, IN2.
- **The logic bench's register checks missed on the low slicers at ss and ff** (OFFB 4
  half-codes above the model's runs). Cause: trim_score read the offsets without the slicers'
  kickback. Fix: the decision offsets, with a test. Runs: IN8, IN10.

## The receive equaliser under mismatch (docs/runs.md, "The receive equaliser under mismatch (2026-12-21)")
- **ctle v7's DC levels left the threshold windows under mismatch** (11 of 20 seeds with a
  sub-eye that no threshold code splits; the levels 85 .. 109 mV rms). Cause: its loop put the
  1/40 replica's offsets on slin one for one; no bench had drawn the equaliser. Fix (ctle v9): a
  level loop on the main path's own output and input, the replica for the start-up only (0 of
  20, 3.0 .. 4.9 mV rms). Runs: MC1, MS1, MC4, OL1, MC5, MC6.
- **Stacked devices do not track single ones over the skewed corners** (slin at the pad's 150 mV
  184 .. 311 mV against 222 .. 229). Cause: a stack's current against a short device's over
  temperature, supply and res_scale, most in the tails. Not kept. Runs: V8-sweep, MS8.
- **One stacked cut had no operating point for the ff bench's code-3 DC sweep** (Rload_r 6.72
  kohm). Cause: the op's numerics with the stacks' inner nodes and the slicers' latches; 6.66 ..
  6.76 kohm converged. Runs: V8-1, MS7.

## The receive equaliser's level loop (docs/runs.md, "The receive equaliser's level loop (2026-12-22)")
- **A DC sweep gave the level loop's line, not the equaliser's levels** (the top level 412 mV
  against 402 mV held at tt). Cause: at DC the loop follows every static pad level. Fix: the
  ctle bench, the mismatch bench and the characterisation read the levels held from the
  operating point at the pad's 150 mV (ebbquad.ctle_measure.held_levels). Runs: SL1, V9-1.
- **The lane's start drifted 4 .. 6 mV over its 30 ns** with 200 kohm bias filters beside the
  100 Mohm loop filter. Cause: the filters froze mid start-up and then settled at different
  rates. Fix: 2 Mohm (4 and 6 us). Runs: V9-S.
- **Two of the 48 skewed runs found no operating point for the held levels** (tt, res_scale
  1.2, 0 C, 0.735 V; ctle v7 found it). Cause: Newton from a cold start with the level loop's
  100 Mohm node; a change of one resistor flipped it either way. Fix: a nodeset of that node and
  the loop's OTA output in the ctle bench. Runs: V9-sweep, V9-sweepb.
- **Transients at ss stopped on "timestep too small"** (the kick part's reset deck, the
  homotopy run with 10 Mohm filters). Fix: 1 pS shunts in the characterisation's DRAM end, as
  the ctle and lane benches have. Runs: HF1, HF2, CH11.
- **Open: the level table's ACs sit at each static level's operating point**, where the loop has
  moved the main sink (the bottom level 12.2 GHz at ss, held bias not measured). Cause: an AC
  needs a DC operating point. Runs: V9-1 (signoff/pending, ctle_level_table).

## Each bench on the core that signoff hands it (docs/runs.md, "Each bench on the core that signoff hands it (2026-12-22)")
- **CI ran about twice as many processes as cores** (CI runs Z20 .. Z25 over 150 CPU-minutes).
  Cause: signoff hands each bench command one core and runs eight at once; the lane and model
  benches ran three jobs each, the mismatch bench four. Fix: `--jobs 1` and `--workers 2` in
  signoff/ebb_quad.toml; the model bench's margins then share one cache. Runs: LD1, J1.

## The trained codes off their temperature and supply (docs/runs.md, "The trained codes off their temperature and supply, and the line after a rest (2026-12-22)")
- **Open: the characterisation fails at tt with 105 C and 0.665 V.** The kick part found no
  rising edge of ck in level 0's read window (910 .. 1160 ps; the edges at 907.1 and 1161.3 ps).
  Cause: a window one WCK period long against start-up periods a few ps longer. Not mended;
  TH3b trained there with a scratch first level of 6 periods. Runs: TH3, TH3b.
- **The first run after a rest started with vbn_f 0.21 V high** (slin at 0 V, 98 errors). Cause:
  the transient operating point steps the supplies up from the `.ic` values, and Cf_bn_h lifts
  the node. Fix: an `.ic` chosen by short runs to land it at its DC value. Runs: RS1v, RSic, RS1.

## A test that raced the worker's reaper (docs/runs.md, "CI run Z27 (2026-12-22)")
- **test_watch_kills_the_other_workers_when_one_fails failed once in CI** (Z27; every run before
  passed). Cause: the test joined the sleeper and read is_alive() while the watch's thread killed
  and reaped it; a process reaped by another thread reads as alive until that thread stores its
  exit code. Fix: the test waits on the process's sentinel, which reaps nothing. Runs: Z27, Z28.
