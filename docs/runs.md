# Runs behind the figures

Each record names the command, the corner, the date and what it gave. Run folders are under
`build/` (not committed); the command remakes each.

## Index

One line a section, in the file's order: its title and what it holds. A section appended after
the last one listed here is not in the index until it is added.

- **Step of the lane (2026-12-18, tt)**: the lane's largest transient step, 2 ps against 5 ps
- **Sweep of level and de-emphasis codes (2026-12-18, tt)**: the hand-set codes of the first lanes
- **Lane runs (2026-12-19)**: the first transistor lanes at tt, ss, ff (L1 ..)
- **Driver attempts (2026-12-19, ss)**: one-change copies of the driver bench; the causes of the slow pad step
- **Logic runs (2026-12-19)**: the RTL's benches, synthesis and the model's first training
- **Model runs (2026-12-19)**: the model on its synthetic input (M1 .. M3)
- **Model on the characterisation's draft file at tt (2026-12-19)**: the model on the draft parameter file (M4 ..); driver checks
- **s2d trials (2026-12-19, tt)**: the s2d's edges, skew and duty in trial copies
- **Characterisation for the model (2026-12-19)**: the characterisation's parts at each corner (K1 ..), against the pi bench
- **Model runs (2026-12-19)**: the same record as the earlier section of this title
- **Model on the characterisation's draft file at tt (2026-12-19)**: the earlier section's table again, without its subsections
- **Model on the characterisation's parameter files (2026-12-19)**: the model on the committed model/params files
- **Replica bias trial (2026-12-19, tt, ss, ff)**: a replica-biased reference diode of the driver, not kept
- **The loop closed: characterisation, model, training, transistor lane (2026-12-19)**: the first whole loop at each corner (B, G, L runs)
- **Logic on the characterised model: the final threshold pass (2026-12-19)**: the final threshold pass's one error allowed (H1 ..)
- **Cost of CI (2026-12-19)**: each bench's CPU, what changed and what a CI run costs (P runs)
- **Receive equaliser (2026-12-19)**: the ctle's first versions on its bench, the ladder re-centred (X1 ..)
- **Receive stage of the model: the CTLE characterised, the model bench through it (2026-12-19)**: the ctle in the model (K7 .. K10, B7 .. B14)
- **Reset de-emphasis through the equaliser (2026-12-19)**: the training's reset de-emphasis 1 (E1 .. E6, B15, B16)
- **The model bench on the reset de-emphasis 1 (2026-12-19)**: the model bench at each corner on it
- **The logic bench on the reset de-emphasis 1 (2026-12-19)**: the logic bench's cases on it (H7 ..)
- **The transistor lane through the receive equaliser (2026-12-19)**: the lane with the ctle (L11 .. L15)
- **Receive equaliser's peaking code (2026-12-19)**: ctle v3's 2-bit peaking code on its bench (X14 ..)
- **The final CI run of this change (2026-12-19)**: a CI run on commit 85fa55c
- **The receive stage at each peaking code (2026-12-19)**: the model's stage at each code (K11 .. K16)
- **Cost of CI, second cut (2026-12-19)**: cheaper benches against the run of commit d5cc028
- **The final threshold pass at ff (2026-12-19)**: the final pass's misses at ff, T3's ladders (H8 .. H15)
- **The peaking code in the level trim (2026-12-19)**: the peaking code's place in the trim (E7 .. E19, B17 .. B32, H12 .. H19)
- **The peaking code through the lane: the integrated runs (2026-12-19)**: lane, model and logic benches on the merged peaking code (L20, L21, ...)
- **The final CI run of the peaking code (2026-12-19)**: CI runs Z1, Z2
- **Cost of CI, third cut (2026-12-19 and 2026-12-20)**: the third cut of CI's cost (C3B, C3D, C3K, C3L runs; Z4, Z5)
- **The main job as a new user meets it (2026-12-20)**: `make lane` from an empty HOME (J1 ..)
- **Tried and not kept: a store of the characterisation shared by the benches (2026-12-20)**: a shared characterisation, not kept
- **Mismatch (2026-12-20)**: the mismatch bench: seeds, PI dwells, offsets, cost (M1 .. M37)
- **A cheaper load for the WCK path's decks (2026-12-20)**: slicers as their clock inputs in the PI decks (Q runs)
- **The logic's layout (2026-12-20)**: the flow bench through the global route (F, G, PA runs)
- **The CI run of the layout and mismatch benches (2026-12-20)**: CI runs Z7, Z8, the release check Z7R
- **Cost of CI, fourth cut (2026-12-20)**: fault_layout on a short test, the pi bench at a WCK period / 64
- **De-emphasis into the reference load (2026-12-20)**: the driver bench's rows into 50 ohm with the pad's capacitance (DE runs)
- **Cheaper PI runs (2026-12-20)**: the PI runs of the mismatch and pi benches (PC1 .. PC25)
- **Cheaper characterisation (2026-12-20)**: the tx, step, slicer, vsel and ladder parts (CC runs)
- **The receive equaliser for the slow corner (2026-12-20)**: ctle v4 (CE runs)
- **The receive stage at each level (2026-12-20)**: the model's level-following receive stage (ML runs)
- **Integration of the slow corner's equaliser (2026-12-20)**: ctle v4 and the level-following model merged (LV_*, IL_*, IM_* runs)
- **The CI run at the end of the slow corner's equaliser (2026-12-20)**: CI runs Z9, Z10; a third attempt at the slow corner's width
- **Cheaper characterisation, second cut (2026-12-20)**: the ctle part and the workers' layout (CK runs)
- **The trained codes against the transistor eye (2026-12-20)**: where the trained codes land on the transistor eye (AL runs)
- **Cheaper margins and tests (2026-12-20)**: the model bench's margins and pytest made cheaper (MG runs)
- **Cheaper lane segments (2026-12-20)**: two segments against one run of the transistor lane (LC runs)
- **Cheaper mismatch PI runs (2026-12-20)**: the mismatch bench's PI part (MM1 .. MM13)
- **The receive equaliser v5 for the slow corner's width (2026-12-20)**: ctle v5's pull-down, not kept (CV runs)
- **Cost of CI, fifth cut (2026-12-20)**: CI within 150 CPU-minutes (CI runs Z11, Z12)
- **The landing figures' direction (2026-12-20)**: the lane at ss over PI codes, the landing figures' sign (LP runs)
- **The model with the equaliser's noise (2026-12-20)**: the ctle's noise counted in the margin (NM runs)
- **The quiet receive equaliser (2026-12-20)**: ctle v6 on its bench (QN runs, QNS scratch runs)
- **The quiet equaliser in the lane (2026-12-20)**: ctle v6 through the characterisation, the model and the lane (I, VA .. VC runs)
- **The CI run at the end of the quiet front end's change (Z13)**: CI runs Z13, Z14, Z15
- **The register block while busy and the logic bench's checks of the training (2026-12-20)**: CTRL writes while busy, the trim judged (RG runs)
- **The model's eye centre on the margin's criterion, the margin over seeds and the linear flow's own centre (2026-12-20)**: model/centre.py's centre (MC, MB runs)
- **The training's final pass, flags and trim (2026-12-20)**: TF, the cut-run flag, eye minimums, the trim's ties (TR runs)
- **The centre of a threshold run cut by the code range (2026-12-21)**: a cut run centred from its visible edge (CC1 .. CC11)
- **The training's pattern: PRBS15 while training (2026-12-20; branch prbs, not landed)**: PRBS15 while training, not landed (PB runs)
- **The training on the margin's criterion, merged (2026-12-21)**: what four branches landed and set aside; CI run Z16
- **Failure narratives moved from docs/failures.md (2026-12-21)**: the narratives of docs/failures.md's notes, by block
- **The cut run's centre in two passes of the datapath (2026-12-21)**: the datapath's two passes (PP runs), FP1, CI runs Z17, Z18, Z19

## Step of the lane (2026-12-18, tt)
A lane of 76 UI (16 UI of settling, the linearity pattern held 2 UI a level, 40 PRBS7 symbols,
12 UI of tail), hand-set codes of that day (level 2/3, de-emphasis 2, PI 0, thresholds 16),
written by `benches/lane.py`'s `write_deck` with the largest step at 2 ps and at 5 ps, run by
ngspice 45 alone (outside signoff, with the lane's cells and the tt header):
| step | time (s, machine shared by 6 runs) | v(pad_rx) vs 2 ps | ck edges vs 2 ps | errors | sub-eye heights (mV) |
|---|---|---|---|---|---|
| 2 ps | 357 | - | - | 7 of 40 | 51.8, 15.2, 20.0 |
| 5 ps | 218 | within 2.50 mV | within 0.69 ps | 7 of 40 | 51.3, 13.7, 19.1 |
The lane then ran at 5 ps, until ngspice lost its step at ff at 5 ps (and not at 4, 3 or 2 ps,
on the same deck cut to 5.5 ns; docs/failures.md); it runs at 4 ps since, at about the same cost.

## Sweep of level and de-emphasis codes (2026-12-18, tt)
The hand-set codes that this sweep and the lane runs below chose were the file `codes/handset.toml`
until the lane took its codes from the training; they are kept as `tests/cases/lane_codes.toml`
(a test input and an example for `benches/lane.py --codes`), and the sweep's code was removed
with them.
`make sweep-codes` (`signoff sim build/sim/sweep.toml lane_sweep --corner tt --out
build/sim/sweep_tt`, the configuration that the Makefile wrote then; the same bench is now
`benches/lane_sweep.toml`): twelve short lanes of 124 UI
(16 UI of settling, the linearity pattern held 8 UI a level, 64 PRBS7 symbols, 12 UI of tail),
step 5 ps (before the change to 4 ps), PI code 0 and thresholds at code 16 (the codes before this sweep), five ngspice runs
side by side. Heights are at each sub-eye's centre, the smaller of the ck and ckb slicers';
errors count against thresholds at code 16, which the sweep does not choose.
| msb lsb | de-emphasis | sub-eye heights low, mid, high (mV) | RLM at the tx pad | errors of 64 | PI code, threshold codes nearest the eye centres |
|---|---|---|---|---|---|
| 2 3 | 3 | 40.5 31.4 33.6 | 0.974 | 9 | 3; 27 16 6 |
| 2 3 | 4 | 39.7 37.5 35.7 | 0.976 | 29 | 0; 28 16 5 |
| 2 3 | 5 | 32.7 31.6 33.6 | 0.977 | 28 | 60; 28 16 4 |
| 4 2 | 3 | 39.8 34.2 32.3 | 0.944 | 10 | 2; 28 17 7 |
| 4 2 | 4 | 39.2 40.3 34.8 | 0.948 | 24 | 0; 28 17 6 |
| 4 2 | 5 | 32.4 33.6 33.0 | 0.951 | 29 | 60; 29 17 5 |
| 4 1 | 3 | 38.4 35.9 31.0 | 0.926 | 9 | 2; 27 16 7 |
| 4 1 | 4 | 38.0 41.8 34.0 | 0.930 | 30 | 0; 27 16 5 |
| 4 1 | 5 | 31.4 34.6 32.3 | 0.934 | 29 | 60; 28 16 4 |
| 4 0 | 3 | 35.3 39.7 27.8 | 0.881 | 18 | 2; 26 15 6 |
| 4 0 | 4 | 35.1 45.4 31.5 | 0.886 | 29 | 0; 26 15 4 |
| 4 0 | 5 | 29.2 37.3 30.3 | 0.892 | 30 | 60; 27 15 3 |
Chosen (`codes/handset.toml`): level 2/3, de-emphasis 4 (the largest smallest height, 35.7 mV),
PI code 0 (ck 0.5 ps after the eye centre), thresholds 28 16 5 (the taps nearest the sub-eye
centres 106.1, 151.6, 196.8 mV). After this sweep the WCK path's nets between its blocks took
clock-net wire loads (1 fF in place of 0.15 fF), so the lane runs below are on that netlist.

## Lane runs (2026-12-19)
Each `make sim-lane CORNER=C` (`signoff sim signoff/ebb_quad.toml lane --corner C --out
build/sim/lane_C`): 16 UI of settling (40 UI in L1, L2, L3), the linearity pattern (8 UI a level), 144 PRBS7 symbols,
12 UI of tail, then the linearity pattern again at de-emphasis 0; codes of `codes/handset.toml`
(level 2/3, de-emphasis 4; PI and thresholds as below).
| run | corner | step | PI, thresholds | errors of 144 | smallest height | RLM trained / 0 dB | energy (pJ/bit) |
|---|---|---|---|---|---|---|---|
| - | tt | 4 ps | 0; 28 16 5 | 0 | 35.3 mV | 0.976 / 0.959 | 0.892 |
| - | tt | 5 ps | 0; 28 16 5 | 0 | 35.1 mV | 0.976 / 0.959 | 0.892 |
| - | ss | 5 ps | 0; 28 16 5 (the tt codes) | 14 | 24.2 mV | 0.974 / 0.987 | 0.649 |
| - | ss | 5 ps | 61; 27 16 3 | 5 | 24.2 mV | 0.974 / 0.987 | 0.649 |
| - | ss | 4 ps | 59; 27 16 3 (in a copy of the project with that code) | 2 | 24.5 mV | 0.973 / 0.987 | 0.649 |
| - | ss | 4 ps | 58; 27 16 3 | 0 | 24.5 mV | 0.973 / 0.987 | 0.649 |
| - | ff | 5 ps, then 4 ps | 0; 28 16 5 | 0 | 38.4 mV | 0.960 / - | 1.228 |
| - | ff | 4 ps | 0; 28 16 5 | 0 | 38.4 mV | 0.960 / 0.929 | 1.228 |
| L1 | tt | 4 ps, 40 UI of settling | 0; 28 16 5 | 0 | 35.2 mV | 0.983 / 0.959 | 0.892 |
| L2 | ss | 4 ps, 40 UI of settling | 58; 27 16 3 | 0 | 24.5 mV | 0.993 / 0.980 | 0.649 |
| L3 | ff | 4 ps, 40 UI of settling | 0; 28 16 5 | 0 | 38.3 mV | 0.956 / 0.929 | 1.228 |
| L4 | tt | 4 ps, 40 UI of settling, the driver with 17 tail units a rail (2026-12-19, `--out build/sim/lane_tt`) | 0; 28 16 5 | 0 | 33.5 mV | 0.985 / 0.961 | 0.886 |
| L5 | ss | 4 ps, 40 UI, 17 tail units (`--out build/sim/lane_ss`) | 58; 27 16 3 | 2 | 25.3 mV | 0.989 / 0.983 | 0.645 |
| L6 | ss | 4 ps, 40 UI, 17 tail units (`--out build/sim/lane_ss2`) | 58; 27 15 2 (L5's nearest taps) | 0 | 25.3 mV | 0.989 / 0.983 | 0.645 |
| L7 | ff | 4 ps, 40 UI, 17 tail units (`--out build/sim/lane_ff`) | 0; 28 16 5 | 0 | 35.9 mV | 0.959 / 0.931 | 1.219 |
At tt (L1) ck rises 1.7 ps after the mean eye centre; at ss (L2) 4.7 ps before it, at ff (L3)
4.7 ps before it. The first ff run lost its step at 5 ps (its retry at 4 ps gave the figures of
its row, and the message of the lost step voided it as a signoff run). The settling prefix went
from 16 to 40 UI after the driver's tail bias was seen to settle with a time constant of about
0.7 ns (docs/failures.md, Driver): the RLM at tt and ss rose, the errors and heights stayed.
In L4 (17 tail units a rail, the same codes: de-emphasis 4 now puts 0.24 of the current on the
post tap, against 0.21 with 19 units) the levels moved: at the tx pad 78.2, 135.9, 191.1,
246.3 mV (71.5, 135.3, 196.2, 256.9 mV in L1), at the DRAM pad 81.1, 128.8, 171.5, 214.7 mV
(78.4, 129.0, 175.0, 220.4 mV); sub-eye heights 33.5, 34.8, 34.8 mV (ck and ckb alike), the
mean eye centre 8.2 ps before ck (1.7 ps in L1), the sub-eye centres 104.8, 150.4, 193.0 mV
against thresholds 107.5, 151.0, 196.8 mV (the report's nearest codes 27 16 3). Energy 0.886
pJ/bit: 0.0016 serialisers, 0.856 driver path, 0.020 WCK path, 0.0085 receiver. 16.4 minutes
of wall time on the shared machine. The codes were not set again: the training's job, or
`make sweep-codes` on this driver.
At ss (L5) the same move put the sub-eye centres at 100.4, 142.1, 180.6 mV against thresholds
99.6, 143.3, 181.8 mV (codes 27 16 3) with the eye centre at ck: 2 errors of 144; the report's
nearest taps, 27 15 2, gave 0 errors in L6 (heights 27.2, 29.0, 25.3 mV; 24.5 mV smallest in L2
with 19 units), and `codes/handset.toml` holds them for ss. At ff (L7), on the tt codes, 0
errors, heights 35.9, 36.1, 36.4 mV (38.3 mV smallest in L3), the thresholds 5.8 to 8.2 mV above
the sub-eye centres (nearest taps 26 14 2) and ck 2.3 ps after the eye centre. 15.5 (ss) and
17.8 (ff) minutes of wall time, two side by side.

## Driver attempts (2026-12-19, ss)
`signoff sim signoff/ebb_quad.toml driver --corner ss --out build/drv_ss` in copies of the
project (build/trialA, B, C) that differ from it by one change each:
| attempt | change | de-emphasis code 0 | code 7 |
|---|---|---|---|
| - | none (the project, `--out build/int/driver_ss`) | -3.13 dB | 1.15 dB |
| A | s2d devices doubled (inverters 4 and 6 fins, pass gate 4, cross-coupled pair 2) | -3.15 dB | 1.13 dB |
| B | pre-driver pull-ups 300 ohm in place of 500 | -2.97 dB | 1.33 dB |
| C | A and B | -2.98 dB | 1.32 dB |
None is kept (docs/failures.md, Driver). Then the bench's idle before the step went from 12 to
36 UI, letting the tail bias settle (`signoff sim signoff/ebb_quad.toml driver --corner C --out
build/int/drvL_C`, the project as committed with that change):
| corner | de-emphasis code 0 | code 7 | first UI / settled at code 0 |
|---|---|---|---|
| tt | -0.96 dB | 6.13 dB | 0.281 / 0.314 V |
| ss | -1.61 dB | 5.10 dB | 0.232 / 0.279 V |
| ff | -0.23 dB | 6.95 dB | - |

## Logic runs (2026-12-19)
The logic (`rtl/`) on this machine's Verilator 5.046, Icarus 13.0 and Yosys 0.69 with
read_slang; the model (`model/`, branch model as merged on 2026-12-19) on its synthetic test
input `tests/cases/model_params_synthetic.json` (a hand-made parameter file, no corner: the
characterisation's `model/params/{tt,ss,ff}.json` were not committed yet, so the cases train_tt,
train_ss and train_ff ran on the same file and say so in their result lines).
| run | command | figures |
|---|---|---|
| T1 | `signoff sim signoff/ebb_quad.toml reset --corner tt --out build/sim/reset` | unknown_outputs = 0, output_bits = 651; 1.4 s wall |
| G1 | `signoff sim signoff/ebb_quad.toml logic --corner tt --out build/sim/logic` (the RTL of the commit "Threshold grid of 9 points") | failures = 0, cases = 9; 3 min 46 s wall (Verilator build 35 s, about 25 s a training); train_* 43,033 word clocks, PI error 1 code, threshold error 1 code; closed_eye 6,369 word clocks, every lane's lock time-out, done low; offsets_3sigma 43,179, 1 and 1; skew 43,119, 1 and 1; bit_error: 1 bit error counted on lane 0, slicer 1's count 1, all else 0 |
| F1 | the project copied by `git archive` into `build/fault_logic`, `patch -p1 < tests/faults/fault_logic.patch`, `python3 rtl/tb/logic/run.py` there | failures = 6 of 9: tx_order and the five training cases (post rails wrong in every symbol); closed_eye, registers and bit_error pass |
| S1 | `python3 rtl/tb/logic/run.py --train tests/cases/model_params_synthetic.json --json ... --seed NAME`, seeds s1..s4, same RTL as G1 | s1: 42,811 word clocks, PI error 2, threshold 1; s2: 42,682, 2, 1; s3: 43,003, 1, 2 (lane 0, slicer 1: 7 against 9); s4: lane 3 timed out in the trim, where the model has no eye centre at its codes |
| Y1 | `make rtl-cells` (yosys `synth -flatten`, `dfflibmap` and `abc` on the slow-corner ASAP7 libraries of the stock flow's platform) | 13,299 cells of which 2,727 flip-flops and 1,066 buffers on flip-flop-to-flip-flop wires, for the RTL of the commit "Training: coarse two-dimensional acquisition" |
The PI error of 2 in S1 comes from the PI pass's fixed thresholds: at the edges of the PI run a
sub-eye cut by the end of the code range (or tilted) stays open only near one end of its run,
so one threshold at the run's middle closes early on one side. Worked on the model (noiseless,
seed s1, lane 2): the run of PI codes where every slicer is open at some threshold is 24..37
(middle 30); at the thresholds of its middle, 27..35 (middle 31). The PI passes now count a
slicer open at either quarter point of its run (the commit "PI passes in two windows").

With the PI passes in two windows (the commit "PI passes in two windows"; the RTL as committed):
| run | command | figures |
|---|---|---|
| G2 | `signoff sim signoff/ebb_quad.toml logic --corner tt --out build/sim/logic` | failures = 0, cases = 9; 3 min 55 s wall, 4 min 23 s CPU (Verilator build included); train_tt, train_ss, train_ff (the same synthetic file) 46,237 word clocks, PI error 1 code, threshold error 1 code, largest offset before trim 40.0 mV, after 1.29 mV; closed_eye 3,953 word clocks (every lane's lock time-out; the schedule ends when no lane is left), done low; offsets_3sigma 46,437, 1 and 1; skew 46,555, 1 and 1; bit_error 1 bit counted, slicer 1's count 1, all else 0 |
| S2 | `python3 rtl/tb/logic/run.py --workdir build/logic_seeds --train tests/cases/model_params_synthetic.json --json build/logic_seeds/q_train_SEED.json --seed SEED`, seeds s1..s6 | PI error at most 1 code in all six; threshold error 1 in s1, s2, s3, s6 and 2 in s4 (lane 0, slicer 1: 12 against 10) and s5 (lane 2, slicer 3: 22 against 24); s1 lane 0 and s4 lane 3 ended in the trim's time-out at codes where the model has no eye centre; 46,126 to 46,339 word clocks |
| T2 | `python3 rtl/tb/logic/run.py --workdir build/logic_trace --cases train_tt --trace docs/img/training_trace.png` | the committed training trace |
| Y2 | `make rtl-cells` | 14,652 cells, of which 2,984 flip-flops and 1,290 buffers on flip-flop-to-flip-flop wires |
The threshold errors of 2 in S2 are the noisy measurement against the model's noiseless centre:
the two ends of a run of error-free codes shrink by different amounts under 2 mV of slicer
noise and 1 ps of jitter where the sub-eye's two edges have different slopes (worked on the
model for s5, lane 2, slicer 3: noiseless run 17..31, middle 24; the trained code 22 is the
middle of a run from 17 to 27 or 28, so the noisy windows found the codes above that shut; this
is read from the codes, the run's ends are not registers).
## Model runs (2026-12-19)
On the synthetic test input (`tests/cases/model_params_synthetic.json`: a hand-made driver and
clock on the channel's own RLGC equations, no corner), on this machine shared by several
workers (load average 4 to 6 of 8 cores):
| run | command | figures |
|---|---|---|
| M1 | `make bench-model` (twice) | Slice.run: 3.3e5 and 3.4e5 symbols a second a lane with noise and jitter, 5.7e5 and 6.2e5 noiseless; word(): 107 us a call (7.5e4 symbols a second a lane), 50,000 calls in 5.3 s. The same word() loop took 58 to 80 us a call in drafts at a load near 2 |
| M2 | `python3 model/report.py tests/cases/model_params_synthetic.json` | margin_ui 0 (lane 0, slicer 2, early side), margin_linear_ui 0; linear ceiling 34.5 mV high and 0.124 UI wide at +-15 mV at de-emphasis 4 (levels 2/3); neighbour: the lane bench's alignment ranks 111 of 127 (34.4 mV; worst alignment 68, 32.3 mV; quiet 33.9 mV); the lane bench's own eye 35.6 mV, 0 UI; 9.9 CPU-seconds |
| M3 | `python3 -m pytest -q tests` | 233 passed in 24 s; of them the model's statistical error rate against a Monte Carlo of Slice.run (240k random symbols a lane, 8 lanes, codes 5 PI codes off the eye centre): 965 errors against 1010 estimated (1.04e-3 and 1.09e-3 of the high sub-eye), 1655 against 1650, 23594 against 23820, 19575 against 19570 |
On the synthetic file the margins are 0: several slicers err above 1e-12 at their own sampling
instant (the eye is about 34 mV high with 11 mV offsets trimmed to the nearest 2.5 mV code and
2 mV of noise). The speed's noise-on figure is bound by the five Gaussian draws a slot.

## Model on the characterisation's draft file at tt (2026-12-19)
The characterisation's parameter file at tt is not in this branch yet. Its draft, written by
`signoff sim benches/characterise.toml characterise --corner tt --out build/sim/char_tt` (run of
2026-12-19 in the characterisation's worktree, from a model/characterise.py with uncommitted
changes; its generator line says so), was copied out of that run folder and read, not committed:
| run | command | figures |
|---|---|---|
| M4 | `python3 model/report.py PARAMS --corner tt` | margin_ui 0 (lane 0, slicer 3, early side), margin_linear_ui 0; linear ceiling 37.9 mV high and 0.170 UI wide at +-15 mV at de-emphasis 4 (levels 2/3); neighbour: the lane bench's alignment ranks 91 of 127 (36.7 mV; worst alignment 67, 34.8 mV; quiet 36.9 mV); the lane bench's own eye at its hand-set codes 37.3 mV, 0.096 UI (the transistor lane, L1: 35.2 mV, 0 UI); 14.4 CPU-seconds |
| M5 | `python3 model/bench_speed.py PARAMS` (load average 1.9) | run 2.9e5 symbols a second a lane with noise, 5.0e5 noiseless; word() 106 us a call, 50,000 calls in 5.3 s (the file's step is 11.9 ns long: 96 cursors) |
| M6 | `Slice(p, noise=False, offsets_v=0, skew=0).eye_centre(0)` (a Python line) | PI 28 (or 60: runs 21..36 and 53..4), thresholds 25 15 5; the lane's hand-set PI 0 is 4 codes after 60, which is what the aperture in the file (14.1 ps) and the lane bench's report (ck 1.7 ps after the eye centre, L1) put together say |
### The causes separated (2026-12-19, tt and ss)
`signoff sim build/drvstep/drvstep.toml drv_step --corner C --out build/sim/step1_C`, with
build/drvstep/drvstep.toml a private configuration that includes `signoff/ebb_quad.toml` and adds
`[[bench]] name = "drv_step", deck = "benches/drv_step.sp"` (not committed; two lines). The
project as committed then (19 tail units a rail): the driver bench's stimulus, the pad into an
ideal 25 ohm || 200 fF (the line's 50 ohm and the pad, beside the driver's own 50 ohm) or into
the channel as the driver bench loads it, codes 0 and 7.
| corner | load | code 0 (dB) | code 7 (dB) | pad at code 0: first UI / settled (V) | vbp before, kick, after the step (V) |
|---|---|---|---|---|---|
| tt | ideal 25 ohm, 200 fF | -0.09 | 6.99 | 0.2925 / 0.2956 | 0.3002, +1.7 mV (code 0) / +2.7 mV (code 7), 0.3001 |
| tt | channel | -0.96 | 6.13 | 0.2813 / 0.3141 | the same within 0.1 mV |
| ss | ideal 25 ohm, 200 fF | -0.13 | 6.60 | 0.2628 / 0.2668 | 0.2650, +1.2 mV / +1.9 mV, 0.2633 |
| ss | channel | -1.61 | 5.10 | 0.2316 / 0.2786 | the same within 0.1 mV |
Into the ideal load the pad moved from 0.2957 to 0.2956 V between 250 ps and 1 ns after its
crossing at tt (0.2663 to 0.2667 V at ss): no creep. The figures into the channel equal those of
the driver bench (D1, D2). So the code-0 figure is the channel's near end, and the bias is not its
cause ("Design failures met", Driver).

The same near end from the channel's own equations, `python3 channel/nearend.py` (an ideal
current step with a 20 ps ramp into the back-termination || the channel, read as the driver
bench reads the pad; each corner's res_scale on both 50 ohm ends and its cap_scale on the pads):
| corner | back-termination, far end | first UI | settled | first/settled |
|---|---|---|---|---|
| tt | 50, 50 ohm | 23.95 ohm | 26.73 ohm | -0.95 dB |
| ss | 60, 60 ohm | 26.03 ohm | 31.48 ohm | -1.65 dB |
| ss | 60, 50 ohm (far end not scaled) | 26.03 ohm | 29.34 ohm | -1.04 dB |
| ff | 40, 40 ohm | 21.39 ohm | 21.90 ohm | -0.21 dB |
| ff | 40, 50 ohm (far end not scaled) | 21.39 ohm | 23.58 ohm | -0.84 dB |

### Attempts on the driver (2026-12-19)
`signoff sim signoff/ebb_quad.toml driver --corner C --out build/drv_C` in copies of the project
(build/trialA, build/trialB) that differ from it by one change each:
| attempt | change | corner | code 0 | code 1 | code 2 | code 4 | code 7 |
|---|---|---|---|---|---|---|---|
| - | none (D1, D2, D3) | tt / ss / ff | -0.96 / -1.61 / -0.23 dB | | | | 6.13 / 5.10 / 6.95 dB |
| A | a bias ten times stiffer: Nmp_ref 100 fins, Nmn_mir 90 fins (1.28 mA into the reference) | ss | -1.57 dB | -0.96 dB | -0.35 dB | 1.17 dB | 5.22 dB |
| B | 17 tail units a rail in place of 19 (10 main-only; 44 and 22 fins a unit), so 7/17 on the post tap at code 7 | tt | -0.96 dB | -0.29 dB | +0.39 dB | 2.25 dB | 8.47 dB |
| B | the same | ss | -1.60 dB | -0.93 dB | -0.25 dB | 1.56 dB | 7.12 dB |
| B | the same | ff | -0.24 dB | +0.38 dB | +1.05 dB | 2.94 dB | 9.42 dB |
A moved code 0 by 0.04 dB and code 7 by 0.12 dB at ss for 0.8 mW more: not kept. B is kept: code
7 holds 6 dB at every corner. A third attempt on code 0, a fixed post-tap current at code 0, is
read off B's own codes: one unit (B's code 1) gives -0.29, -0.93, +0.38 dB and two units (code 2)
+0.39, -0.25, +1.05 dB at tt, ss, ff; no fixed post fraction keeps all three corners within
+-0.5 dB, since one code's figures span 1.3 dB between ss and ff. Not kept (code 0 would carry
de-emphasis). deemph_off is out of the driver's reach while the row is read at the pad with the
channel attached ("Design failures met", Driver).

### Driver checks (2026-12-19)
The project as committed with attempt B (17 tail units a rail):
| run | command | corner | code 0 | code 7 | pad at code 0: low, first UI, settled (V) |
|---|---|---|---|---|---|
| D4 | `signoff sim signoff/ebb_quad.toml driver --corner tt --out build/sim/driver_tt` | tt | -0.96 dB | 8.47 dB | 0.0000, 0.2779, 0.3103 |
| D5 | the same, `--corner ss --out build/sim/driver_ss` | ss | -1.60 dB | 7.12 dB | 0.0002, 0.2291, 0.2754 |
| D6 | the same, `--corner ff --out build/sim/driver_ff` | ff | -0.24 dB | 9.42 dB | 0.0000, 0.3251, 0.3341 |
Codes 1 to 6 as attempt B above. Each run took 13 to 14 minutes of wall time on the shared
machine (one core each, two side by side).
The same driver in the step bench (`signoff sim build/drvstep/drvstep.toml drv_step --corner C
--out build/sim/step2_C`, the private configuration above):
| run | corner | load | code 0 | code 7 | pad at code 0, 250 ps and 1 ns after the crossing (V) | vbp before, largest kick, after (V) |
|---|---|---|---|---|---|---|
| S1 | tt | ideal 25 ohm, 200 fF | -0.09 dB | 9.28 dB | 0.2920, 0.2919 | 0.3002, +2.5 mV (code 7), 0.3001 |
| S1 | tt | channel | -0.96 dB | 8.47 dB | 0.2993, 0.3094 | the same within 0.1 mV |
| S2 | ss | ideal 25 ohm, 200 fF | -0.13 dB | 8.62 dB | 0.2633, 0.2636 | 0.2649, +1.8 / -1.4 mV (code 7), 0.2633 |
| S2 | ss | channel | -1.60 dB | 7.12 dB | 0.2480, 0.2654 | the same within 0.3 mV |
Into the channel, the figures are D4's and D5's; into the ideal load the pad holds within 0.15 %
after 250 ps. The bias is unchanged from the 19-unit driver, and so are its kicks.
`signoff sim build/drvstep/drvstep.toml drv_dc --corner tt --out build/sim/drvdc_tt` and
`... driver_rlm --corner tt --out build/sim/rlm_tt` (the same configuration with those decks
added) gave the figures in the headers of `benches/drv_dc.sp` and `benches/driver_rlm.sp`
(RLM at the pad 0.962 at code 0 and 0.985 at code 4).

## s2d trials (2026-12-19, tt)
`signoff sim build/drvstep/drvstep.toml s2d_tran --corner tt --out build/s2d_tt` (the private
configuration of the driver attempts with `[[bench]] name = "s2d_tran", deck =
"benches/s2d_tran.sp"` added) in copies of the project (build/trialSa .. Sd) that differ from it
by the s2d's sizes; the s2d driven by a kit BUFx4_ASAP7_75t_R and loaded by its pre-driver and
the driver (17 tail units a rail); the first row in the project itself (`--out
build/sim/s2d0_tt`). 1 min 44 s a run.
| trial | s2d sizes (fins) | outp rise / fall | outn rise / fall | crossing skew, worst (rise, fall) | outp duty (input 51 %) | s2d delay | pre-driver rise / fall |
|---|---|---|---|---|---|---|---|
| - | as committed: inverters 2/2 and 3/3 (NMOS/PMOS), pass gate 2/2, cross-coupled 1/1 | 43.0 / 26.0 ps | 45.0 / 27.25 ps | 10.0 ps (-7.25, +10.0) | 54.7 % | 30.4 ps | 19.8 / 16.9 ps |
| Sa | output PMOS 5 | 30.0 / 22.0 ps | 31.75 / 24.0 ps | 17.75 ps (-14.75, +17.75) | 57.6 % | 26.5 ps | 18.1 / 13.5 ps |
| Sb | Sa and cross-coupled PMOS 2 | 30.0 / 22.5 ps | 31.25 / 24.0 ps | 18.0 ps (-15.25, +18.0) | 57.7 % | 26.9 ps | 18.1 / 13.6 ps |
| Sc | Sa, first inverter PMOS 4, pass-gate PMOS 4 | 29.75 / 23.0 ps | 31.0 / 24.75 ps | 15.25 ps (-13.25, +15.25) | 56.2 % | 25.9 ps | 18.5 / 13.3 ps |
| Sd | output 4/5, first inverter 3/4, pass gate 3/4 | 28.25 / 18.5 ps | 29.5 / 20.0 ps | 10.75 ps (-8.75, +10.75) | 54.8 % | 22.5 ps | 18.4 / 12.5 ps |
A stronger output PMOS alone speeds the rise and makes the skew and the duty worse: every
output's rising crossing leads (the first stage's rising edges, the inverter's PMOS and the
pass gate's PMOS, are its slow ones). Sd speeds all edges and keeps the skew and duty where
they were, but puts 1.75 times the gate and pass-gate load on the serialiser's output, sized
for the present s2d (`analog/mux4.sp`, output inverter of 4 fins for 17.8 ps edges into two s2d).
None is kept: Sd needs the mux4's output inverter resized and the driver and lane benches run
again, which was not done.
## Characterisation for the model (2026-12-19)
`make characterise CORNER=C` (`signoff sim benches/characterise.toml characterise --corner C
--out build/sim/char_C`, then the run's params.json copied to `model/params/C.json`), the code
of commit e6b5e65 (the files' generator line). K1 ran alone on the shared machine (load
average 1.4 to 3), K2 and K3 side by side. CPU time of each part, this process and its ngspice
children (cpu_PART_s):
| run | corner | tx (DC table) | step | xtalk | pi | ladder | slicer | vsel | all | wall |
|---|---|---|---|---|---|---|---|---|---|---|
| K1 | tt | 49.9 s | 53.2 s | 0.5 s | 105.9 s | 0.8 s | 20.2 s | 2.3 s | 232.8 s | 3 min 56 s |
| K2 | ss | 51.6 s | 53.7 s | 0.4 s | 116.9 s | 1.0 s | 18.8 s | 2.9 s | 245.6 s | 4 min 8 s |
| K3 | ff | 51.2 s | 66.5 s | 0.3 s | 106.2 s | 0.6 s | 18.6 s | 2.5 s | 245.9 s | 4 min 9 s |
The same PI deck cost 82.6 s of the 218 s of a K1-like run of the previous schedule (8 periods of
start-up, 4 at code 16, a 3 ns step) when the machine was less busy: the PI's share moves with
the machine's load. Per part, what ran:
- tx: 2073 ops in 129 decks (128 of 1 to 25 ops, one check deck of 25) and a calibration op.
- step: one op of the DC path (the step's start), then 3.6 ns of transient (1 ns of symbol 0,
  2.5 ns of response) at a largest step of 2 ps, and the channel's linear tail in Python.
- xtalk: the channel's RLGC equations in Python, no ngspice run.
- pi: 13.25 ns of transient (14 periods of start-up, codes 1 .. 15 at two periods and one LSB,
  code 16 at six, code 17 at two) at a largest step of 2 ps.
- slicer: 1.75 ns (finding the clocks' phase) and 5.1 ns (3 periods, the sweep of 15 offsets
  and two held cycles) at a largest step of 2 ps; vsel: 151 ns at a largest step of 0.5 ns;
  ladder: one op.

Main figures (schematic, from the runs' figures.json and parameter files):
| figure | K1 tt | K2 ss | K3 ff |
|---|---|---|---|
| channel's DC resistance | 3.510 ohm | 3.510 ohm | 3.510 ohm |
| DRAM pad, symbols 0..3 held, level 2/3, de-emphasis 0 | 0.02, 98.79, 192.63, 284.77 mV | 0.21, 91.15, 175.81, 258.54 mV | 0.00, 102.51, 200.56, 297.20 mV |
| DRAM pad, the same at de-emphasis 4 | 65.65, 123.23, 178.45, 234.23 mV | 62.24, 115.47, 165.67, 216.38 mV | 67.43, 127.07, 184.58, 242.70 mV |
| driver pad, symbols 0..3 held, level 2/3, de-emphasis 0 | 0.02, 105.73, 206.15, 304.76 mV | 0.22, 96.49, 186.10, 273.66 mV | 0.00, 111.50, 218.16, 323.28 mV |
| driver pad, the same at de-emphasis 4 | 70.26, 131.88, 190.97, 250.68 mV | 65.88, 122.23, 175.36, 229.04 mV | 73.35, 138.22, 200.77, 264.00 mV |
| copied DC entries against their own ops (check deck) | 1 uV | 1 uV | 0 uV |
| step: pads before it against the DC table (tx, rx) | -0.016, -0.015 mV | -0.133, -0.191 mV | -0.006, -0.005 mV |
| step at 2.5 ns, run against the channel's linear step (tx, rx) | 1.0245 / 1.0272, 0.9595 / 0.9630 | 1.0160 / 1.0197, 0.9622 / 0.9669 | 1.0345 / 1.0373, 0.9503 / 0.9544 |
| step at its last sample, 12 ns (tx, rx) | 1.0048, 0.9937 | 1.0036, 0.9946 | 1.0062, 0.9920 |
| step's first sample after the window opens (t0_s) | 64 ps | 84 ps | 50 ps |
| DRAM pad's step leaves 0 (0.2 %) | 492 ps | 520 ps | 474 ps |
| crosstalk peak (per volt of the neighbour's source), at | 3.777 mV, 456 ps | 3.642 mV, 458 ps | 3.838 mV, 454 ps |
| PI DNL (largest step less 1 LSB), steps | 0.2833 LSB, 0.717 .. 1.127 | 0.5611 LSB, 0.439 .. 1.297 | 0.2439 LSB, 0.756 .. 1.234 |
| PI ck at code 0 after wi's 50 % point | 115.22 ps | 155.64 ps | 89.45 ps |
| PI symmetry check, code 17 against 1 + 62.5 ps (ck, ckb) | -0.001, 0.009 ps | 0.074, 0.101 ps | 0.000, 0.001 ps |
| ladder: mid-points of codes 15/16 | 75.000, 150.001, 225.000 mV | 71.249, 142.500, 213.750 mV | 78.750, 157.500, 236.250 mV |
| aperture: ck low, mid, high; ckb low, mid, high | 13.18, 13.86, 14.56; 13.79, 14.36, 14.93 ps | 19.31, 20.01, 20.70; 19.64, 20.26, 20.86 ps | 9.74, 10.43, 11.14; 9.73, 10.27, 10.80 ps |
| aperture_s (their mean) | 14.11 ps | 20.01 ps | 10.35 ps |
| selector tau: low, mid, high window (up / down) | 11.05/10.62, 14.36/14.03, 17.49/17.26 ns | 16.19/15.61, 20.97/20.54, 25.77/25.50 ns | 7.86/7.55, 10.10/9.87, 12.11/11.94 ns |
| tau_s (the largest) | 17.49 ns | 25.77 ns | 12.11 ns |
The decisions on inputs held 2 mV above and below their thresholds were right on all six slicers
at each corner. The PI DNL at ss and ff equals the pi bench's of P2 and P3 (0.561 and 0.244 LSB).

### Against the pi bench (tt)
`signoff sim signoff/ebb_quad.toml pi --corner tt --out build/sim/pi_tt` (2026-12-19; it ran
wire_wck_scale 1 and 2 side by side, 6 min 11 s of wall time, 12 min 13 s of CPU): dnl_lsb
0.28328 (2x: 0.31024), nonmonotonic_steps 0. `python3 model/characterise.py --compare-pi
model/params/tt.json build/sim/pi_tt/spec/pi/tt/pi_summary.json`: every one of the 64 steps
within 0.0025 LSB of the bench's (the largest at 63 -> 0), every phase within 0.044 ps. The
characterisation simulates 13.25 ns against the bench's 40.05 ns.

### Design runs behind the method (tt, build/dev/, not committed)
Decks written by model/characterise.py's functions (or their drafts) and run by ngspice with
signoff's tt header and cells, by hand:
- DC: a cold `op` of the pre-drivers and the driver with the channel took 159 iterations
  (0.6 s); with nodesets of the same state 4, of a state one level code away 5, of another
  de-emphasis code or tap state gmin stepping again (158). With predicted nodesets 6 to 13. A
  deck of 16 copies: 13 iterations in 4.1 s for 2 ops; one copy: 150 iterations in 0.5 s for 25
  ops. The full table of 3200 ops: 73 s of CPU, 128 decks in turn; against it, every copied
  entry of the rule of 2073 ops within 2 uV (the previous symbol at de-emphasis 0 moves the pads
  by up to 215 uV, so it is not copied).
- PI, the circuit of benches/pi.sp, codes 0 .. 63 and 0: a period and one LSB a code (four at a
  quadrant's first code), 21.9 ns: steps within 0.109 LSB of the bench's (the quadrant entries);
  the bench's own schedule with 1.1 ns less start-up, 38.9 ns: within 0.014 LSB. Codes 0 .. 18 at
  one period: a largest step of 4 ps in place of 2 ps moved ck's edges by up to 0.24 ps. With and
  without the kit cells on the slicers' q and qb: every ck and ckb edge within 1 fs.
- step: the whole transmit path's op, with all clocks low: gmin stepping failed, source stepping
  converged after 59 s; with the clocks in window 3: source stepping failed after 315 s. The
  channel's linear step (channel/rlgc.py) against the transistor step at 4 ns: 1.0199 against
  1.0183 at the driver pad, 0.9776 against 0.9751 at the DRAM pad.
- xtalk: the transistor driver held at symbol 0 and six slicers in reset on the lane's ends, in
  ngspice (30.7 s of CPU): peak 3.831 mV per V at 458 ps; the resistor ends on the RLGC
  equations (1.6 s): 3.776 mV per V at 456 ps, every sample within 0.17 mV per V of ngspice's.
- slicer: with and without the kit cells on q and qb, the six apertures within 0.001 ps
  (29.6 s against 19.5 s of CPU).

## Model runs (2026-12-19)
On the synthetic test input (`tests/cases/model_params_synthetic.json`: a hand-made driver and
clock on the channel's own RLGC equations, no corner), on this machine shared by several
workers (load average 4 to 6 of 8 cores):
| run | command | figures |
|---|---|---|
| M1 | `make bench-model` (twice) | Slice.run: 3.3e5 and 3.4e5 symbols a second a lane with noise and jitter, 5.7e5 and 6.2e5 noiseless; word(): 107 us a call (7.5e4 symbols a second a lane), 50,000 calls in 5.3 s. The same word() loop took 58 to 80 us a call in drafts at a load near 2 |
| M2 | `python3 model/report.py tests/cases/model_params_synthetic.json` | margin_ui 0 (lane 0, slicer 2, early side), margin_linear_ui 0; linear ceiling 34.5 mV high and 0.124 UI wide at +-15 mV at de-emphasis 4 (levels 2/3); neighbour: the lane bench's alignment ranks 111 of 127 (34.4 mV; worst alignment 68, 32.3 mV; quiet 33.9 mV); the lane bench's own eye 35.6 mV, 0 UI; 9.9 CPU-seconds |
| M3 | `python3 -m pytest -q tests` | 233 passed in 24 s; of them the model's statistical error rate against a Monte Carlo of Slice.run (240k random symbols a lane, 8 lanes, codes 5 PI codes off the eye centre): 965 errors against 1010 estimated (1.04e-3 and 1.09e-3 of the high sub-eye), 1655 against 1650, 23594 against 23820, 19575 against 19570 |
On the synthetic file the margins are 0: several slicers err above 1e-12 at their own sampling
instant (the eye is about 34 mV high with 11 mV offsets trimmed to the nearest 2.5 mV code and
2 mV of noise). The speed's noise-on figure is bound by the five Gaussian draws a slot.

## Model on the characterisation's draft file at tt (2026-12-19)
The characterisation's parameter file at tt is not in this branch yet. Its draft, written by
`signoff sim benches/characterise.toml characterise --corner tt --out build/sim/char_tt` (run of
2026-12-19 in the characterisation's worktree, from a model/characterise.py with uncommitted
changes; its generator line says so), was copied out of that run folder and read, not committed:
| run | command | figures |
|---|---|---|
| M4 | `python3 model/report.py PARAMS --corner tt` | margin_ui 0 (lane 0, slicer 3, early side), margin_linear_ui 0; linear ceiling 37.9 mV high and 0.170 UI wide at +-15 mV at de-emphasis 4 (levels 2/3); neighbour: the lane bench's alignment ranks 91 of 127 (36.7 mV; worst alignment 67, 34.8 mV; quiet 36.9 mV); the lane bench's own eye at its hand-set codes 37.3 mV, 0.096 UI (the transistor lane, L1: 35.2 mV, 0 UI); 14.4 CPU-seconds |
| M5 | `python3 model/bench_speed.py PARAMS` (load average 1.9) | run 2.9e5 symbols a second a lane with noise, 5.0e5 noiseless; word() 106 us a call, 50,000 calls in 5.3 s (the file's step is 11.9 ns long: 96 cursors) |
| M6 | `Slice(p, noise=False, offsets_v=0, skew=0).eye_centre(0)` (a Python line) | PI 28 (or 60: runs 21..36 and 53..4), thresholds 25 15 5; the lane's hand-set PI 0 is 4 codes after 60, which is what the aperture in the file (14.1 ps) and the lane bench's report (ck 1.7 ps after the eye centre, L1) put together say |

## Model on the characterisation's parameter files (2026-12-19)
`model/params/{tt,ss,ff}.json` as committed by the characterisation (each file's `run` names its
`signoff sim benches/characterise.toml characterise --corner C` run), after `git merge char`;
machine load average 3 to 5:
| run | command | figures |
|---|---|---|
| M7 | `python3 model/report.py model/params/C.json --corner C`, C = tt, ss, ff | margin_ui 0 / 0 / 0 and margin_linear_ui 0 / 0 / 0 (tt / ss / ff: the default 8-lane Slice at the hand-set level codes and its eye centres); linear ceiling 37.9 mV and 0.169 UI / 32.3 mV and 0.065 UI / 40.4 mV and 0.195 UI, all at de-emphasis 4; the lane bench's neighbour alignment ranks 91 / 58 / 68 of 127 (worst alignments 67 / 14 / 67, 2.0 / 1.5 / 1.6 mV lower); the lane bench's own eye at its hand-set codes 37.3 mV, 0.097 UI / 31.9 mV, 0 UI / 39.3 mV, 0 UI (the transistor lane: 35.2 / 24.5 / 38.3 mV, 0 UI, runs L1, L2, L3); 13.6 / 11.9 / 15.5 CPU-seconds |
| M8 | `python3 model/bench_speed.py model/params/tt.json` | run 2.8e5 symbols a second a lane with noise, 4.8e5 noiseless; word() 108 us a call, 50,000 calls in 5.4 s |
| M9 | the Monte Carlo of tests/test_model_ser.py on tt.json (a script of the same lines; 8 lanes without offsets or skew, 240k random symbols a lane, 4 PI codes after the eye centre and 5 before) | at 4 after: no error counted where 1e-12 to 6e-11 are estimated; at 5 before: low sub-eye 1256 errors against 1311 estimated (ck) and 1238 against 1173 (ckb), high 2274 against 2217 and 2040 against 2001 |
| M10 | `ser.margin` of lane 0 on tt.json without offsets or skew, at its eye centre (PI 28, thresholds 25 15 5) | 0: the low and high sub-eyes err above 1e-12 at the eye centre's threshold codes. The middle sub-eye's slicers: 0.016 UI early and 0.074 UI late (ck), 0.019 and 0.071 (ckb); with linear levels and ideal PI steps 0.017 and 0.128, 0.018 and 0.127: the late side that the linear flow reports, 0.05 UI more than the model |

## Replica bias trial (2026-12-19, tt, ss, ff)
`signoff sim build/drvstep.toml drv_dc --corner C --out build/dc_C` in copies of the project
(build/trialR_10_2, _4, _8) whose reference diode Nmp_ref (10 fins) has its drain at a node
xrep and a PMOS Nmp_rsw (2, 4 or 8 fins, gate at vss) from xrep to vbp, so that the reference
sits at about the tails' Vsd instead of its own Vsg. Sum of the main taps at code 0:
| Nmp_rsw | tt | ss | ff | ss / tt | RLM at DC, tt |
|---|---|---|---|---|---|
| none (as committed, in the project: `--out build/sim/drvdc_C`) | 11.91 mA | 9.04 mA | 15.61 mA | 0.76 | 0.977 |
| 8 fins | 13.73 mA | 10.70 mA | 17.62 mA | 0.78 | 0.947 |
| 4 fins | 17.65 mA | 12.62 mA | 22.70 mA | 0.71 | 0.834 |
| 2 fins | 20.68 mA | 13.71 mA | 29.07 mA | 0.66 | 0.723 |
The replica raises every corner's current (the reference would need more fins to give 12 mA at
tt again) but does not hold the current at ss against tt better (0.78 against 0.76; 0.83 would
hold I*R): at ss the headroom of the tails and switches under the 0.665 V supply, not the
reference's Vsd, takes the current. Not pursued.

## The loop closed: characterisation, model, training, transistor lane (2026-12-19)
Each bench through signoff at one corner, on the project with the 17-unit driver, the machine
shared by up to nine runs (wall times are long for that reason):
| run | command | what it gave |
|---|---|---|
| K4, K5, K6 | `make characterise CORNER=tt` (ss, ff) | `model/params/tt.json`, `ss.json`, `ff.json` as committed (the files of the 19-unit driver replaced) |
| B1 | `signoff sim signoff/ebb_quad.toml model --corner tt --out build/sim/model_tt` | wire_wck_scale 1: margin_ui 0, margin_linear_ui 0, train_word_clocks 46,402, pi_code_error 1, threshold_code_error 1, offset_before 36.1 mV, offset_after 1.29 mV, 8 of 8 lanes done; wire_wck_scale 2: margin 0, 46,372 word clocks, pi_code_error 2, threshold_code_error 1 |
| B2 | the same, `--corner ss --at wire_wck_scale=1.0 --out build/sim/model_ss` | margin_ui 0, margin_linear_ui 0, 46,408 word clocks, pi_code_error 1, threshold_code_error 2 (missed), offsets 40.0 / 1.29 mV |
| B3 | the same, `--corner ff --at wire_wck_scale=1.0 --out build/sim/model_ff` | margin_ui 0, margin_linear_ui 0, 46,507 word clocks, pi_code_error 1, threshold_code_error 1, offsets 37.4 / 1.29 mV |
| B4 | B1 at wire_wck_scale 1 in a copy of the project with `tests/faults/fault_circuit_model.patch` applied (`--out build/sim/model_tt` in that copy) | first: the characterisation refused the DC table (levels out of order) and the bench exited 1, a crash (docs/failures.md, "Model bench and its fault"); after the fix: every lane ends in its lock time-out after 3,817 word clocks, no model eye centre, pi_code_error and threshold_code_error not printed (train_pi and train_threshold not measured); train_word_clocks was then printed and met its row, so it is now printed only for a training that ends in done |
| B5 | `make model-report CORNER=tt` | linear ceiling 36.3 mV high and 0.143 UI wide at +-15 mV at de-emphasis 4 (levels 2/3, 17 tail units); the lane bench's neighbour alignment ranks 91 of 127 (35.6 mV; the worst, alignment 67, 33.1 mV) |
| L8 | `signoff sim signoff/ebb_quad.toml lane --corner tt --out build/sim/lane_tt` | trained codes (lane 0 of the training with zero offsets and skews) level 4/3, de-emphasis 3, PI 32, thresholds 24 16 5 24 15 5; 0 errors of 144; smallest sub-eye 32.7 mV (ckb, high), 0 UI at +-15 mV; RLM 0.962 trained, 0.938 at 0 dB; energy 0.903 pJ/bit; agree_height 4.38 % (model 34.1 mV), agree_width 4.54 % (model 0.396 UI, transistors 0.415 UI at the threshold); the lane report puts ck 6.7 ps before the mean eye centre (PI 34 nearest); 29 minutes of wall time |
| L9 | `signoff sim signoff/ebb_quad.toml lane --corner ss --out build/sim/lane_ss` | trained codes level 3/3, de-emphasis 3, PI 25, thresholds 24 15 3 25 13 3; 0 errors of 144; smallest sub-eye 22.2 mV (ckb, high), 0 UI at +-15 mV; RLM 0.982 trained, 0.967 at 0 dB; energy 0.653 pJ/bit; agree_height 26.4 % (model 28.1 mV, missed), agree_width 10.3 % (model 0.339 UI, transistors 0.377 UI); ck 13.9 ps before the mean eye centre (the lane report: PI 29 nearest) |
| L10 | `signoff sim signoff/ebb_quad.toml lane --corner ff --out build/sim/lane_ff` | trained codes level 2/3, de-emphasis 4, PI 62, thresholds 25 14 3 25 14 3; 0 errors of 144; smallest sub-eye 36.2 mV, 0.058 UI at +-15 mV; RLM 0.959 trained, 0.931 at 0 dB; energy 1.219 pJ/bit; agree_height 0.50 % (model 36.4 mV), agree_width 2.51 % (model 0.509 UI, transistors 0.522 UI); ck 6.3 ps before the mean eye centre |
| G3 | `signoff sim signoff/ebb_quad.toml logic --corner tt --out build/sim/logic` | 1 failure of 9 cases: train_ss, lane 0's thresholds 22 6 4 26 14 1 against the model's 22 7 4 26 16 1; train_tt and train_ff pass (PI and threshold errors 1 and 1) |
| B6 | `signoff sim signoff/ebb_quad.toml model --corner ss --at wire_wck_scale=1.0 --out build/sim/model_ss2`, after the final threshold pass took a slicer with one error in its window as open (H4, H5) | margin_ui 0, 46,408 word clocks, pi_code_error 1, threshold_code_error 1, offsets 40.0 / 1.29 mV |
In the lane bench's training (L8) the 8 lanes are alike but for their noise draws; lane 0's PI
landed 4 codes from the model's centre (28), another lane's 1 code from the other run's centre
(60): the lane bench takes lane 0's codes as they are.
## Logic on the characterised model: the final threshold pass (2026-12-19)
The logic bench's training cases on `model/params/{tt,ss,ff}.json` (each case names its file in
its result line), Verilator 5.046, this machine shared by several workers. "Before" is the RTL
of the commit "Characterisation: the levels' order is the design's, judged by the model and the
training, not a refused measurement"; "after" is that RTL with the final threshold pass (T3)
taking a slicer as open at a code at up to 1 error in its window (the commit "Final threshold
pass: a slicer open at up to 1 error"). Threshold errors are each trained code against the
bench's reference (the model's noiseless centre); 48 slicers a case.
| run | command | figures |
|---|---|---|
| H1 | `python3 rtl/tb/logic/run.py --cases train_ss --workdir build/rtl2_base` (before), ss | FAIL: 46,408 word clocks, PI error 1 code, threshold error 2 codes: lane 0 trained [22, 6, 4, 26, 14, 1] against the model's [22, 7, 4, 26, 16, 1] (PI 23, reference PI 22); 30 slicers exact, 17 at 1 code, 1 at 2; 1 min 24 s wall, 1 min 52 s CPU (build included) |
| H1t | the same with `LOGIC_TRACE_CASE=train_ss` (the bench's code and count trace) | the same result. Lane 0's T3 at PI 23, slicer 4 (middle, ckb): grid codes 12 and 16 error-free, 20 shut by 1 error in its window, 24 shut; lower edge: 10 error-free, 9 shut; upper edge searched only in 17..19 (the 3 codes above the last open grid point); centre 14 |
| H2 | the model alone (scratch scripts under build/rtl2/, not committed): `Slice(ss.json)` at the H1 codes, PRBS7 words, errors a 32-word window at fixed threshold codes after 300 words of settling | lane 0, slicer 4, PI 23, 200 windows a code: error-free windows at code 10 6.5 %, 11 68.5 %, 19 and 20 100 %, 21 91.5 %, 22 17 % (noiseless run 11..22, middle 16). T3's grid and halvings emulated on 60 windows a code of every lane and slicer, 400 draws a slicer (threshold settling left out): the chance that a slicer's middle is more than 1 code off the reference, at ss 0.54 % with 0 errors allowed, 0.010 % with 1, 0.016 % with 2; at tt (the H4 codes) 0.46 %, 0.20 %, 0.11 % (with 1 error allowed mostly lane 5, slicer 2: 8 % of draws) |
| H3 | the tree of the "before" commit copied by `git archive` into build/rtl2_head, `python3 rtl/tb/logic/run.py --cases train_tt,train_ff --workdir build/logic` there | train_tt PASS: 46,402 word clocks, PI error 1, threshold error 1 (27 exact, 21 at 1); train_ff PASS: 46,507, 1, 1 (33 exact, 15 at 1); 1 min 40 s wall |
| H4 | `python3 rtl/tb/logic/run.py --cases train_ss,train_tt,train_ff --workdir build/rtl2_new` (after) | all PASS. train_ss: 46,408 word clocks, PI error 1, threshold error 1; lane 0 [22, 7, 4, 26, 16, 2] against [22, 7, 4, 26, 16, 1]; 37 exact, 11 at 1. train_tt: 46,402, 1, 1; 30 exact, 18 at 1. train_ff: 46,507, 1, 1; 33 exact, 15 at 1. 2 min 9 s wall, 2 min 34 s CPU |
| H5 | `signoff sim signoff/ebb_quad.toml logic --corner tt --out build/sim/logic_rtl2` (after; comment lines of the ebb_quad_top and ebb_train_alu headers were edited after its build, and `verilator --lint-only -Wall` on the committed RTL gives no warning) | failures = 0, cases = 9; 4 min 9 s wall, 4 min 31 s CPU (build 34 s). train_tt 46,402, train_ss 46,408, train_ff 46,507 word clocks, each PI error 1 and threshold error 1; offsets_3sigma 46,456, 1, 1; skew 46,402, 1, 1; closed_eye 3,953 (every lane's lock time-out), done low; bit_error 1 bit counted, lane 0 slicer 1's count 1, all else 0; registers 141 checks; tx_order 4,096 PRBS7 symbols, no post error |
| H6 | `python3 -m pytest -q tests/test_rtl_order.py tests/test_rtl_prbs.py tests/test_logic_bench.py` (after) | 19 passed in 4 s |
The schedule is unchanged (the allowance adds no probe and no window), so the word clocks are
the same before and after and the header's worst case stays 47,446 of the specification's
50,000. H2's emulation says that at tt a training on another seed would still miss by 2 codes
on some slicer in about 1 of 10 (48 slicers at 0.20 %); it was run on the model only.

## Cost of CI (2026-12-19)
CPU seconds of each bench (user and system time of `/usr/bin/time -v` around `signoff sim`,
the bench's process and every child), and of its parts (`cpu_PART_s` of the characterisation,
the lane bench's `cpu_*` figures, ngspice's own "Total analysis time" of `rusage all`). The
machine's 8 cores were shared with other worktrees' runs (load average 2 to 11): the same
deck's CPU time moved by up to a third with the load (a pi bench run with the same 24,115 time
points took 301 s at a load of 3 and 410 s at 4 to 8), so time points and Newton iterations are
given where ngspice printed them. P1 to P3 are the pi bench's runs of the datasheet; these
runs start at P4.

### P4: the project before these changes (commit 01f6f82), tt, and the pi bench at ss
| bench | command (`signoff sim signoff/ebb_quad.toml BENCH ...`) | CPU | wall | parts |
|---|---|---|---|---|
| channel | `channel --corner tt --out build/p1/channel_tt` | 27.6 s | 0:27 | |
| driver | `driver --corner tt --out build/p1/driver_tt` | 595 s | 9:55 | eight codes, 74 s a code (7.1 ns each at a largest step of 2 ps) |
| pi | `pi --corner tt --at wire_wck_scale=1.0 --out build/p1/pi_tt` | 302 s | 5:01 | one transient of 40.05 ns, 24,115 time points, 73 % of them at the 2 ps limit |
| pi | `pi --corner ss --at wire_wck_scale=1.0 --out build/p1/pi_ss` | 297 s | 4:57 | the same at ss (dnl_lsb 0.561117, as P2) |
| characterise | `signoff sim benches/characterise.toml characterise --corner tt --out build/p1/char_tt` (one ngspice run at a time) | 210 s | 3:29 | tx 47.3 s (2073 ops in 129 decks: 6 Newton iterations and 21 ms an op, 2.4 ms of device loading an iteration; the start of an ngspice run 0.02 s), step 57.5 s, xtalk 0.3 s, pi 81.9 s (13.25 ns, 7947 time points, 25,987 iterations), ladder 0.5 s, slicer 16.1 s, vsel 3.2 s |
| lane | `lane --corner tt --out build/p1/lane_tt` | 1285 s | 16:34 | characterisation 214.8 s (tx 49.8, step 51.7, pi 90.5, slicer 18.4, vsel 3.2 s; 3:12 of wall time with the DC decks two at a time); training about 100 s (1:23 wall: Verilator build 0:37, the training 0:46); run 1 714.3 s (28.5 ns, 11,046 time points, 40,949 iterations, 8907 equations); run 2 (0 dB, the whole lane) 240.1 s (11.5 ns, 4012 time points, 14,460 iterations); the rest (threshold op, analysis, the model's eye and neighbour ranking) about 16 s |
The model bench was not run before the change; its parts are those of the lane bench up to the
training, then 60 s of the model's margins (P8). The logic bench: 4 min 31 s of CPU (H5).

### After: what changed and what each row's figure became
| run | command | CPU | wall | figures |
|---|---|---|---|---|
| P5 | `signoff sim signoff/ebb_quad.toml driver --corner tt --out build/p2/driver_tt`, codes 0 and 7 | 153.6 s | 2:35 | deemph_off_db -0.958894, deemph_max_db 8.46805, pad levels at code 0 1.69e-05, 0.27787, 0.3103 V: the same digits as the sweep of P4 (and D4) |
| P7 | `signoff sim signoff/ebb_quad.toml lane --corner tt --out build/p3/lane_tt`: the characterisation's parts beside each other, run 2 on the transmit side, the clock pins' energy | 1133 s | 15:09 | characterisation 228.9 s (1:58 wall), training 110.4 s, run 1 704.3 s, run 2 82.2 s (3547 time points, 10,486 iterations, 7178 equations); params.json equal to P4's but its generator line; trained codes level 4/3, de-emphasis 3, PI 32, thresholds 24 16 6 24 16 5 as P4; symbol_errors 0 of 144, subeye_height_mv 32.7046, subeye_width_ui 0, rlm_trained 0.961528, agree_height_pct 4.3781, agree_width_pct 4.54144, as P4; rlm_0db 0.93812 against 0.938127; energy_pj_bit 0.905037 against 0.903491 (the clock pins counted as every inflow, 0.00155 pJ/bit; the committed count gives 0.00136 on this run's data, P10) |
| P8 | `signoff sim signoff/ebb_quad.toml model --corner tt --at wire_wck_scale=1.0 --out build/p3/model_tt` | 424 s | 4:38 | characterisation 253.2 s (2:19 wall), training 107.4 s, the margins about 60 s; margin_ui 0, margin_linear_ui 0, train_word_clocks 46,402, pi_code_error 1, threshold_code_error 1, offsets 36.129 / 1.29032 mV, 8 lanes done: B1's figures |
| P9 | `signoff sim signoff/ebb_quad.toml lane --corner ss --out build/p3/lane_ss` | 1263 s | 17:17 | characterisation 258.2 s, training 121.3 s, run 1 772.3 s (10,665 time points, 37,427 iterations), run 2 115.3 s (3536, 10,146); trained codes level 3/3, de-emphasis 3, PI 25, thresholds 24 14 4 24 14 4 (those of the final CI run); 0 errors of 144, subeye_height_mv 22.2163, rlm_trained 0.981685, rlm_0db 0.966892, agree_height_pct 26.3514, agree_width_pct 11.8976, energy_pj_bit 0.654406 (vdd_ser 0.0014806, clock pins 0.00142188 by the first count) |
| P9b | `python3 build/exp/full0db.py build/p3/lane_ss/spec/lane/ss 0.665` (a script of benches/lane.py's functions, not committed: the whole-lane run 2 of P4's bench on P9's codes and threshold start) | 316.9 s | - | rlm_0db 0.966900 against the transmit side's 0.966892 |
| P10 | `signoff sim signoff/ebb_quad.toml lane --corner tt --out build/p4/lane_tt`, the committed count of the clock pins | 1410 s (load 3 to 6) | 19:34 | every figure as P7 (run 1 and 2 the same 40,949 and 10,486 iterations; their CPU 934 s and 143 s against P7's 704 s and 82 s was the machine's load), energy_pj_bit 0.904854: vdd_ser 0.0016339, clock pins 0.00136278 (3.9 fC a pin a period), driver path 0.87321, WCK path 0.0201226, receiver 0.00852467 pJ/bit |
Run 2 at tt and ss reads the driver pad within 1e-5 of the whole lane's: what it leaves out
(the WCK path and the six selectors, 660 of the lane's transistors, and the ladder's resistors) does not reach
the driver pad through 8 dB of channel at these holds.

### Tried and not kept (P6, tt)
| change | command | CPU | figures |
|---|---|---|---|
| pi bench at a largest step of 3 ps | `signoff sim build/exp/exp.toml pi_q3 --corner tt` (build/exp/exp.toml: a private configuration that includes `signoff/ebb_quad.toml` and adds the trial decks, not committed) | 269 s against 302 | 17,136 time points; dnl_lsb 0.28313 against 0.28328, but single steps moved by up to 0.032 LSB and delays by up to 0.14 ps: more iterations a point ate most of the 29 % fewer points |
| pi bench with reltol 2e-3 | `... pi_rel2 --corner tt` | 410 s (load 4 to 8) | the same 24,115 time points, steps within 0.0009 LSB: no fewer points, no gain seen |
| the characterisation's PI part at 3 ps | `... pichar --corner tt` with PICHAR_TSTEP=3e-12 (build/exp/pichar.py calls characterise.pi_phases) | 60.6 s against 81.9 | 19,235 iterations against 25,987; the agreement with the pi bench (`--compare-pi`) 0.032 LSB at step 23 against 0.0025 LSB, phases moved by up to 0.14 ps |
| run 2 on the transmit side at 8 ps | ngspice by hand on P7's deck with the step changed | 77.8 s against 82.2 | 2149 time points and 6798 iterations against 3547 and 10,486; rlm_0db 0.938126 against 0.938120 |
Left as they were: the pi bench's step, tolerances and schedule (each short dwell is the two
WCK periods that its settling check needs, `ebbquad/pi_measure.py`; the four long dwells and
the 3.8 ns start are what ss with the wire loads doubled needs, the header of
`benches/pi.sp`; the schedule's only return is the one step 63 -> 0), and the
characterisation's PI part (its agreement with the pi bench stays 0.0025 LSB, since it runs as
before) and DC decks (the ops are bound by the devices' loading, about 6 iterations each from
their predicted nodesets; fewer ops would leave table entries out).

### The clock pins in the serialiser's share
The bench's four 2 GHz phases reach the mux4 clock inputs through 100 ohm; the controller's
clock tree would drive those gates from its CMOS buffers at vdd, which pay vdd times the net
charge that flows into the pins while they pull up (measure.clock_energy_pj_per_bit). The other
reading offered, the energy that the sources' voltages deliver less what their resistors burn,
is the energy that the pins keep: over whole cycles a capacitance gives it back, so it is about
0 and no cost of the tree. On P7's raw time points at tt each pin took 3.89 fC on its rising
edge, and the other phases' edges coupled about 0.3 fC in and the same out again in each half
period (ck0: +0.298 / -0.243 fC while high, +0.238 / -0.316 fC while low); the net within the
pull-up intervals is 3.9 fC a period, where counting every inflow gave 4.4 fC (P7's printed
0.00155 pJ/bit; the mux4 header's 4.4 fC a period is that count). 3.9 fC times 0.7 V, four
pins, 2 GHz, over 16 Gb/s: 0.00136 pJ/bit (P10), which nearly doubles the serialisers' share
(0.0016 from vdd_ser) and moves the lane's total from 0.9035 to 0.9049 pJ/bit at tt.

### Expected CPU of a whole CI run
`.ci/run`'s `make test`: pytest, then `signoff run` (each bench at the corners and `at` values
of its rows; each fault reruns its row at every corner), from the runs above; a bench not run
here takes its last record. CPU minutes, before these changes and after:
| bench | runs in CI | CPU a run | before | after |
|---|---|---|---|---|
| pytest | 1 | 57 s (352 tests; not timed before) | 1.0 | 1.0 |
| channel | tt | 28 s (P4) | 0.5 | 0.5 |
| driver | tt, ss, ff | 595 s, now 154 s (P4, P5; tt's for each corner) | 29.8 | 7.7 |
| pi | tt, ss, ff, each at wire_wck_scale 1 and 2 | 302 s tt, 297 s ss (P4) | 30.0 | 30.0 |
| model | tt, ss, ff, each at 1 and 2 | about 390 s: characterisation 210 to 250 s, training 100 to 110 s, margins 60 s (P4, P8) | 39 | 39 |
| fault_circuit_model | the model bench at tt, ss, ff | about 360 s (its training ends in a time-out after 3,817 word clocks, B4) | 18 | 18 |
| lane | tt, ss, ff | 1285 s before; 1133 s tt and 1263 s ss after (P4, P7, P9) | 67 | 60 |
| logic | 1 | 271 s (H5) | 4.5 | 4.5 |
| fault_logic | the logic bench once | 271 s | 4.5 | 4.5 |
| reset | 1 | 1.4 s (T1) | 0 | 0 |
| all | | | 194 | 165 |
On 8 cores the lane bench, 15 to 17 minutes of wall time at tt and ss (its characterisation now
2 minutes of it, the training 1.5, run 1 11 to 12), is the longest run; 165 CPU minutes are 21
minutes of 8 cores when packed. On 2 cores the same work is at least 83 minutes. What is left
is mostly what the rows measure: run 1 of the lane (36 CPU minutes in CI), the pi bench (30),
and the characterisation and training that each of the 12 model and lane runs repeats (12
times 5.5 minutes); a part that the receive front-end adds to the characterisation costs 12
times its own time, one that it adds to the lane bench alone 3 times.

## Receive equaliser (2026-12-19)
The equaliser (`analog/ctle.sp`) on its bench (`benches/ctle.sp` + `benches/ctle_post.py`), the
re-centred ladder's block benches, the circuit fault, and the transistor lane on hand-set codes,
all on 2026-12-19, the machine shared by up to nine runs. Run folders under `build/sim/`.
| run | command | what it gave |
|---|---|---|
| X1 | `signoff sim signoff/ebb_quad.toml ctle --corner tt --out build/sim/ctle_tt` on ctle v1 (Cdeg 38 fF) | dc_gain 1.564 dB, peaking 4.78 dB at 4 GHz (peak 5.04 dB at 3.32 GHz), bw 14.3 GHz; levels 47.5, 164.8, 284.2, 390.9 mV for pad 0, 100, 200, 300 mV, RLM 0.933, span gain 1.17 dB; slin 225.0 mV at the pad's 150 mV; 738 uA, 517 uW; step 100 -> 200 mV: rise 19.5 ps, overshoot 56.3 %; slin 6.6 mV peak to peak with the six slicers clocked |
| X2 | the same, `--corner ss --out build/sim/ctle_ss`, ctle v1 | the post script first refused the run (the pad 1 nV above its sweep's 0 V end, docs/failures.md); `python3 benches/ctle_post.py --dir build/sim/ctle_ss/spec/ctle/ss --vdd 0.665` after the fix: 0.255 dB, 4.20 dB (4.50 dB at 2.30 GHz), bw 10.1 GHz; 74.9, 171.0, 273.1, 358.5 mV, RLM 0.903, span -0.49 dB; 222.7 mV; 684 uA, 455 uW; 27.3 ps, 50.7 %; 5.1 mV |
| X3 | the same, `--corner ff --out build/sim/ctle_ff`, ctle v1 | 1.868 dB, 4.99 dB (5.21 dB at 4.59 GHz), bw 18.9 GHz; 42.5, 164.7, 288.4, 402.8 mV, RLM 0.952, span 1.59 dB; 227.0 mV; 933 uA, 686 uW; 15.2 ps, 55.0 %; 8.6 mV |
| X4 | `signoff sim build/rxrev/rxrev.toml rx_vsel_dc --corner tt --out build/sim/vsel_dc_tt` (a private configuration that includes `signoff/ebb_quad.toml` and adds the benches `rx_vsel_dc` = `benches/vsel_dc.sp` and `rx_slicer_tran` = `benches/slicer_tran.sp`), the re-centred ladder | step 2.5806 mV in each window; midpoints of codes 15 and 16 at 119.9, 222.4, 318.6 mV; codes 0 and 31 at 79.901 / 159.9, 182.4 / 262.4, 278.6 / 358.6 mV; 30.009 uA |
| X5 | the same with `rx_slicer_tran --out build/sim/slicer_tran_tt` | first try, the input behind 700 ohm into 30 fF: 12 decision errors of 72 (4 a slice, each a -3 mV sample; docs/failures.md); with the stiff input of the bench as it was: 0 of 72, clock to q 63.2 ps at most, kickback on the thresholds 1.02 mV peak to peak at most, vth at the decision within 0.042 mV of its tap, 61.1 uW for the three slicers |
| X7 | X9 in a copy of the project with `tests/faults/fault_circuit.patch` applied (`build/fault/tree`, `--out build/sim/fault_tt` there) | peaking -3.02 dB (ctle_peaking missed: 3 .. 8 dB), dc_gain 1.564 dB and the DC levels unchanged; the clean tree: X9; the same copy at ss and ff (`--corner ss,ff -j 2 --out build/sim/fault_ssff`): -4.34 and -0.95 dB, missed at both |
| X8 | `signoff sim build/lanecodes/lanecodes.toml lane_codes --corner tt --out build/sim/lane_ctle_tt`, a private configuration that includes `signoff/ebb_quad.toml` and adds a command bench `python3 benches/lane.py --codes tests/cases/lane_codes_ctle.toml` with the lane bench's cells and ctle; codes level 4/3, de-emphasis 0, PI 34, thresholds 17 17 15 17 17 15 (the file says how each was chosen) | 0 symbol errors of 144; smallest sub-eye at the slicer input 65.8 mV high (ckb, low) and 0.237 UI wide at +-15 mV about its threshold (ckb, low); heights ck 72.1, 93.5, 68.6 mV, ckb 65.8, 81.2, 67.9 mV; widths ck 0.387, 0.433, 0.351 UI, ckb 0.237, 0.386, 0.328 UI; RLM at the driver pad 0.938 (trained = de-emphasis 0) and 0.938 at 0 dB; energy 0.917 pJ/bit (driver path 0.855, WCK path 0.020, receiver 0.040, serialisers 0.0016); the report puts ck 21.5 ps before the mean eye centre (PI 40 nearest) and the sub-eye centres at 117.7, 215.8, 319.5 mV (codes 15, 13, 16 nearest), the thresholds at 123.8, 225.1, 314.7 mV; levels at slin 70.3, 165.3, 273.2, 364.7 mV; about 21 minutes of wall time |
| X9 | as X1 on ctle v2 (Cdeg 45 fF) | dc_gain 1.564 dB, peaking 5.62 dB (5.93 dB at 3.32 GHz), bw 14.6 GHz; the DC figures of X1; rise 18.8 ps, overshoot 67.5 %; 6.6 mV |
| X10 | as X2 (ss) on ctle v2 | 0.255 dB, 4.83 dB (5.36 dB at 2.30 GHz), bw 10.2 GHz; the DC figures of X2; 26.2 ps, 60.7 %; 5.1 mV |
| X11 | as X3 (ff) on ctle v2 | 1.868 dB, 5.91 dB (6.13 dB at 4.59 GHz), bw 19.3 GHz; the DC figures of X3; 14.5 ps, 67.1 %; 8.6 mV |
| X12 | a scratch script (`build/dev/linest.py`, not committed): the model's normalised pad step of `model/params/C.json` through the equaliser's AC response of the run named (pad to slin, phase kept), the model's DC table through the equaliser's DC transfer, the re-centred ladder, PRBS7 of 127 symbols, no neighbour; `model/eye.py`'s eye centre and sub-eyes; level codes 4/3 | smallest sub-eye at de-emphasis 0 / 1 / 2: on X1 (v1, tt) 60.7 mV 0.227 UI / 59.0 mV 0.281 UI / 47.7 mV 0.220 UI; on X9 (v2, tt) 69.7 mV 0.309 UI / 56.2 mV 0.289 UI / 41.7 mV 0; X10 (ss) 34.2 mV 0 / 39.9 mV 0.049 UI / 35.3 mV 0; X11 (ff) 62.8 mV 0.330 UI / 57.5 mV 0.253 UI / 53.9 mV 0.114 UI; its eye centre at tt, PI 34, was 5 codes early against the transistor lane's (X8); on scratch AC and DC sweeps of variants of the block (6 fF in place of the slicers; Cdeg 42, 45, 48, 52 fF, Cload 10 .. 30 fF) at most 46.2 mV and 0.177 UI at ss (45 fF with 15 fF), 0.339 UI at tt for the same variant, whose peaking exceeds 6 dB at tt and ff |
| X13 | as X8 with `tests/cases/lane_codes_ctle_centred.toml` (`--out build/sim/lane_ctle_tt2`): PI 40 and thresholds 15 13 16 15 13 16, the codes that X8's report put nearest the eye centre | 2 symbol errors of 144: symbols 10 (ckb) and 137 (ck), both a 3 followed by a 0, decided 2 by the high slicer with slin at 352 mV at the clock's edge, 35 mV above that threshold (read from the run's data after it): the high sub-eye's centre lies 15 ps before ck (its late side closes first on the 3 -> 0 steps); smallest sub-eye 65.6 mV high (ckb, low) and 0.301 UI wide (ckb, low); heights ck 71.4, 95.8, 69.1 mV, ckb 65.6, 81.5, 69.1 mV; widths ck 0.353, 0.420, 0.331 UI, ckb 0.301, 0.320, 0.328 UI; RLM 0.938 and 0.938; energy 0.917 pJ/bit (receiver 0.040); the report: ck 3.8 ps after the mean eye centre (PI 39 nearest), sub-eye centres 116.7, 217.6, 323.4 mV (codes 14, 14, 18 nearest), the sub-eyes' own centres in time 75.9, 64.5, 53.2 ps into the UI (low, middle, high) |
In X8 the thresholds stood 6, 9 and -5 mV off the sub-eye centres (raised for the slicers'
kickback offset), and the smallest width at +-15 mV about them was 0.237 UI; at the centres
(X13) it is 0.301 UI. The width row is read about the threshold, while a training that centres
the decisions puts the threshold a kickback offset above the eye's centre: the two differ by
that offset (a few mV, docs/failures.md). The heights do not move with the thresholds.
The ctle bench's rows (ctle_peaking 3 .. 8 dB, ctle_dc_gain >= -0.5 dB, ctle_rlm >= 0.85,
ctle_power <= 1000 uW, the project's own bounds) were met at tt, ss and ff in X9 .. X11.

X6, the equaliser over skewed corners (ctle v2): `signoff sim signoff/ebb_quad.toml ctle --corner
tt,ss,ff --at res_scale=0.8,1.2 --at cap_scale=0.9,1.1 --at vdd=0.665,0.735 --at temp=0,105 -j 3
--out build/sim/ctle_skew`, 48 runs (each process with every combination; the three corners of
the specification's table are not among them). Each cell: peaking at 4 GHz (dB) / DC gain (dB) /
RLM of the four DC levels:
| process | res_scale | cap_scale | 0 C, 0.665 V | 0 C, 0.735 V | 105 C, 0.665 V | 105 C, 0.735 V |
|---|---|---|---|---|---|---|
| tt | 0.8 | 0.9 | 5.01 / 1.09 / 0.891 | 5.43 / 1.51 / 0.940 | 3.81 / -0.57 / 0.886 | 4.59 / 0.02 / 0.953 |
| tt | 0.8 | 1.1 | 5.61 / 1.09 / 0.891 | 5.96 / 1.51 / 0.940 | 4.57 / -0.57 / 0.886 | 4.88 / 0.02 / 0.953 |
| tt | 1.2 | 0.9 | 5.51 / 1.85 / 0.923 | 6.56 / 2.26 / 0.955 | 3.61 / 0.76 / 0.947 | 5.34 / 0.91 / 0.902 |
| tt | 1.2 | 1.1 | 6.11 / 1.85 / 0.923 | 6.44 / 2.26 / 0.955 | 5.01 / 0.76 / 0.947 | 4.31 / 0.91 / 0.902 |
| ss | 0.8 | 0.9 | 4.62 / 0.46 / 0.850 | 5.00 / 1.01 / 0.919 | 3.55 / -1.87 / 0.837 | 3.75 / -0.97 / 0.907 |
| ss | 0.8 | 1.1 | 5.29 / 0.46 / 0.850 | 5.56 / 1.01 / 0.919 | 4.48 / -1.87 / 0.837 | 4.57 / -0.97 / 0.907 |
| ss | 1.2 | 0.9 | 5.33 / 1.52 / 0.908 | 5.47 / 1.93 / 0.946 | 4.14 / 0.25 / 0.903 | 3.81 / 0.74 / 0.961 |
| ss | 1.2 | 1.1 | 5.88 / 1.52 / 0.908 | 6.00 / 1.93 / 0.946 | 4.83 / 0.26 / 0.903 | 4.96 / 0.74 / 0.961 |
| ff | 0.8 | 0.9 | 5.36 / 1.49 / 0.917 | 5.91 / 1.87 / 0.952 | 4.75 / 0.17 / 0.932 | 5.73 / 0.43 / 0.924 |
| ff | 0.8 | 1.1 | 5.92 / 1.49 / 0.917 | 6.51 / 1.87 / 0.952 | 4.92 / 0.17 / 0.932 | 6.02 / 0.43 / 0.924 |
| ff | 1.2 | 0.9 | 6.00 / 2.12 / 0.933 | 7.82 / 2.53 / 0.967 | 5.31 / 0.87 / 0.903 | 8.15 / 0.64 / 0.844 |
| ff | 1.2 | 1.1 | 6.32 / 2.12 / 0.933 | 8.16 / 2.53 / 0.967 | 4.03 / 0.87 / 0.903 | 8.81 / 0.64 / 0.844 |
Peaking 3.55 .. 8.81 dB: 12 of 48 above 6 dB (3 above the row's 8 dB, all ff with res_scale 1.2
and 0.735 V), none below 3 dB; DC gain -1.87 .. +2.53 dB, below 0 dB in 6 (the worst ss with
res_scale 0.8 at 105 C and 0.665 V, where the constant-gm bias raises the current as the
resistors fall and the stack runs out of headroom), below the row's -0.5 dB in 6; RLM 0.837 ..
0.967, below 0.85 in 4; power 371 .. 871 uW.

## Receive stage of the model: the CTLE characterised, the model bench through it (2026-12-19)
The model's receive stage (model/README.md, `model.rx.RxStage`) is the ctle cell between the
DRAM pad and slin, characterised by model/characterise.py's part ctle (docs/logic_model.md,
"ctle"), on the ctle of the commit "ctle v2: the degeneration capacitor 45 fF" (merged), the
machine shared with two other workers' lane runs (load average 4 to 5; CPU times run high).

### Characterisation (K7, K8, K9)
`make characterise CORNER=C` (`signoff sim benches/characterise.toml characterise --corner C
--out build/sim/char_C`, its params.json copied to `model/params/C.json`), the three side by
side, code of commit f423ca3 (the files' generator line). CPU seconds a part (cpu_PART_s):
| run | corner | tx | step | xtalk | pi | ladder | slicer | vsel | ctle | all |
|---|---|---|---|---|---|---|---|---|---|---|
| K7 | tt | 50.9 | 66.5 | 0.4 | 124.6 | 0.8 | 22.9 | 2.7 | 17.8 | 286.6 |
| K8 | ss | 50.7 | 65.6 | 0.4 | 114.2 | 0.6 | 18.4 | 3.3 | 18.3 | 271.5 |
| K9 | ff | 48.6 | 69.3 | 0.4 | 119.4 | 0.5 | 23.2 | 2.6 | 17.4 | 281.4 |
The ctle part is 6 to 7 % of each run (8 % of K1's 233 s): one deck, an 86-point DC sweep and
3.2 ns of transient at a largest step of 2 ps, and a sparse least-squares fit (under 1 s). The
step deck's DRAM end is now rx's (the pad into the ctle, slin into the six slicers): at tt the
pads' step moved by at most 0.05 mV (pad_rx) and 0.14 mV (pad_tx) against six slicers on the
pad (a scratch run of the tx and step parts, build/sim/steppart_tt).

The ctle's figures (the runs' figures.json):
| figure | K7 tt | K8 ss | K9 ff |
|---|---|---|---|
| pad levels of the step (source 0.24 -> 0.36 V) | 120.0 -> 180.0 mV | 130.9 -> 196.4 mV | 106.7 -> 160.0 mV |
| chord gain between them | 1.196 V/V | 1.017 V/V | 1.244 V/V |
| slin at a pad of 0 and 300 mV (DC sweep) | 47.5, 390.9 mV | 74.8, 358.5 mV | 42.5, 402.8 mV |
| fitted step: peak, at; 50 % point | 1.712 at 77 ps; 22.9 ps | 1.644 at 102 ps; 31.0 ps | 1.683 at 57 ps; 18.1 ps |
| fitted step at its end (1.2 ns, then held) | 1.0005 | 1.0021 | 1.0000 |
| the fit's residual on the rise, the fall (max), both (rms) | 7.14, 7.12, 1.16 mV | 5.16, 5.16, 0.98 mV | 6.83, 6.82, 0.97 mV |
| pad and slin before the step (peak to peak) | 0, 0.4 uV | 0, 0.8 uV | 0, 1.5 uV |
The equal and opposite residuals of the rise and the fall say the ctle is not one linear stage
even for 60 mV: its rise and fall differ by about 10 % of the step near their peaks.

### The model's form against the transistor ctle (K10; scratch script, not committed)
`build/proto/form_check.py C D` (under build/, not committed): for the K run's parameter file
of corner C, the model's noiseless DRAM-pad waveform (levels 2/3, de-emphasis D; 8 symbols 0,
PRBS7 "lane", its first 24 again; 20.9 ns) drives the K run's own ctle deck (pad, ctle, slin,
six slicers in reset) through the source behind 50 ohm; slin of that run against the model's
slin (the file's ctle curve on the levels, the pad's step through the pad's own 25 ohm x 200 fF
of this deck and the file's ctle step). Errors after symbol 20; heights folded on each
waveform's own symbols (eye.fold_heights, 100 phases a UI, no crosstalk, no noise):
| corner, de-emphasis | error rms, max | sub-eye heights, model | transistors | smallest, model against transistors | error at mid-UI after a jump of +3, -3 levels |
|---|---|---|---|---|---|
| tt, 0 | 9.7, 36.1 mV | 79.0, 73.3, 67.2 mV | 70.0, 73.7, 69.8 mV | -3.7 % | -2.7, -23.8 mV |
| tt, 2 | 7.8, 31.6 mV | 54.4, 43.3, 40.2 mV | 48.0, 40.9, 41.8 mV | -1.7 % | -3.8, -22.7 mV |
| tt, 4 | 6.9, 28.1 mV | 20.6, 12.0, 10.0 mV | 15.0, 7.0, 8.0 mV | +44 % | -4.2, -21.5 mV |
| ss, 2 | 5.4, 20.8 mV | 35.4, 36.0, 30.0 mV | 31.8, 33.9, 33.8 mV | -5.7 % | -6.3, -14.2 mV |
| ff, 2 | 6.2, 25.3 mV | 68.4, 59.5, 61.5 mV | 58.2, 55.8, 63.8 mV | +6.5 % | -4.5, -14.8 mV |
The model's slin falls further than the transistors' after a large fall (about 22 mV at tt in
the middle of the next UI): the ctle's fall through its mirrors is slower for large steps than
its small-signal step. A form with its own step for rises and for falls (each fitted on its
own edge of the same run, `build/proto/split_check.py`, not committed) did no better at tt (rms
10.0, 7.8, 6.8 mV at de-emphasis 0, 2, 4; the fall's error 27.1, 26.0, 24.8 mV): the error grows
with the step's size, not with its sign, and no linear form of the stage removes it.

Design runs behind the method, on ctle v1 (38 fF; build/proto, not committed; the same kind of
comparison on a PRBS7 pad waveform of the chardev tt file, errors rms at slin):
| step characterised | fitted on | tt de-emphasis 0, 2, 4 | ss 2 |
|---|---|---|---|
| 75 -> 225 mV, 25 ps edge | the rise | 9.3, 7.8, 7.1 mV | 9.0 mV |
| 75 -> 225 mV, 25 ps edge | rise and fall | 9.5, 9.4, 9.4 mV | 8.5 mV |
| 120 -> 180 mV, 25 ps edge | the rise | 9.4, 7.6, 6.8 mV | 6.8 mV |
| 120 -> 180 mV, 25 ps edge | rise and fall (kept) | 7.8, 6.2, 5.5 mV | 5.3 mV |
| 75 -> 225 mV or 100 -> 200 mV, the pad step's own edge | either | 8.7 .. 44.5 mV (de-emphasis 2) | - |
The slow edge leaves the fit unfounded above a few GHz (its deconvolution has too little to
work on). On v1, a 150 mV rise also gave a fall predicted from it 74 mV off at tt (the rise's
overshoot cut, the fall slower); that check is why the small step on both edges was kept.

### The model bench through the CTLE (B7 .. B11)
`signoff sim -j 1 signoff/ebb_quad.toml model --corner C --at wire_wck_scale=W --out
build/sim/OUT`, one after another (each characterises the blocks again: the ctle part
15.5 .. 24.1 s of 265 .. 288 s, its figures as K7..K9's):
| run | corner, wire_wck_scale | wall, CPU | margin_ui | train_word_clocks | pi_code_error | threshold_code_error | lanes done | what the training did |
|---|---|---|---|---|---|---|---|---|
| B7 | tt, 1 (`model_tt`) | 7 min 3 s, 8 min 3 s | 0 | not printed (no done after 46,247) | 4 | 31 | 3 of 8 | lanes 1, 3, 5, 6 ended in the lock time-out and lane 7 in the trim time-out, all at the reset codes (2/3, de-emphasis 4), thresholds at 31; lanes 0, 2, 4 done (2/4 de 4, 2/3 de 2, 1/3 de 4), PI errors 0, 4, 0, threshold errors 2, 4, 1 |
| B8 | ss, 1 (`model_ss`) | 6 min 19 s, 7 min 16 s | 0 | not printed (39,277) | not printed | not printed | 0 of 8 | every lane at 2/3, de-emphasis 4: lanes 3, 5, 6 lock time-out, the others trim time-out; the model has no eye centre at those codes for lanes 0, 1, 3, 6, 7 |
| B9 | ff, 1 (`model_ff`) | 8 min 9 s, 9 min 14 s | 0 | not printed (46,206) | 3 | 30 | 7 of 8 | lane 1 lock time-out at 2/3, de-emphasis 4; the others done at de-emphasis 1 .. 4, PI errors 1 .. 3, threshold errors 1 .. 4 |
| B10 | tt, 2 (`model_tt_wire2`) | 7 min 4 s, 8 min 1 s | 0 | not printed (46,270) | 5 | 31 | 5 of 8 | lanes 1, 2 lock and lane 3 trim time-outs at 2/3, de-emphasis 4; lanes 0, 4, 5, 6, 7 done (de-emphasis 2, 2, 4, 3, 3) with PI errors 2, 5, 1, 4, 4 and threshold errors 2 .. 5 |
| B11 | ss, 2 (`model_ss_wire2`) | 5 min 49 s, 6 min 44 s | 0 | not printed (46,483) | not printed | not printed | 1 of 8 | lane 2 done (4/3, de-emphasis 3); lane 4 the eye time-out at 4/3, de-emphasis 2 (PI error 5); the others lock or trim time-outs at 2/3, de-emphasis 4, where the model has no eye centre for lanes 0, 1, 3, 6, 7 |
In every run the lanes that time out stay at the reset codes (2/3, de-emphasis 4), and those
PI codes (23 .. 25, mostly 24) are where the training's acquisition left them; lanes that ended
in done at a narrow eye (3 .. 14 open PI codes) sit up to 5 PI codes from the model's centre
(docs/failures.md, "Receive stage of the model").

### The model on the committed files (B12 .. B14)
| run | command | figures |
|---|---|---|
| B12 | `make bench-model CORNER=tt` (load average 4.9) | Slice.run 2.67e5 symbols a second a lane with noise and jitter, 4.59e5 noiseless; word() 130 us a call, 50,000 calls in 6.5 s. The tree of commit 01f6f82 (before the stage) on its own tt.json in the same session (`git archive` into build/proto/old, load 4.2 .. 4.4): word() 122.5 and 164.5 us a call in two runs: no change that the load lets one see (the stage's step has as many samples as the pad's) |
| B13 | `make model-report CORNER=tt` (ss, ff): the logic's reset codes (2/3, de-emphasis 4) with each lane's eye centre | tt: margin_ui 0, linear ceiling 73.4 mV and 0.342 UI at de-emphasis 0, the lane bench's own eye at those codes 12.5 mV and 0 UI, neighbour rank 84 of 127 (11.1 mV; worst alignment 7, 5.6 mV); ss: refused, lane 0 has no eye centre at de-emphasis 4 (exit 1); ff: margin_ui 0, linear ceiling 82.0 mV and 0.460 UI at de-emphasis 0, the lane bench's own eye 32.5 mV, 0 UI |
| B14 | `python3 model/report.py model/params/C.json --codes build/proto/codes_C_de0.json` (the codes: level 2/3, de-emphasis 0, each lane of the Slice of seed "slice" at its model eye centre; written by a scratch line, under build/) | margin_ui 0.0420 UI at tt (lane 0, slicer 5, early side), 0 at ss, 0.0451 UI at ff (lane 0, slicer 1, late side); margin_linear_ui 0 at all three; the lane bench's own eye at lane 0's codes 68.4 mV and 0.291 UI at tt, 35.0 mV and 0 UI at ss, 75.3 mV and 0.359 UI at ff |
A lane of zero offset and skew at its eye centre (level 2/3; a scratch line on the committed
files, `ser.margin` of a one-lane Slice): tt 0.076 UI at de-emphasis 0, 0.034 at 1, 0 at 2; ss 0
at 0, 1 and 2; ff 0.090 UI at 0, 0.027 at 1, 0 at 2. The model's noiseless sub-eyes (PRBS7,
steady state, each threshold at its sub-eye's middle, no crosstalk) at de-emphasis 0: tt 80.5,
75.5, 69.2 mV and 0.372, 0.416, 0.313 UI at +-15 mV; ss 46.2, 45.3, 32.7 mV and 0.187, 0.170,
0.075 UI; ff 86.7, 86.2, 77.9 mV and 0.508, 0.501, 0.438 UI.

## Reset de-emphasis through the equaliser (2026-12-19)
The RTL's training on the committed parameter files of the equaliser (K7 .. K9), lanes of zero
offset and skew: `python3 rtl/tb/logic/run.py --train model/params/C.json --json OUT --ideal
--workdir DIR`, with the reset de-emphasis (rtl/ebb_train_lanes.sv DeReset) as given. Before the
change, at reset de-emphasis 4, the same command ended without done at tt and ss (lanes in the
trim's time-out, thresholds at code 31) and in done at ff.

| run | corner | reset de-emphasis | word clocks | done | PI error | threshold error | lane 0: level, de-emphasis, PI, thresholds (model's centre) |
|---|---|---|---|---|---|---|---|
| E1 | tt | 1 | 45,991 | yes | 1 | 2 | 1/4, 0, 2, 14 13 12 / 14 13 12 (2; 14 12 12 / 14 12 12) |
| E2 | ss | 1 | 46,009 | yes | 1 | 2 | 2/3, 1, 1, 22 13 5 / 22 13 6 (1; 23 13 5 / 23 12 5) |
| E3 | ff | 1 | 45,931 | yes | 1 | 2 | 4/3, 0, 2, 14 14 12 / 14 14 13 (2; 16 15 13 / 16 15 13) |
| E4 | tt | 0 | 46,009 | yes | 1 | 2 | 2/3, 0, 3, 14 14 13 / 13 13 14 (3; 13 13 14 / 13 13 14) |
| E5 | ss | 0 | 46,045 | yes | 1 | 2 | 3/3, 1, 1, 22 14 6 / 22 14 6 (1; 23 13 5 / 23 13 5) |
| E6 | ff | 0 | 45,973 | yes | 1 | 2 | 2/3, 0, 3, 14 13 11 / 14 13 12 (2; 15 14 12 / 15 14 12) |

Reset de-emphasis 1 is kept (E1 .. E3). The ladder re-centred on the model's centres at the
old reset codes (146, 220, 292 mV; not kept) gave, at reset de-emphasis 4, the trim's time-out
at tt and ss again (the same command on parameter files characterised with that ladder,
`make characterise CORNER=C` into a scratch tree, not committed).
### The logic bench on the committed files (B15)
| run | command | figures |
|---|---|---|
| B15 | `signoff sim -j 1 signoff/ebb_quad.toml logic --corner tt --out build/sim/logic`, on `model/params/{tt,ss,ff}.json` of K7..K9 | failures = 6 of 9 cases (3 min 49 s wall, 4 min 19 s CPU, build 37 s): train_tt, train_ss and train_ff end without done as B7, B8, B9 (46,247, 39,277 and 46,206 word clocks; 3, 0 and 7 lanes of 8 done); offsets_3sigma (2 of 8 done) and skew (3 of 8) the same way at tt; bit_error: at each lane's model eye centre at the reset codes (level 2/3, de-emphasis 4), noiseless, the checkers counted 2, 7, 7, 11, 0, 10, 12, 5 bit errors before the planted one; registers, tx_order and closed_eye pass |

### The model's eye at the transistor lane's hand-set codes (B16)
`model.eye.lane_eye` on `model/params/tt.json` (K7) with the lane bench's own symbols and
neighbour (benches/lane.py `sequences`), no offsets and no skew, at the codes of X8 and X13
above (a Python line; the transistor figures are those runs'):
| codes | model's sub-eye heights ck; ckb | transistors' (X8, X13) | smallest: the transistors' ckb low against the model's | width at +-15 mV, ckb low: model, transistors |
|---|---|---|---|---|
| X8: 4/3, de-emphasis 0, PI 34, thresholds 17 17 15 17 17 15 | 81.7, 92.7, 70.9; 76.9, 81.3, 66.6 mV | 72.1, 93.5, 68.6; 65.8, 81.2, 67.9 mV | 76.9 against 65.8 mV: 16.9 % | 0.365, 0.237 UI |
| X13: PI 40, thresholds 15 13 16 15 13 16 | the same heights | 71.4, 95.8, 69.1; 65.6, 81.5, 69.1 mV | 76.9 against 65.6 mV: 17.2 % | 0.377, 0.301 UI |
The model's low sub-eyes stand 10 to 11 mV above the transistors' (the model's slin falls
deeper after a large fall, K10, and the transistor lane's slicers kick slin by 6.6 mV peak to
peak, which the model leaves out); the middle and high sub-eyes agree within 4 mV. This is the
figure that the lane bench's agree_height would print at these codes, estimated, not run: the
lane bench itself was not run on the model's trained codes (its training through the CTLE
times out, B7).

## The model bench on the reset de-emphasis 1 (2026-12-19)
`signoff sim signoff/ebb_quad.toml model --corner C --at wire_wck_scale=1.0 --out build/sim/model_C`
on the tree with the receive equaliser, its parameter files (K7 .. K9), the ladder of 119.9, 222.4,
318.6 mV and the logic's reset de-emphasis 1 (commit "Reset de-emphasis 1"):

| run | corner | margin_ui | margin_linear_ui | train_word_clocks | lanes done | pi_code_error | threshold_code_error | offset before / after (mV) | worst lane, slicer |
|---|---|---|---|---|---|---|---|---|---|
| B17 | tt | 0.0347 | 0 | 46,069 | 8 | 1 | 1 | 25.8 / 1.29 | 0, 5 |
| B18 | ss | 0 | 0 | 46,072 | 8 | 1 | 1 | 34.8 / 1.29 | 0, 2 |
| B19 | ff | 0.0745 | 0 | 46,069 | 8 | 1 | 2 | 21.9 / 1.29 | 7, 2 |

Before the reset change (B7 .. B9) the training ended without done at every corner.

## The logic bench on the reset de-emphasis 1 (2026-12-19)
H7: `signoff sim signoff/ebb_quad.toml logic --out build/sim/logic` on the parameter files of the
receive equaliser (K7 .. K9) with the reset de-emphasis 1 and the registers case reading it back:
failures 1 of 9 cases. registers PASS (141 checks), tx_order PASS, train_tt PASS (46,069 word
clocks, PI error 1, threshold error 1), train_ss PASS (46,072; 1; 1), train_ff FAIL (46,069; PI
error 1; threshold error 2 codes against the case's 1), closed_eye PASS (lock time-out on 8 of 8
lanes), offsets_3sigma PASS, skew PASS, bit_error PASS. A first run of the same (before the
registers case was changed) failed registers too, as it still read de-emphasis 4.

B20 .. B22: the same model bench with the WCK wire loads doubled, `signoff sim
signoff/ebb_quad.toml model --corner C --at wire_wck_scale=2.0 --out build/sim/model2x_C`
(the specification's row margin_wire2x):

| run | corner | margin_ui | train_word_clocks | lanes done | pi_code_error | threshold_code_error | worst lane, slicer |
|---|---|---|---|---|---|---|---|
| B20 | tt | 0.0234 | 46,069 | 8 | 1 | 1 | 3, 2 |
| B21 | ss | 0 | 46,195 | 8 | 1 | 2 | 0, 2 |
| B22 | ff | 0.0623 | 46,102 | 8 | 1 | 2 | 7, 2 |

## The transistor lane through the receive equaliser (2026-12-19)
`signoff sim signoff/ebb_quad.toml lane --corner C --out build/sim/lane_C` (L11 .. L13), and with
`--at wire_wck_scale=2.0 --out build/sim/lane2x_C` (L14, L15; `make lane-wire2x` runs the same),
on the tree with the receive equaliser (ctle v2), the ladder of 119.9, 222.4, 318.6 mV and the
reset de-emphasis 1: each bench characterised the blocks at its corner, trained 8 lanes of zero
offset and skew on the model under Verilator, and ran the transistor lane on lane 0's codes
(144 PRBS7 symbols compared; sub-eyes at slin, the equaliser's output; RLM at the driver pad).
Five benches and the model benches ran side by side on the 8 cores (load 8 to 17), so the CPU
figures are high: run 1 took 1361 s at tt (714 s unloaded in P4), run 2, now the whole lane
with its WCK held still, 335 s (240 s for the whole lane running, 82 s for the transmit side
alone, both unloaded, P4 and P7).

| run | corner, wire loads | trained level, de-emphasis, PI, thresholds | errors of 144 | smallest sub-eye (mV) | width at +-15 mV (UI) | width at its threshold (UI) | rlm_trained / rlm_0db | energy (pJ/bit) | agree height / width (%) |
|---|---|---|---|---|---|---|---|---|---|
| L11 | tt, 1x | 1/4, 0, 2, 14 13 12 / 14 13 12 | 0 | 68.8 | 0.319 | 0.455 | 0.937 / 0.937 | 0.880 | 1.60 / 14.8 |
| L12 | ss, 1x | 2/3, 1, 1, 22 13 5 / 22 13 6 | 0 | 37.2 | 0 | 0.262 | 0.989 / 0.983 | 0.660 | 26.9 / 17.3 |
| L13 | ff, 1x | 4/3, 0, 2, 14 14 12 / 14 14 13 | 0 | 77.7 | 0.391 | 0.496 | 0.907 / 0.907 | 1.266 | 14.7 / 11.7 |
| L14 | tt, 2x | 1/3, 0, 1, 14 13 13 / 14 13 12 | 0 | 67.5 | 0.308 | 0.440 | 0.950 / 0.951 | 0.875 | 15.1 / 7.73 |
| L15 | ss, 2x | 3/3, 1, 63, 22 14 7 / 22 14 7 | 0 | 36.8 | 0 | 0.253 | 0.974 / 0.967 | 0.671 | 28.1 / 19.5 |

Energy at tt (L11): driver path 0.817, WCK path 0.020, receiver 0.040 (the equaliser's 0.52 mW
among it), serialiser 0.0030 pJ/bit (vdd_ser 0.0016, its four clock pins 0.0014). The lane at 2x
at ff was not run.

## Receive equaliser's peaking code (2026-12-19)
The equaliser with its 2-bit peaking code (ctle v3, `analog/ctle.sp`: switched shares of the load
capacitance) on its bench, which now runs an op, ac and dc sweep at each code after the rows'
own analyses (`benches/ctle.sp`; the per-code figures `dc_gain_kK_db`, `peaking_kK_db`,
`gain_4g_kK_db`, `peak_kK_ghz`, `rlm_kK`, `power_kK_uw` of `benches/ctle_post.py`), and the
transistor lane on hand-set codes; 2026-12-19, the machine shared with two other workers. Run
folders under `build/sim/`.
| run | command | what it gave |
|---|---|---|
| X14 | `signoff sim signoff/ebb_quad.toml ctle --corner tt,ss,ff -j 1 --out build/sim/X14` | at the reset code 1, tt / ss / ff: dc_gain 1.563 / 0.249 / 1.868 dB, peaking 5.58 / 4.76 / 5.88 dB (peak 5.90 dB at 3.32 GHz / 5.33 at 2.30 / 6.09 at 4.59), bw 14.5 / 10.2 / 19.2 GHz; levels 47.5, 164.8, 284.2, 390.9 / 74.9, 171.0, 273.1, 358.5 / 42.5, 164.7, 288.4, 402.8 mV, RLM 0.933 / 0.903 / 0.952; 738 / 684 / 933 uA, 517 / 455 / 686 uW; rise 18.8 / 26.4 / 14.6 ps, overshoot 66.9 / 60.0 / 66.4 %; kick 7.0 / 5.5 / 9.0 mV peak to peak. Per code 0 / 1 / 2 / 3, peaking at 4 GHz (dB): tt 3.07 / 5.58 / 6.27 / 6.82, ss 1.87 / 4.76 / 5.71 / 6.50, ff 4.00 / 5.88 / 6.30 / 6.63; the peak at tt 2.89 / 3.32 / 3.48 / 6.33 GHz, ss 1.91 / 2.30 / 2.41 / 4.38, ff 4.18 / 4.59 / 4.80 / 5.03; gain at 4 GHz tt 4.64 / 7.15 / 7.83 / 8.38 dB, ss 2.13 / 5.01 / 5.96 / 6.75, ff 5.87 / 7.75 / 8.17 / 8.49; DC gain, RLM and power those of code 1 at every code (within 0.004 dB, 0.00003, 0.03 uW) |
| X17 | `signoff sim signoff/ebb_quad.toml ctle --corner tt,ss,ff --at res_scale=0.8,1.2 --at cap_scale=0.9,1.1 --at vdd=0.665,0.735 --at temp=0,105 -j 2 --out build/sim/X17`, 48 runs (X6's), each with its per-code sweeps | 44 of 48 runs measured; 4 voided by a failed operating point (ss and ff with res_scale 1.2 at 0 C and 0.735 V, both cap_scales; docs/failures.md), which X6 had measured. At every one of the 44 some code gives 3 .. 6 dB at 4 GHz. Peaking at 4 GHz over the 44: code 0 1.05 .. 5.57 dB, code 1 3.50 .. 8.78, code 2 3.88 .. 9.86, code 3 4.18 .. 10.80; DC gain (every code within 0.01 dB of code 1's) -1.88 .. +2.26 dB, below 0 dB at 6 corners (the 6 of X6); RLM 0.837 .. 0.961; power 371 .. 871 uW. The table below |
| X18 | a scratch script (`build/dev/est.py`, not committed; X12's estimate, adapted): the model's parameter file of the corner (`model/params/C.json`) with its equaliser section replaced by X14's AC (pad to slin, phase kept) and DC sweeps of each code; level codes 4/3, 2/3, 1/4, 3/3 and de-emphasis 0 .. 3 searched, `model/eye.py`'s eye centre and sub-eyes, PRBS7 of 127 symbols, no neighbour | smallest sub-eye at +-15 mV at codes 0 / 1 / 2 / 3: tt 53.4 mV 0.197 UI / 56.6 mV 0.302 UI / 64.3 mV 0.364 UI / 62.5 mV 0.400 UI; ss 30.6 mV 0 / 41.6 mV 0.106 UI / 47.2 mV 0.164 UI / 50.7 mV 0.158 UI; ff 51.7 mV 0.133 UI / 62.3 mV 0.306 UI / 64.7 mV 0.356 UI / 64.2 mV 0.397 UI; with the model's own equaliser section 70.6 mV 0.302 UI, 41.1 mV 0.102 UI, 63.3 mV 0.310 UI at tt, ss, ff. At L12's codes (2/3, de-emphasis 1, PI 1, thresholds 22 13 5 / 22 13 6) at ss: 41.6, 44.1, 44.0 mV and 0.045, 0.110, 0 UI at codes 1, 2, 3 (code 2 chosen for L16); at L11's codes (1/4, 0, 2, 14 13 12 / 14 13 12) at tt: 66.7, 64.3, 62.5 mV and 0.300, 0.364, 0.420 UI (code 3, the estimate's pick at tt; a lane run at tt on it was not made) |
| X19 | `signoff sim signoff/ebb_quad.toml ctle --corner tt --at peaking_code=3 --out build/sim/X19`; its post script refused the run, as it must (the deck ran at code 3, the rows read code 1); then `python3 benches/ctle_post.py --dir build/sim/X19/spec/ctle/tt_peaking_code_3.0 --vdd 0.7 --code 3` | at code 3, tt: peaking 6.82 dB (peak 7.14 dB at 6.33 GHz), bw 20.7 GHz; rise 13.6 ps, overshoot 90.6 %; kick 13.2 mV peak to peak (7.0 at code 1, X14), kick shift -0.003 mV; the DC figures of X14 |
| X20 | the same at ss, `--at peaking_code=2 --out build/sim/X20`, post script with `--vdd 0.665 --code 2` | at code 2, ss: peaking 5.71 dB (peak 5.76 dB at 2.41 GHz), bw 11.9 GHz; rise 22.6 ps, overshoot 69.6 %; kick 7.3 mV peak to peak (5.5 at code 1) |
| X21 | X14 at tt in a copy of the project with `tests/faults/fault_circuit.patch` applied (`build/fault/tree`, `--out build/sim/fault_tt` there) | peaking -3.06 dB at the reset code (ctle_peaking missed: 3 .. 8 dB), per code 0 .. 3 -5.59, -3.06, -2.36, -1.78 dB; dc_gain 1.563 dB, the DC levels, RLM and power unchanged (X14); the other rows met |
| L16 | `signoff sim build/peaklane/peaklane.toml lane_codes_ss --corner ss --out build/sim/L16_ss`, a private configuration that includes `signoff/ebb_quad.toml` and adds a command bench `python3 benches/lane.py --codes build/peaklane/codes_ss.toml` (as X8's); codes: L12's trained codes (level 2/3, de-emphasis 1, PI 1, thresholds 22 13 5 / 22 13 6) and peaking code 2 (X18's pick at ss) | 1 symbol error of 144; smallest sub-eye at slin 38.8 mV high (ckb, low) and 0 UI wide at +-15 mV about its threshold (ck, low); heights ck 41.0, 46.0, 48.7 mV, ckb 38.8, 52.3, 46.3 mV; widths ck 0, 0.224, 0.006 UI, ckb 0.095, 0.196, 0.166 UI; widths at the thresholds themselves 0.340, 0.389, 0.350 / 0.372, 0.468, 0.466 UI (smallest 0.340, L12's 0.262); RLM at the driver pad 0.989 trained, 0.983 at 0 dB; energy 0.660 pJ/bit (receiver 0.035); the report: ck 11.3 ps before the mean eye centre (PI 4 nearest), sub-eye centres 135.5, 206.3, 284.9 mV against thresholds 129.7, 203.8, 274.4 / 276.8 mV (codes 24 14 9 nearest): the thresholds and PI of code 1's training stand off the centres of code 2's eye; 736 CPU s for the main run, about 15 minutes of wall time |
| L18 | as L16 with the bench `lane_codes_ss2` of the same private configuration (`--codes build/peaklane/codes_ss2.toml`, `--out build/sim/L18_ss`): L16's codes with PI 4 and thresholds 24 14 9 / 24 14 9, the codes that L16's report put nearest the eye centre and the sub-eye centres, peaking code 2 | 3 symbol errors of 144; smallest sub-eye at slin 39.9 mV high (ckb, low) and 0 UI wide at +-15 mV (ckb, low); heights ck 41.6, 47.2, 48.7 mV, ckb 39.9, 53.4, 46.4 mV; widths ck 0.102, 0.245, 0.161 UI, ckb 0, 0.228, 0.210 UI; widths at the thresholds themselves 0.361, 0.414, 0.414 / 0.420, 0.485, 0.388 UI; RLM 0.989 and 0.983; energy 0.660 pJ/bit; the report: ck 1.3 ps before the mean eye centre (PI 4 nearest), sub-eye centres 133.0, 205.3, 286.1 mV against thresholds 134.6, 206.2, 284.2 mV (codes 23 13 9 nearest); 912 CPU s for the main run, about 15 minutes of wall time |

X17, the skewed corners of X6 at each peaking code. Each cell: peaking at 4 GHz at codes 0 / 1 / 2 / 3 (dB); DC gain (dB); RLM of the four DC levels (both at code 1, the same at every code); - a run voided by its operating point:
| process | res_scale | cap_scale | 0 C, 0.665 V | 0 C, 0.735 V | 105 C, 0.665 V | 105 C, 0.735 V |
|---|---|---|---|---|---|---|
| tt | 0.8 | 0.9 | 3.09 / 4.97 / 5.38 / 5.71; 1.09; 0.891 | 3.51 / 5.40 / 5.82 / 6.15; 1.51; 0.940 | 1.92 / 3.76 / 4.15 / 4.45; -0.57; 0.886 | 2.66 / 4.55 / 4.95 / 5.27; 0.01; 0.953 |
| tt | 0.8 | 1.1 | 3.30 / 5.56 / 6.12 / 6.56; 1.09; 0.891 | 3.63 / 5.92 / 6.48 / 6.93; 1.51; 0.940 | 2.32 / 4.51 / 5.03 / 5.43; -0.58; 0.886 | 2.60 / 4.83 / 5.36 / 5.78; 0.01; 0.953 |
| tt | 1.2 | 0.9 | 2.83 / 5.48 / 6.22 / 6.83; 1.85; 0.923 | 3.82 / 6.53 / 7.32 / 7.99; 2.26; 0.955 | 1.05 / 3.56 / 4.22 / 4.77; 0.75; 0.947 | 2.68 / 5.31 / 6.11 / 6.82; 0.90; 0.902 |
| tt | 1.2 | 1.1 | 3.01 / 6.07 / 7.05 / 7.87; 1.85; 0.923 | 3.34 / 6.41 / 7.41 / 8.26; 2.26; 0.955 | 2.02 / 4.96 / 5.87 / 6.62; 0.75; 0.947 | 1.37 / 4.27 / 5.17 / 5.92; 0.90; 0.902 |
| ss | 0.8 | 0.9 | 2.70 / 4.57 / 4.98 / 5.31; 0.46; 0.850 | 3.07 / 4.96 / 5.38 / 5.71; 1.01; 0.919 | 1.67 / 3.50 / 3.88 / 4.18; -1.88; 0.837 | 1.86 / 3.70 / 4.10 / 4.40; -0.98; 0.907 |
| ss | 0.8 | 1.1 | 2.99 / 5.23 / 5.79 / 6.22; 0.46; 0.850 | 3.25 / 5.50 / 6.07 / 6.51; 1.01; 0.919 | 2.24 / 4.40 / 4.94 / 5.35; -1.88; 0.837 | 2.32 / 4.51 / 5.04 / 5.46; -0.98; 0.907 |
| ss | 1.2 | 0.9 | 2.64 / 5.28 / 6.02 / 6.63; 1.52; 0.908 | - | 1.53 / 4.09 / 4.78 / 5.35; 0.25; 0.903 | 1.22 / 3.76 / 4.46 / 5.02; 0.73; 0.961 |
| ss | 1.2 | 1.1 | 2.80 / 5.82 / 6.81 / 7.64; 1.52; 0.908 | - | 1.87 / 4.76 / 5.71 / 6.50; 0.25; 0.903 | 1.98 / 4.90 / 5.84 / 6.62; 0.73; 0.961 |
| ff | 0.8 | 0.9 | 3.47 / 5.33 / 5.75 / 6.08; 1.49; 0.917 | 4.00 / 5.88 / 6.30 / 6.63; 1.87; 0.952 | 2.84 / 4.72 / 5.11 / 5.41; 0.17; 0.932 | 3.78 / 5.69 / 6.08 / 6.38; 0.43; 0.924 |
| ff | 0.8 | 1.1 | 3.62 / 5.88 / 6.45 / 6.89; 1.49; 0.917 | 4.18 / 6.47 / 7.05 / 7.49; 1.87; 0.952 | 2.66 / 4.88 / 5.40 / 5.80; 0.17; 0.932 | 3.69 / 5.98 / 6.52 / 6.94; 0.43; 0.924 |
| ff | 1.2 | 0.9 | 3.32 / 5.98 / 6.74 / 7.39; 2.12; 0.933 | - | 2.68 / 5.29 / 6.09 / 6.83; 0.86; 0.903 | 5.31 / 8.11 / 8.87 / 9.48; 0.63; 0.844 |
| ff | 1.2 | 1.1 | 3.22 / 6.29 / 7.27 / 8.10; 2.12; 0.933 | - | 1.13 / 4.00 / 4.85 / 5.56; 0.86; 0.903 | 5.57 / 8.78 / 9.86 / 10.80; 0.63; 0.844 |
At ff with res_scale 1.2 at 105 C and 0.735 V code 1 gives 8.11 and 8.78 dB and code 0 5.31 and 5.57 dB, on the flank of the common-mode loop's resonance (docs/failures.md, the peaking code's notes).

## The final CI run of this change (2026-12-19)
`d=$(mktemp -d) && git clone . $d/c && cd $d/c && env -u HOME CI=true bash .ci/run` on commit
85fa55c, 8 cores, nothing else running but one training trace (`rtl/tb/logic/run.py --cases
train_tt --trace`, about 3 minutes of one core): exit 0; pytest 433 passed in 61 s; `signoff run`
SIGNOFF OPEN, spec 22 of 39 items passed in 1,748 s (18 of the specification's 35 rows, the 4
rows of the equaliser's bench), faults 3 of 3 caught in 445 s (fault_logic on the tx_order case,
fault_circuit_model on train_pi, fault_circuit on ctle_peaking); wall time 37 min 42 s. The lane,
model and logic figures equal L11 .. L13, B17 .. B22 and H7.


A second CI run on commit d5cc028 (the post scripts sharing one argument reader): exit 0, SIGNOFF OPEN,
spec 22 of 39 items in 1,510 s, faults 3 of 3 in 516 s, 433 tests passed, wall time 34 min 35 s.

## The receive stage at each peaking code (2026-12-19)
The model's receive stage takes the equaliser's peaking code (model/README.md; docs/logic_model.md,
"ctle"): parameter format 3, one ctle entry a code. Runs on the ctle of the commit "ctle v3: the
peaking code switches the load capacitance" (merged), the machine shared with two other workers
(load average 8 to 18 over these runs; CPU times run high, more so for runs side by side).

### Characterisation at each code (K13, K14, K15)
`make characterise CORNER=C` (`signoff sim benches/characterise.toml characterise --corner C
--out build/sim/char_C`, its params.json copied to `model/params/C.json`), tt and ss side by
side, then ff beside a scratch run; code of commit ba16fa1 (the files' generator line; ff's
says "with uncommitted changes": at its start only docs/ and model/README.md differed from that
commit). The ctle cell's later commit on its branch ("Peaking code: the behavioural lane's
ports", merged) changed the cell's comments only, so the files stand for it. CPU seconds a part
(cpu_PART_s):
| run | corner | tx | step | xtalk | pi | ladder | slicer | vsel | ctle | all |
|---|---|---|---|---|---|---|---|---|---|---|
| K13 | tt | 46.8 | 65.5 | 0.3 | 92.1 | 1.0 | 18.2 | 3.1 | 84.1 | 311.1 |
| K14 | ss | 46.5 | 61.9 | 0.3 | 91.3 | 0.9 | 20.0 | 3.2 | 65.9 | 290.0 |
| K15 | ff | 52.5 | 92.2 | 0.4 | 166.8 | 1.3 | 32.0 | 5.0 | 92.3 | 442.6 |
The ctle part: one deck, the reset code's 43-point DC sweep, a 5-point check sweep at each other
code and a transient of 2.4 ns at each code (ngspice's alter sets the code pins' sources between
them), and a sparse least-squares fit a code. Its CPU is 66 .. 92 s against 17.4 .. 18.3 s in
K7 .. K9 (one code, 86 points, 3.2 ns): 48 .. 75 s more, above the 40 s meant for it (K15 ran
beside a scratch run: its pi part took 167 s against 92 s in K13). A scratch
run at tt under a load of 8 (build/ctle_dev, not committed) took 41.4 s for the part (ngspice
35.5 s, the fits 5.9 s). Tried: a full DC sweep at each code (155 s at tt in the scratch run,
the sweeps about 11 s a code) gave way to the check sweeps, since the code switches only load
capacitance (every code's check within 0.08 mV of the reset code's curve at tt, 0.23 mV at ss,
0.08 mV at ff); the fit windows shortened from 1.5 to 1.1 ns (the step at 0.85 ns within 0.25 % of 1
at every code at tt); a largest step of 4 ps instead of 2 ps moved the fitted steps by up to
0.09 (code 3, tt): not kept; a dense solve of the fit ran 8 s a code on a multi-threaded BLAS
under load: the sparse one kept.

The ctle's figures a code (figures.json; the curve is the reset code's at every code):
| figure | code 0 | code 1 | code 2 | code 3 |
|---|---|---|---|---|
| fitted step: peak (tt, ss, ff) | 1.402, 1.359, 1.386 | 1.706, 1.636, 1.677 | 1.818, 1.736, 1.792 | 1.961, 1.838, 1.884 |
| peak at (tt, ss, ff) | 84 ps, 115 ps, 76 ps | 77 ps, 102 ps, 53 ps | 63 ps, 87 ps, 52 ps | 57 ps, 77 ps, 50 ps |
| 50 % point (tt, ss, ff) | 24.4 ps, 33.0 ps, 19.4 ps | 22.2 ps, 30.0 ps, 17.7 ps | 19.9 ps, 26.6 ps, 16.0 ps | 17.4 ps, 23.4 ps, 14.1 ps |
| step at its end (0.9 ns, then held) (tt, ss, ff) | 1.0008, 1.0032, 1.0000 | 1.0007, 1.0028, 1.0000 | 1.0004, 1.0007, 0.9999 | 1.0001, 0.9985, 0.9998 |
| fit residual rise max, fall max, rms (tt, ss, ff) | 5.68/5.67/1.06 mV, 4.26/4.25/0.91 mV, 5.35/5.34/0.88 mV | 7.04/7.04/1.34 mV, 5.02/5.01/1.12 mV, 6.75/6.76/1.13 mV | 8.01/8.01/1.47 mV, 5.53/5.52/1.15 mV, 7.72/7.70/1.25 mV | 9.26/9.21/1.61 mV, 6.07/6.05/1.15 mV, 9.00/8.96/1.38 mV |
| check sweep against code 1's curve (tt, ss, ff) | 0.079 mV, 0.233 mV, 0.080 mV | -, -, - | 0.079 mV, 0.233 mV, 0.080 mV | 0.079 mV, 0.233 mV, 0.080 mV |

### The model against the transistor lanes at code 1 (K11, K16)
The lane runs of the last CI (L11 .. L13, their folders read-only under /tmp; each lane's
lane_summary.json, train.json and params.json copied to build/lanecopy/C) ran the equaliser
before its peaking code, whose response code 1 keeps. benches/lane.py's agreement() was run on
them by a scratch script (build/k/agree.py, not committed: the lane bench's `--reuse` would run
the characterisation and the training again, on this branch's logic, whose training results
hold no peaking code, which the bench refuses), with the lane's trained codes of train.json at
peaking code 1:
| run | parameter file | tt height, width | ss height, width | ff height, width |
|---|---|---|---|---|
| K11 | the lane run's own params.json, made format 3 with its one ctle entry at every code | 1.60 %, 14.8 % | 26.86 %, 17.28 % | 14.71 %, 11.66 % |
| K16 | K13 .. K15's files (ctle v3 at code 1) | 1.77 %, 14.37 % | 26.14 %, 15.04 % | 14.59 %, 11.11 % |
K11 gives the CI's own figures (L11 .. L13): the model at format 3 and code 1 is the model
before it. K16 mixes the new cell's characterisation with lanes of the old cell; the form of the
model is unchanged. The corners looked at: tt, ss, ff, each lane only against its own corner's
file; nothing was tuned on a lane.

### Where the form errs (K12; scratch scripts, not committed)
`build/k/forms.py C`, `build/k/atsample.py C` (not committed): the transistor lane's own v(pad_rx)
of L11 (tt) and L12 (ss), on a 1 ps grid, through the model's form (the lane run's params.json:
the curve, then the fitted step; and, for comparison, the step first and the curve after it),
against the lane's slin, at each symbol's sampling instant (the lane's eye centre) after the
first PRBS symbol:
| corner | error rms at the instants, curve then step (the model) | step then curve | mean error after a fall into level 0 from 1, 2, 3 | into level 1 from 2, 3 |
|---|---|---|---|---|
| tt | 11.75 mV | 9.95 mV | -11.6, -20.4, -27.9 mV | +0.3, -0.0 mV |
| ss | 9.27 mV | 7.74 mV | -11.5, -18.4, -23.8 mV | -2.1, -2.5 mV |
At ss the transistor lane's level 0 reaches 123.0 mV at its highest sample, the model's
107.6 mV, while level 1's lowest are 158.7 and 154.7 mV: the smallest sub-eye (between levels 0
and 1) is the one that the slow falls into level 0 close, 35.7 mV against the model's 47.1 mV on
these instants. Putting the curve after the step helped the rms a little and left the falls
into level 0 (-9.7 .. -25.1 mV at tt). No form was changed in this work (docs/failures.md,
"Receive stage of the model").


## Cost of CI, second cut (2026-12-19)
The reference is the last `.ci/run` on a clean clone of commit d5cc028 (8 cores, 34 min 35 s:
pytest and setup about 1 min, spec 1,510 s, faults 516 s), read from its run folders (logs and
file times): its lane at ff took 1,506 s of wall (characterisation 3.4 min, Verilator build and
training 1.8 min, run 1 20 min beside run 2), tt 1,426 s and ss 1,334 s; its model benches 362 to
463 s. The runs below shared the 8 cores with other runs (load average 11 to
15), so their CPU seconds are inflated about as the reference's were; the iterations and
time points that ngspice printed are the load-free measure. IDs Q1 .. ; all at tt unless named.

### What changed
- **The lane from an operating point, in two segments side by side** (`benches/lane.py`,
  its docstring). The Newton operating point of the whole lane fails (Q1), so each segment
  starts from ngspice's transient operating point (`optran`: every source held at its t = 0
  value, 5 ns in steps of 10 ps; the clocks' sources written in their steady state from t = 0)
  and holds its first level 8 UI. Segment A: the linearity pattern and PRBS symbols 0 .. 75 of
  the 144, 8 more as run-out; when the trained de-emphasis is not 0, a register write to code 0
  through the code pins' 100 ohm sources, 16 UI of settling and the pattern again (rlm_0db;
  with code 0 trained, the one pattern gives both). Segment B: a level near the history's
  mean, 48 UI of warm-up (the channel's step is within 3 % of its end 6 ns after an edge, the
  equaliser's within 0.5 % after 0.7 ns, the clock driver's coupling settles with 0.8 ns), then
  symbols 76 .. 143 to the frame's end. 136 UI each at tt and ff, 156 and 160 at ss, against
  the single run's 228 and run 2's 92 (run 2 is gone). The analysis joins the decisions (one a
  UI, none missing or twice) and the waveforms; the energy is counted, as before, over the 144
  compared symbols as they leave the serialiser, A's share and B's from each.
- **The characterisation in three processes** (`model/characterise.py`, layout): the PI part
  in a worker of its own from the start, the DC table two decks at a time beside it, then the
  ladder, slicer, vsel and ctle parts in a second worker beside the step and the crosstalk. The
  PI part (82 s unloaded, 99 to 111 s here) is now the characterisation's wall.
- **One Verilator build** (`make logic-bin`, a step of `make test` before signoff;
  `rtl/tb/logic/run.py`): the logic bench and the trainings of the model and lane benches take
  build/logic_bin's binary while its stamp names the SHA-256 of their tree's RTL sources
  (rtl/sources.f and each file), the wrapper tb_logic.sv, the top, the flags, the time scale and
  the tools, and the binary's own SHA-256; checked on every run, so a fault's copy with patched
  RTL (fault_logic) builds its own and one with unpatched RTL (fault_circuit_model) shares it.
  A build costs 71 CPU-s (Q2); 16 runs of a CI share it (12 model and lane runs, 3 in
  fault_circuit_model, the logic bench): about 17 CPU-minutes less, and 40 s less on the lane's
  path.
- **The model bench's two margins side by side** (`benches/lane.py`, model_figures): the real
  and the linear margin in two worker processes, 35.7 s of wall against 78 s in turn (Q9).

### Runs
| run | command | CPU | wall | figures |
|---|---|---|---|---|
| Q1 | ngspice by hand on the reference's tt deck of run 1 (build/exp/op_*): `op` with KLU, with the sparse solver, with `rshunt` 1e12, with the clocks at t = 0 in their steady state, with `rshunt=1e9 gmin=1e-10`; then `optran 0 0 0 10p 5n 0` before a 2 ns transient | - | 1 to 15 min each | every `op` failed (singular matrices at the s2d's inner nodes, a slicer's tail, the ctle's off device; NaN in the kit cells; gmin, source stepping and ngspice's default transient op failed); the transient op passed: 1,976 iterations, thresholds within 0.3 mV of the threshold path's operating point, the clocks switching from the first period |
| Q2 | `make logic-bin`, then `python3 rtl/tb/logic/run.py --train PARAMS --json OUT --workdir build/exp/train_tt --ideal` on the reference's tt params.json | 71.0 s (build), 48.6 s (training) | 0:40, 0:49 | the training on the shared binary: train.json equal to the reference's |
| Q3 | `signoff sim signoff/ebb_quad.toml model --corner tt --at wire_wck_scale=1.0 --out build/q/model_tt` (margins still in turn) | 366 s (reference: char 236.6 + training 118.7 + margins) | 4:07 (reference 6:02) | params.json equal to the reference's but for its generator line; margin_ui 0.0347365, margin_linear_ui 0, train_word_clocks 46,069, pi_code_error 1, threshold_code_error 1, offsets 25.8065 / 1.29032 mV, 8 lanes done: the reference's (B17); cpu_char_s 240.4, cpu_train_s 50.8 (118.7) |
| Q4 | `signoff sim signoff/ebb_quad.toml lane --corner tt --out build/q/lane_tt`, the operating point at a step of 20 ps | - | stopped | segment B (level 1) "Transient op failed, timestep too small", at 4 and 2 ps of transient step; A passed (docs/failures.md) |
| Q5 | ngspice by hand on Q4's lane_b.sp with `optran` at 10 ps and at 5 ps, 200 ps of transient | - | 0:50 | both pass |
| Q6 | `signoff sim signoff/ebb_quad.toml lane --corner tt --out build/q/lane_tt` | 1,343 s (reference: char 258.8, training 133.1, run 1 1,124.5, run 2 335.0, 1,851 s of parts) | 12:29 (reference 23:46) | see the table below; characterisation 2:44 of wall (cpu 276.7 s), training 0:46 (44.8 s), segments 8:50 side by side: A 499.7 s (26,705 iterations, 6,873 time points, its operating point 40 s), B 530.1 s (28,192, 7,296); the reference's runs 1 and 2 took 41,790 and 10,828 iterations |
| Q7 | `signoff sim signoff/ebb_quad.toml lane --corner ss --out build/q/lane_ss` | 1,361 s (reference: char 261.0, training 131.9, run 1 1,020.2, run 2 326.5, 1,740 s of parts) | 12:40 (reference 22:14) | see the table below; characterisation 2:33 (258.7 s), training 0:52 (47.3 s), segments 9:11: A 504.3 s (28,779 iterations, 7,766 time points; the de-emphasis written from 1 to 0 at 12.5 ns of its time), B 549.0 s (31,030, 8,368); the reference's runs 1 and 2 took 37,118 and 10,300 iterations; params.json equal to the reference's but for its generator line |
| Q8 | `signoff sim signoff/ebb_quad.toml lane --corner ff --out build/q/lane_ff` | 1,646 s (reference: char 267.3, training 133.8, run 1 1,193.6, run 2 351.9, 1,947 s of parts) | 14:54 (reference 25:06) | characterisation 1:58 (246.3 s), training 0:49 (50.1 s), segments 12:01: A 663.2 s (28,511 iterations, 7,015 time points), B 717.8 s (30,507, 7,583); the reference's runs 1 and 2 took 44,921 and 11,251 iterations; trained codes 4/3, 0, 2, 14 14 12 / 14 14 13 as L13; 0 errors of 144; subeye_height_mv 76.5899 (L13 77.6689, -1.08), subeye_width_ui 0.392415 (0.391328), heights ck 76.6 85.3 83.0, ckb 79.3 84.4 78.6 mV (77.7 84.8 83.0, 80.3 84.4 78.8); rlm_trained 0.907166 (0.907159), rlm_0db 0.907452 (0.907409); energy_pj_bit 1.26558 (1.26562); agree_height_pct 16.3213 (14.7052: the same sub-eye, the model's 89.09 mV), agree_width_pct 11.4751 (11.6588); params.json equal to L13's but for its generator line |
| Q9 | `model_figures` of benches/lane.py on Q3's params.json and train.json, the two margins in two processes (build/patch/margins2.py, not committed) | 78 s | 0:35.7 | margin_ui 0.0347365, margin_linear_ui 0: Q3's |
| Q10 | a clone of the tree in /tmp with build/logic_bin copied in (as signoff's copy of the project holds the build folder), `patch -p1 -i tests/faults/fault_logic.patch`, then fault_logic's command `python3 rtl/tb/logic/run.py --cases tx_order --strict --workdir build/fault_logic`; the patch taken back and the same case again | 91 s (with its own build) | 1:03 | with the patch: the stamp did not match, the run built its own binary and `case tx_order: FAIL` (post rails wrong), exit 1; without it: the shared binary taken, `case tx_order: PASS` |

Figures against the reference (L11 at tt, L12 at ss; held to the same errors,
sub-eye heights within 1.5 mV, widths within 0.01 UI, RLM within 0.002, energy within 1 %):
| figure | tt reference | tt Q6 | ss reference | ss Q7 |
|---|---|---|---|---|
| trained codes | 1/4, 0, 2, 14 13 12 / 14 13 12 | the same | 2/3, 1, 1, 22 13 5 / 22 13 6 | the same |
| symbol_errors / symbols | 0 / 144 | 0 / 144 | 0 / 144 | 0 / 144 |
| subeye_height_mv | 68.7916 | 68.3516 (-0.44) | 37.2444 | 37.0729 (-0.17) |
| subeye_width_ui | 0.318583 | 0.311843 (-0.0067) | 0 | 0 (the widths of the other sub-eyes within 0.003 UI) |
| sub-eye heights ck; ckb (mV) | 69.1 68.8 72.5; 73.9 81.5 73.2 | 68.4 69.1 72.2; 74.2 81.1 73.2 | | 37.1 46.0 46.4; 39.2 50.4 46.3 (reference 37.2 46.1 46.5; 39.5 50.6 46.2) |
| rlm_trained / rlm_0db | 0.936924 / 0.937369 | 0.936921 / 0.937365 | 0.989115 / 0.982512 | 0.98914 / 0.982531 |
| energy_pj_bit | 0.879614 | 0.879592 (-0.003 %) | 0.659709 | 0.659696 (-0.002 %) |
| agree_height_pct / agree_width_pct | 1.59676 / 14.7982 | 15.1853 / 8.05467 | 26.856 / 17.2821 | 27.4428 / 17.0269 |
The energy is counted over the same kind of interval as before: the 144 compared symbols as
they leave the serialiser (frame symbols 72 .. 215), 288 bits, the supplies and the clock pins.
At tt segment A reproduces the single run (v(slin) within 0.036 mV of it over A's own window);
in segment B v(slin) is 0.63 mV lower just after the join, 0.24 mV at the end: the channel's
slow tail of the history that B's prefix level (1) stands for (a linear estimate from the
characterised step gave 0.56 mV). That moved ck's low sub-eye from 69.1 to 68.4 mV, below ck's
middle one (68.8 to 69.1), so the smallest sub-eye is now ck's low one: the model's height for
it is 78.7 mV against 69.9 for the middle one, and agree_height went from 1.6 % to 15.2 %
(its row, at most 20 %, still met), agree_width from 14.8 to 8.1 %. At ff (Q8) the same
sub-eye, ck's low one, is the smallest before and after, 1.08 mV lower in the segments.

### Expected wall of a whole CI on 8 cores
The reference's run folders give each bench's start and end: signoff ran eight benches at a
time, the three lanes from the start to the end of the spec phase (1,334 to 1,506 s), the five
other places through the six pi runs (552 to 594 s each), the drivers (224 to 245 s), the
channel, the six model runs (362 to 463 s), the logic bench (260 s), reset and ctle (64 to 74 s).
With two processes in each lane and in each model bench's characterisation, more than eight
processes ran at once, so the spec phase was bound by the machine's CPU as much as by the lane:
the benches' CPU, counted as above (the pi, driver, ctle and logic benches at their wall times
the load's share, about 0.73), adds up to about 192 CPU-minutes, 24.0 minutes of 8 cores,
against the 25.2 minutes measured.
| part | reference | expected | how |
|---|---|---|---|
| setup and pytest | about 1 min | about 1.3 min | 462 tests, 122 s here under load |
| make logic-bin | - | 0.7 min | Q2 |
| lane ff | 25.1 min | 14.9 min | Q8 |
| lane tt, ss | 23.8, 22.2 min | 12.5, 12.7 min | Q6, Q7 |
| model, 6 runs | 6.0 to 7.7 min | about 3.5 min each | Q3 less the margins' 40 s (Q9) |
| pi, 6 runs; driver 3; ctle 3; channel; reset | 9.2 to 9.9; 3.7 to 4.1; 1.1 to 1.2; 1.1; 0 min | the same | not changed |
| logic | 4.3 min | about 3.7 min | its build shared |
| spec phase | 25.2 min | about 20 to 23 min | bound by CPU: about 161 to 184 CPU-minutes against 192; the low figure counts the lanes' CPU seconds of Q6 and Q7, the high one their iterations (segments A and B together 4 % more than runs 1 and 2 at tt), since a second of CPU bought less under the reference's load |
| faults | 8.6 min | about 6 min | fault_circuit_model's two rounds of a model run of about 3 min (characterisation 1.5, training 0.8 and margins 0.6 on the quieter machine of the fault phase); fault_logic and fault_circuit beside it, as before |
| all | 34.6 min | about 28 to 31 min | |
The critical path of the spec phase is no longer the lane at ff (14.9 minutes in Q8) but the
machine's CPU: under 25 minutes needs about 25 to 50 CPU-minutes less in the spec phase. What
is left is what the rows measure: the lanes' segments (about 70 to 75 CPU-minutes in all), the
six pi runs (about 42) and the twelve characterisations of the model and lane benches (about
50). The segments cost as much CPU as runs 1 and 2 did: the two operating points (about 2,000
iterations each), B's 48 UI of warm-up, A's run-out and the two tails are what the split costs
against the single run's prefix and run 2.

## The final threshold pass at ff (2026-12-19)
The logic bench's training cases on the committed parameter files of the receive equaliser
(K7 .. K9), Verilator 5.046. "Before" is the RTL of commit 2b53103 (the final pass T3 taking a
slicer as open at up to 1 error in a window); "ladder" is T3 with an edge ladder of 7 probes
(the RTL header, step 6). Threshold errors are each trained code against the bench's reference,
the model's noiseless centre on its own pattern (seed "lane"); "sent" is the same comparison on
the stream that the bench's lanes were sent (PRBS7 state 57 at the model's symbol 0), a figure
that the bench prints and does not judge. 48 slicers a case.

| run | command | figures |
|---|---|---|
| H8 | `LOGIC_TRACE_CASE=train_ff python3 rtl/tb/logic/run.py --cases train_ff --workdir build/h8` (before) | FAIL: 46,069 word clocks, PI error 1, threshold error 2 (lanes 0, 1, 3, 5, 7: lane 1 [15, 12, 17, 14, 16, 11] against [17, 12, 17, 16, 16, 11]); 27 exact, 15 at 1, 6 at 2; sent: 27 exact, 21 at 1, none at 2. Trace: lane 1's T3 at PI 29 took grid code 0 as open for slicer 0 (lo 0) |
| H9 | `python3 rtl/tb/logic/run.py --cases train_tt,train_ss --workdir build/h9` (before) | both PASS: 46,069 and 46,072 word clocks, PI error 1, threshold error 1; tt 18 exact, sent 28; ss 26 exact, sent 31 |
| H10 | the tree of 2b53103 with FinalMaxErrs 0 (`git archive` into build/scr0), `python3 rtl/tb/logic/run.py --cases train_tt,train_ss,train_ff --workdir build/h10` there, and train_ff again with `LOGIC_TRACE_CASE=train_ff` | all three FAIL with threshold error 2 (tt lane 7, slicer 1: 18 against 16; ss lane 7; ff lanes 1, 5, 7); sent: within 1 code at tt and ff, 1 slicer at 2 at ss. Trace: lane 1, slicer 0's lower halving probed codes 2 and 1 and kept one (lo 1 or 2), as the stream sent is open from 2 |
| H11 | that tree with the tx_order case printing the phase of the symbols handed to the model (scratch, build/scr1) | the lanes' symbol k is the model's pattern's symbol k - 8: PRBS7 state 57 at the model's symbol 0 |
| H12 | `LOGIC_TRACE_CASE=train_ff python3 rtl/tb/logic/run.py --workdir build/h11` (ladder) | failures 1 of 9: train_ff FAIL (45,905 word clocks, PI error 1, threshold error 2: lanes 0, 1, 5, 7, e.g. lane 0 slicer 3 at 15 against 17); train_tt 45,905, train_ss 45,908, offsets_3sigma 46,061, skew 45,905 word clocks, each PI error 1 and threshold error 1; closed_eye 3,953 (8 lock time-outs), registers 141 checks, tx_order and bit_error PASS; 4 min wall |
| H13 | `python3 rtl/tb/logic/run.py --cases train_ff,train_tt,train_ss --workdir build/h12` (ladder, the bench printing the sent figures) | train_ff FAIL as H12 (20 exact, 24 at 1, 4 at 2), sent: PI error 1, threshold error 1 (30 exact); train_tt PASS (20 exact), sent 1 (34 exact); train_ss PASS (38 exact), sent 1 (29 exact) |
| H15 | the model alone (scratch scripts under build/diag/, not committed): (a) `Slice(ff.json)` at H8's trained codes, every slicer at each code 0..31 after 300 settling words, 100 windows of 32 words, the model's pattern; (b) T3 replicated word by word on the model with the RTL's waits and probe order (build/diag/rep.py), 30 noise draws a corner at H8's and H9's trained codes, on the stream sent | (a) lane 1, slicer 0 at PI 29: code 0 shut in 100 % of windows at 0 errors and in 57 % at 1 error allowed (noiseless run 4 .. 31); at code 2 exactly one sample in error in 97 % of windows: one pattern sets the edge; (b) slicers more than 1 code from the noiseless centre of the stream sent, at the trained PI: before 0.76 %, 2.01 %, 0.49 % (tt, ss, ff); no error allowed 0.14 %, 0.97 %, 0.14 %; ladder 0.00 %, 0.49 %, 0.00 %. Against the model's centre (the judged one) at ff every form missed in 30 of 30 draws; at the model's own pattern (the stream of the reference) before 7.85 % at ff, ladder 0.00 % |

The ladder is kept: on the stream sent it is within 1 code more often than the allowance or
none at every corner (H15), and it needs 164 word clocks fewer. train_ff stays a listed miss:
the codes it trains are within 1 code of the centre of the stream they see (H13), and 2 from the
model's centre on the pattern that the bench does not send.

## The peaking code in the level trim (2026-12-19)
The RTL with the receive equaliser's peaking code in the level trim (peaking 1, 2, 3, 0, then
de-emphasis 0..3, then the MSB and the LSB level 0..4: 18 combinations), `python3
rtl/tb/logic/run.py --train model/params/C.json --json OUT --workdir DIR` (the seed "slice": its
slicer offsets and skews), on the model with the peaking code (format 3). The parameter files
are the interim ones (model/params/interim.py): codes 0, 2 and 3 are copies of code 1, so the
four peaking codes are one response and which of them a lane keeps is the noise's choice; these
runs check the schedule, the ranges and the bench, not the order of the axes. "Aligned": the
bench's model starts with the PRBS7's first word (the lanes are sent the model's pattern);
E7 and E8 ran before that (state 57). "Reach 3/3": the final pass's ladders from 3 codes outside
T2's edges to 3 inside; "2/4": 2 outside to 4 inside, a slicer kept if either ladder had an open
probe. Order A is the RTL's, the peaking code first; order B (E12 .. E14, a scratch copy,
build/scrB): de-emphasis 0..3 first, then the peaking code.

| run | corner | bench, ladders, order | word clocks | lanes done | PI error | threshold error | peaking kept, lanes 0..7 | de-emphasis kept | smallest trim height (codes) |
|---|---|---|---|---|---|---|---|---|---|
| E7 | tt | not aligned, 3/3, A | 45,905 | 8 | 1 | 2 (1 on the stream sent) | 1 1 0 2 1 1 0 2 | 0, 1 | 20 |
| E8 | ss | not aligned, 3/3, A | 45,890 | 8 | 1 | 1 | 0 2 1 3 0 1 1 3 | 1 | 9 |
| E9 | ff | aligned, 3/3, A | 45,830 | 8 | 1 | 1 | 2 0 0 3 1 2 1 1 | 0 | 21 |
| E10 | tt | aligned, 3/3, A | 45,887 | 8 | 1 | 1 | 1 1 2 1 1 2 1 0 | 0 | 22 |
| E11 | ss | aligned, 3/3, A | 45,848 | 6 (lanes 0, 4: eye time-out) | 1 | 11 | 1 1 1 1 3 1 1 2 | 1 | 9 |
| E12 | tt | aligned, 3/3, B | 45,887 | 8 | 1 | 1 | 1 2 1 3 3 1 3 1 | 0 | 21 |
| E13 | ss | aligned, 3/3, B | 45,869 | 7 (lane 4: eye time-out) | 1 | 11 | 1 2 0 3 1 1 1 1 | 0, 1 | 8 |
| E14 | ff | aligned, 3/3, B | 45,830 | 8 | 1 | 1 | 1 1 1 1 1 1 3 1 | 0 | 20 |
| E15 | ss | aligned, 2/4, A | 45,848 | 8 | 1 | 1 | 1 1 1 1 3 1 1 2 | 1 | 9 |
| E16 | tt | aligned, 2/4, A | 45,887 | 8 | 1 | 1 | 1 1 2 1 1 2 1 0 | 0 | 22 |
| E17 | ff | aligned, 2/4, A | 45,830 | 8 | 1 | 1 | 2 0 0 3 1 2 1 1 | 0 | 21 |

E11 again with `LOGIC_TRAIN_TRACE` (the codes against word clocks) gave the same result: lane 4's
T2 ran at PI 1 and found slicer 2's highest open code at 14 (the model's noiseless run 0 .. 13
there), P1 moved the lane to PI 63 (noiseless run 1 .. 10), and the upper ladder from 17 to 11
had no open probe; lane 0's slicer 4 the same way (T2's 26 at PI 0, noiseless 24 at PI 63, the
ladder from 29 to 23). With the ladders reaching 4 codes in (E15) both lanes end in done.
Every de-emphasis code kept is 0 or 1, inside 0..3. The order is kept as A, the peaking code
first, as the coarser of the two equalisers, tried at the reset de-emphasis: on these files
orders A and B train alike (E10, E12; E9, E14), and the characterised codes will decide it.

| run | command | figures |
|---|---|---|
| H17 | `python3 rtl/tb/logic/run.py --cases tx_order,registers,bit_error,train_ff --workdir build/h17` (peaking, aligned, ladders 3/3) | 4 of 4 PASS: train_ff 45,830 word clocks, PI error 1, threshold error 1 (state 127: the stream sent is the model's pattern); registers 159 checks (the peaking field: reset 1, each code's read-back and pk_o, reserved bits 11, 14, 15 refused) |
| H18 | `signoff sim signoff/ebb_quad.toml logic --corner tt --out build/sim/logic_h18` (commit e3f1e32: peaking, aligned, ladders 2/4) | failures = 0, cases = 9 (build 58 s, cases 226 s wall): train_tt 45,887, train_ss 45,848, train_ff 45,830, offsets_3sigma 46,031, skew 45,887 word clocks, each PI error 1 and threshold error 1, and the same against the stream sent; closed_eye 3,953 (8 lock time-outs, done low); registers 159 checks; tx_order 4,096 symbols, no post error; bit_error 1 bit, lane 0 slicer 1's count 1 |
| H14 | `signoff sim signoff/ebb_quad.toml logic --corner tt --out build/sim/logic_h14` in a copy of commit e7d5064 (the ladders 3/3, before the peaking code and the bench's alignment) | failures = 1 of 9: train_ff (45,905 word clocks, threshold error 2; 1 on the stream sent), the others as H12 |

### After the bench's alignment, the ladders' reach and the equaliser characterised at each code
| run | command | figures |
|---|---|---|
| E18 | `python3 rtl/tb/logic/run.py --train model/params/ss.json --json build/e/e18_ss.json --workdir build/e/w18` on commit 79698f1 (P1 on the trim's kept runs, T2 after P1; reverted) | 45,969 word clocks, 8 of 8 lanes done, PI error 0, threshold error 1 |
| E19 | the same at ff | 45,963 word clocks, 8 done, PI error 1, threshold error 2: lane 5, slicer 5 at 11 against 13 (noiseless run 1 .. 25 at PI 3, the model's PI) |
| H19 | `signoff sim signoff/ebb_quad.toml logic --corner tt --out build/sim/logic_h19` on commit 79698f1 | failures = 3 of 9 (build 81 s, cases 284 s wall): train_tt and skew (lane 1 [14, 11, 17, 14, 15, 11] against [14, 12, 19, 13, 15, 12]; trained PI 28, the model's 29), train_ff (as E19); the other six pass. The commit was reverted (20a30ce): the RTL is again that of H18 |
| H16 | on the RTL of H18 (commit e3f1e32 merged with the model's second change, c27722f): `python3 rtl/tb/logic/run.py --cases tx_order --strict --workdir build/h19f` in a copy with `tests/faults/fault_logic.patch` applied, and `signoff sim signoff/ebb_quad.toml reset --corner tt --out build/sim/reset_h19` | the fault caught: tx_order FAIL, post rails wrong in 544 symbols a lane, exit 1; the reset bench: unknown_outputs = 0 of output_bits = 667 (16 more: pk_o) |

H15 also replicated the final pass at the trained codes of E9 .. E11 (the model's pattern) and of
E19, 20 draws each: slicers more than 1 code from the model's centre, ladders 3/3 then 2/4 with one
open ladder keeping a slicer: tt 0.42 % and 0.62 %, ss 2.29 % and 2.29 %, ff 0.31 % and 0.52 %;
from the noiseless centre at the trained PI 0.10/0.10 %, 0.62/0.21 %, 0.21/0.31 %. At ss most of
the gap between the two comparisons is lanes whose trained PI is a code from the model's. At E19's
codes (2/4, T2 at P1's code) lane 5's slicer 5 came out 12 in 16 of 20 draws (the model's 13).

The model bench on the committed RTL of H18 after the model's change that characterises the
receive equaliser at each peaking code (commit c27722f: each code's step from its own transient,
the transistor ctle with its peaking pins), `signoff sim signoff/ebb_quad.toml model --corner C
--at wire_wck_scale=1.0 --out build/sim/model_C`, one at a time (two ngspice runs each):

| run | corner | margin_ui | margin_linear_ui | train_word_clocks | lanes done | pi_code_error | threshold_code_error | offset before / after (mV) | peaking kept, lanes 0..7 | de-emphasis kept | CPU: characterisation, training (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| B30 | tt | 0.0455 | 0 | 45,887 | 8 | 1 | 1 | 23.2 / 1.29 | 1 1 1 1 1 1 1 1 | 0 | 296, 113 |
| B31 | ss | 0 | 0 | 45,998 | 8 | 1 | 2 (lane 2, slicer 1: 13 against 11) | 40.0 / 1.29 | 2 1 1 1 2 1 1 2 | 0, 1 | 290, 135 |
| B32 | ff | 0.0635 | 0 | 45,803 | 8 | 1 | 1 | 29.7 / 1.29 | 1 1 0 1 1 1 1 1 | 0, 1 | 455, 151 |

A first start of B30 ran both wire loads at once (four ngspice runs) and was stopped; a second
ended in the characterisation's refusal of the ctle's peaking pins (before the model's second
change was merged); a first start of B32 on commit 79698f1 was stopped within seconds. Against B17 .. B19 (the equaliser before its peaking code, the RTL of
2b53103): margin 0.0347, 0 and 0.0745 UI, threshold error 1, 1 and 2. The model bench at
wire_wck_scale 2.0 was not run.


## The peaking code through the lane: the integrated runs (2026-12-19)
The transistor lane, the model bench and the logic bench on the merged work of this change: the
equaliser with its peaking code (ctle v3), the model at each code (K13 .. K15's parameter
files), the logic's training of the code, the final threshold pass's edge ladders, the lane in
two segments from an operating point and one Verilator build. Run folders under build/sim/ of
the integration worktree; the machine shared by up to 20 ngspice and Verilator processes (load
6 to 29), so CPU figures run high.

Peaking code first in the level trim (commit 879307b, the order of the logic's change):
| run | command | figures |
|---|---|---|
| L20 | `signoff sim signoff/ebb_quad.toml lane --corner tt --out build/sim/L20_tt` (ss, ff) | trained codes of lane 0 (a lane of zero offset and skew): tt level 1/3, de-emphasis 1, peaking 1, PI 1, thresholds 16 12 10 / 16 13 10; ss 2/3, 0, 2, PI 0, 19 11 6 / 20 11 6; ff 4/3, 0, 1, PI 2, 16 14 12 / 16 14 13. tt / ss / ff: 0 / 0 / 0 symbol errors of 144; smallest sub-eye 54.5 / 42.9 / 76.4 mV, 0.244 / 0 / 0.373 UI at +-15 mV (at its threshold 0.435 / 0.331 / 0.526 UI); rlm_trained 0.948 / 0.982 / 0.907, rlm_0db 0.951 / 0.982 / 0.907; energy 0.884 / 0.651 / 1.266 pJ/bit (receiver 0.040 / 0.035 / 0.053); agree_height 7.05 / 24.9 / 16.4 %, agree_width 17.6 / 4.11 / 10.4 % (the model's 58.3 / 53.5 / 89.0 mV); CPU characterisation 430 / 399 / 432 s (ctle part 99 / 74 / 97 s), training 70 / 66 / 72 s, segments 885 + 993 / 737 + 746 / 798 + 824 s |
| B40 | `signoff sim signoff/ebb_quad.toml model --corner tt --out build/sim/B40_tt` (ss, ff) | margin_ui 0.0455 / 0 / 0.0635; margin_linear_ui 0 / 0 / 0; train_word_clocks 45,887 / 45,998 / 45,803; pi_code_error 1 / 1 / 1; threshold_code_error 1 / 2 / 1; offsets 23.2, 40.0, 29.7 mV before, 1.29 after; 8 lanes done at each: B30 .. B32's figures |
| H20 | `signoff sim signoff/ebb_quad.toml logic --corner tt --out build/sim/H20`, on the committed parameter files of K13 .. K15 | failures = 1 of 9: train_ss (45,998 word clocks, threshold error 2: lane 2, thresholds 23 13 6 / 17 11 4 against the model's 23 11 6 / 17 11 4, as B40 at ss); train_tt 45,887, train_ff 45,803, offsets_3sigma 46,031, skew 45,887, each PI error 1 and threshold error 1; closed_eye 3,953 (8 lock time-outs); registers 159 checks; tx_order 4,096 symbols; bit_error 1 bit. H18's 9 of 9 ran on the model's interim files (codes 0, 2, 3 copies of code 1) |
| T3 | `signoff sim signoff/ebb_quad.toml reset --corner tt --out build/sim/T3` | reset_unknown 0, reset_outputs 667 bits |
| E20 | a scratch script (build/, not committed): `model.ser.lane_margin` on B40 at tt, each slicer's distances to where the estimated SER crosses 1e-12 | the worst: lane 4, slicer 5, 0.045 UI early and 0.145 late; the high slicers' windows at 1e-12 are 0.17 .. 0.19 UI in all (lane 1 slicer 5: 0.063 + 0.109, lane 3 slicer 2: 0.050 + 0.141), so each sampled at its own window's centre would give 0.086 .. 0.096 UI; at ss no window opens |
| E21 | a scratch script: the model of tt (K13) for one lane of zero offset and skew, noiseless, every combination of peaking 0..3, de-emphasis 0..3, MSB and LSB 0..4: the smallest run of error-free threshold codes of the six slicers at PI 1 (the trim's measure) | best: peaking 2, de-emphasis 0, level 1/2 .. 1/4, 25 codes; peaking 1, de-emphasis 0, level 2/3: 23; the codes L20 kept at tt (peaking 1, de-emphasis 1, level 1/3): 21; peaking 3, de-emphasis 0: 21 .. 23 codes, but the most PI codes open (36 of 64) |
| E22 | `python3 rtl/tb/logic/run.py --train model/params/C.json --json build/ord/C.json --workdir build/ord/w_C` (the model bench's Slice: 11 mV offsets, 10 ps skews), C = tt, ss, ff, the committed RTL | lane 0 tt level 4/4, de-emphasis 0, peaking 1; ss 2/3, 0, 2; ff 3/3, 0, 1; peaking kept, lanes 0 .. 7: tt 1 1 1 1 1 1 1 1, ss 2 1 1 1 2 1 1 2, ff 1 1 0 1 1 1 1 1; threshold error 1 / 2 / 1 |
| E23 | E22 on the trim with de-emphasis first (commit ae04d2c) | lane 0 tt 2/3, 0, 2; ss 2/3, 2, 1; ff 3/3, 0, 1; peaking kept: tt 2 1 1 2 2 1 1 2, ss 1 1 1 2 2 1 1 2, ff 1 1 1 1 1 1 1 1; threshold error 1 / 2 / 1 |
| E24 | E22 with `--ideal` (every lane of zero offset and skew, as the lane bench trains) | lane 0 tt 1/3, 1, 1; ss 2/3, 0, 2; ff 4/3, 0, 1 (L20's codes); peaking kept: tt all 1, ss 2 1 2 2 2 2 2 2, ff all 1 |
| E25 | E23 with `--ideal` | lane 0 tt 1/3, 1, 1 (as E24); ss 2/3, 1, 2; ff 2/3, 0, 2; peaking kept: tt 1 2 2 2 1 2 2 2, ss 2 1 2 2 1 2 2 2, ff 2 2 1 1 1 1 1 1 |
With every lane the same circuit and only the noise of its counts apart (E24, E25), the eight
lanes keep different level, de-emphasis and peaking codes: the trim's measure (a run of
threshold codes of 2.6 mV, 32-word windows under 2 mV rms of noise) ties many combinations,
and lane 0 of tt keeps one that the model ranks 4 codes below its best (E21) in either order.

De-emphasis first in the level trim (commit ae04d2c, then the peaking code, then the levels; the
committed order, chosen on these runs: it meets the RLM rows at ff and agree_height at ss, which
the other order misses, and misses subeye_height at ss by 0.5 mV, which the other meets):
| run | command | figures |
|---|---|---|
| L21 | `signoff sim signoff/ebb_quad.toml lane --corner tt --out build/sim/L21_tt` (ss, ff) | trained codes of lane 0: tt level 1/3, de-emphasis 1, peaking 1, PI 1, thresholds 16 12 10 / 16 13 10 (L20's); ss 2/3, 1, 2, PI 62, 22 12 5 / 22 13 7; ff 2/3, 0, 2, PI 0, 15 13 11 / 16 13 12. tt / ss / ff: 0 / 0 / 0 symbol errors of 144; smallest sub-eye 54.5 / 39.5 / 78.4 mV, 0.244 / 0 / 0.423 UI at +-15 mV (at its threshold 0.435 / 0.370 / 0.564 UI); rlm_trained 0.948 / 0.989 / 0.931, rlm_0db 0.951 / 0.983 / 0.931; energy 0.884 / 0.660 / 1.238 pJ/bit (tt: serialisers 0.0030, driver path 0.821, WCK path 0.020, receiver 0.040); agree_height 7.05 / 12.5 / 14.1 %, agree_width 17.6 / 4.93 / 7.18 % (the model's 58.3 / 44.4 / 89.5 mV); CPU characterisation 421 / 385 / 428 s, training 157 / 159 / 159 s, segments 844 + 936 / 817 + 867 / 760 + 817 s |
| B42 | `signoff sim signoff/ebb_quad.toml model --corner tt --out build/sim/B42_tt` (ss, ff) | margin_ui 0.0513 / 0 / 0.0581 (lane 4 slicer 2; lane 0 slicer 0; lane 0 slicer 5); margin_linear_ui 0 / 0 / 0; train_word_clocks 45,887 / 45,998 / 45,824; pi_code_error 1 / 1 / 1; threshold_code_error 1 / 2 / 1; offsets 23.2, 40.0, 29.7 mV before, 1.29 after; 8 lanes done at each |
| H21 | `signoff sim signoff/ebb_quad.toml logic --corner tt --out build/sim/H21` | failures = 1 of 9: train_ss (45,998 word clocks, threshold error 2, as H20); train_tt 45,887, train_ff 45,824, offsets_3sigma 46,031, skew 45,887, each PI error 1 and threshold error 1; closed_eye 3,953; registers 159 checks; tx_order 4,096 symbols; bit_error 1 bit |
The model bench at wire_wck_scale 2.0 and the lane at 2x were not run on this design before the
final CI run (its figures at 2x are those of that run, below).

## The final CI run of the peaking code (2026-12-19)
| run | command | figures |
|---|---|---|
| Z1 | `d=$(mktemp -d) && git clone . $d/c && cd $d/c && env -u HOME CI=true bash .ci/run` under `/usr/bin/time -v`, on commit 23acb0a, the machine otherwise idle | exit 0, SIGNOFF OPEN: spec 25 of 39 items passed in 1,445 s (21 of the specification's 35 rows, the equaliser's 4 own rows), every miss on `signoff/pending`; faults 3 of 3 caught in 253 s (fault_logic on the tx_order case, fault_circuit on ctle_peaking, fault_circuit_model on train_pi); 531 tests passed in 88 s; wall time 30 min 27 s, 12,355 CPU-s (206 CPU minutes, 676 % of one core). The lane, model, logic and ctle figures equal L21, B42, H21 and X14 digit for digit. The model bench at wire_wck_scale 2.0 (the row margin_wire2x): margin_ui 0.0431 / 0 / 0.0628 UI at tt / ss / ff, train_word_clocks 46,079 / 46,070 / 45,887, pi_code_error 2 / 1 / 1, threshold_code_error 1 / 2 / 1. The pi bench: the DNL figures of P1 .. P3. Its timeline: the three lanes 18:02 to 18:24 (characterisation and training to 18:07, the segments after), the six pi runs 10 minutes each from the start, the ctle and logic benches only from 18:23 (the logic bench's 196 s the spec phase's last), the faults 18:26 to 18:30 (fault_circuit_model's three model runs two at a time, 251 s) |
| Z2 | the same on commit c39ffed (pytest beside the logic build and `signoff run`) | exit 0, SIGNOFF OPEN: the same 25 of 39 spec items in 1,828 s, faults 3 of 3 in 367 s, 531 tests passed (178 s beside signoff); every figure of the report equal to Z1's; wall time 37 min 27 s, 15,552 CPU-s (259 CPU minutes, 692 %): the same work took 26 % more CPU seconds than in Z1 (the lane's characterisation, segments and the pi runs alike), the host's speed, not the change, so the wall time of a CI run on this machine spans at least 30.5 to 37.5 minutes, over the 30 minutes that CI aims at and the 25 it should keep under |

## Cost of CI, third cut (2026-12-19 and 2026-12-20)
The reference is the final CI run of the peaking code, Z1 (206 CPU-minutes, above), and the
baseline runs C3B1 .. C3B3 of commit 5ed98c7 (Z1's code but for a comment), made side by side
on 2026-12-19 at a load average of 8 to 12. The cuts were made on copies of that commit, one a
block (IDs C3K: the characterisation and the fault's fail-fast; C3L: the lane's segments; C3P:
the pi bench; C3D: the driver bench; C3X: the ctle bench; C3M: the model's margins and the
training), their runs sharing the 8 cores (load averages 1 to 11). CPU is user + system time of
`/usr/bin/time -v` around the command, children included, unless a part's own `cpu_*` figure is
quoted; since a CPU second buys less under load, every before/after pair ran side by side or one
right after the other, and ngspice's transient iterations and time points (from `rusage`) are
given as the load-free measure. Scratch scripts and trial configurations named below lived in
the runs' build folders and are not committed.

### Baseline (C3B, commit 5ed98c7, load 8 to 12)
| run | command | CPU | wall | parts |
|---|---|---|---|---|
| C3B1 | `signoff sim signoff/ebb_quad.toml lane --corner tt --out build/base/lane_tt` | 1,616 s | 14:34 | characterisation 364.6 CPU-s, training 52.1 CPU-s; segment A 567.2 s of ngspice's analysis time (7,932 accepted time points, 30,920 iterations over 21.0 ns), B 624.3 s (8,784, 34,565 over 21.5 ns); device loading 87 % of ngspice's time; 24 % of the steps under 1 ps, right after the sources' corners; figures those of L21 to the digit |
| C3B4 | an ngspice run of 600 ps of the characterisation's step deck pinned to one core (`taskset -c 7`) beside a shell loop on the same core, under `/usr/bin/time` | 9.43 s user | 18.9 s | ngspice's "Total analysis time" 18.70 s: it is elapsed time, not CPU. So the segments' "analysis time" figures in these runs and in the lane bench's cpu_lane_a_s and cpu_lane_b_s until now (runs Q6 .. Q8 and L-runs above among them) are elapsed seconds, equal to CPU seconds only where the run had its core to itself; since this cut the runner appends each ngspice run's own user + system time (os.wait4) to its log, and the lane bench reads that |
| C3B2 | `signoff sim signoff/ebb_quad.toml model --corner tt --out build/base/model_tt` (wire_wck_scale 1 and 2) | 979 s for the two | 4:55 | cpu_char_s 362.4 and 364.3 (tx 58, step 68, xtalk 0.4, pi 123, ladder 1, slicer 26, vsel 3.5, ctle 80), cpu_train_s 53.9 and 60.9, the margins about 22 CPU-s each (C3M2: 20.2 s in the level distribution, 4.5 s importing scipy.signal); B42's figures |
| C3B3 | `signoff sim signoff/ebb_quad.toml pi --corner tt --out build/base/pi_tt` (wire_wck_scale 1 and 2) | 896 s for the two | 8:20 | 24,115 time points each, 73 % at the 2 ps limit; P1's figures |
By these, a CI run's CPU (at Z1's counts: 3 lanes, 6 model runs, 3 fault model runs, 6 pi runs,
3 driver and 6 ctle runs, the logic bench twice) sat mostly in the lanes (about 80 CPU-minutes),
the characterisations that every model and lane run repeats (12 of about 6 minutes), the pi
bench (about 45) and the fault fault_circuit_model (about 20).

### What changed, block by block
| block | change | before | after | figures against the reference | runs |
|---|---|---|---|---|---|
| fault_circuit_model | the characterisation refuses a DC table that no working PAM4 driver gives (model/characterise.py, check_pam4_levels: the DRAM pad's four held levels at the nominal codes 2/3 and de-emphasis 0 must rise with an RLM of at least 0.5; working drivers give 0.963 .. 0.977, the 25 level-code pairs 0.77 .. 0.976; the fault 0.068), on the first four decks, before the PI worker starts; a failing part kills the workers and every ngspice run at once (ebbquad/spicerun.py: runs die with the thread that started them); the model bench prints the refusal, the four levels and their RLM and no figure of the model (benches/lane.py) | about 400 CPU-s a corner (a whole characterisation and a training's time-out) | 6 CPU-s a corner | train_pi has no figure, as before | C3K3, C3K27, the run of the model bench below |
| characterisation | the ctle part from nodesets at each code's own operating point (one coarse transient from the reset code's op steps the code pins through the codes; one cold op instead of eight, each about 2,600 iterations of gmin stepping), its fit's normal equations dense; the whole part on one BLAS thread (numpy's threads burnt 11.5 CPU-s on the step's channel tail for 2.8 on one); the PI worker started after the first four DC decks. The PI part at a largest step of 3 ps and the step spliced to the channel's linear tail at 1.75 ns (C3K26's further 30 CPU-s) were taken back after Z4 (below) | 395.1 CPU-s (C3K25), 213 s of wall | 277.6 CPU-s with the two changes taken back (C3K26, -29.7 %, 111 s of wall); 280.9 CPU-s at ff without them at a load of 4 (C3K32) | without the two: the parameter file equal to the reference's in every part but the ctle's, whose steps lie within 7e-5 (C3K32 against model/params/ff.json); with them (C3K20 .. C3K31): tx steps within 0.0006 (tt), 0.0020 (ss), PI phases within 0.14 ps (tt), 0.07 (ss), 0.18 (ff), the model bench's lane 0 codes and figures as B42's (margin_ui 0.0520823 at tt), but the ideal lane's training at ff kept level 4/3 (Z4) | C3K20, C3K21, C3K25, C3K26, C3K28, C3K31, C3K32, Z4 |
| lane segments | every bench source of the lane (16 streams, 4 serialiser clocks, 4 WCK phases, the neighbour) a B source of the time alone, `pwl(time, ...)` held flat beyond its ends, with the same 25 ps trapezoids behind the same 100 ohm and a 0 V source that names its current: a PWL source sets a breakpoint at each corner, after which ngspice cuts its step to a tenth and doubles it back, and the corners fell at 0, 12.5, 25, 50, 75 and 112.5 ps of every UI (`.options minbreak` has no effect in ngspice 45, C3L2); segment A's register write to de-emphasis 0 at the end of its run-out and the tails cut to what the analysis reads (340 to 308 UI at tt and ss, 272 to 260 at ff) | 65,485 iterations, 1,191 s of ngspice's analysis time at tt (C3B1, load about 10) | 46,131 iterations (-29.6 %), 770 s of analysis time at a load of 3 (C3L13) | at L21's codes, against L21 at tt / ss / ff: 0 errors of 144; smallest sub-eye 55.28 / 39.76 / 78.28 mV (+0.80 / +0.26 / -0.12), width 0.2420 / 0 / 0.4244 UI (-0.0016 / 0 / +0.0014), rlm_trained 0.947737 / 0.989142 / 0.931089, rlm_0db 0.950364 / 0.982922 / 0.931336, energy at tt 0.884345 pJ/bit (0.884419), agree_height 5.50 / 11.74 / 14.27 %, agree_width 18.31 / 4.41 / 6.86 % | C3L1, C3L4, C3L11 .. C3L14 |
| pi bench | the slicers' q and qb loaded by the kit cell's input capacitance (0.53 fF at tt, measured: 0.508 at ss, 0.568 at ff) in place of twelve BUFx2 kit cells; the six slicers stay, deciding every cycle; the post script prints ngspice's time points and iterations | 61.6 CPU-s (the first 8 ns, C3P31) | 50.9 CPU-s (-17.4 %), the same 15,441 / 15,422 iterations | dnl_lsb at tt, ss, ff, 1x / 2x: 0.28328 / 0.31023, 0.56112 / 0.55536, 0.24395 / 0.26259 (P1 .. P3: 0.283 / 0.310, 0.561 / 0.555, 0.244 / 0.263); every step within 0.0004 LSB, every delay within 0.002 ps, 0 non-monotonic steps | C3P5, C3P12, C3P26 .. C3P31 |
| driver bench | each code from ngspice's transient operating point (4.2 ns at a 50 ps step, the supplies and code bits at their levels, the clocks running) and 2.875 ns of transient instead of a 7.1 ns one from a ramp; 5.0 ns before the step, as before | 198.7 CPU-s (C3D20) | 97.8 CPU-s (-51 %, C3D21) | deemph_off / deemph_max at tt -0.958947 / 8.46744, ss -1.60172 / 7.12455, ff -0.236378 / 9.4159 (the ramped deck: -0.958894 / 8.46805, -1.60317 / 7.11659, -0.235935 / 9.41861); pad levels within 0.06 mV; `make driver-sweep` at tt: D4's eight figures to their printed digits | C3D1 .. C3D3, C3D17 .. C3D22 |
| ctle bench | one ac and one dc sweep a peaking code (the rows' figures read from the deck's own code's files), no explicit op before an ac (each ac finds its own), a 4.1 ns transient instead of 8 ns | 104.3 CPU-s (C3X13) | 46.6 CPU-s (-55 %, C3X15) | every AC and DC figure of every code equal to the printed digit at tt, ss, ff; rise within 0.009 ps, overshoot 0.05 %, kickback 0.0015 mV; the fault fault_circuit still misses ctle_peaking (-3.06 dB at tt, C3X16) | C3X1 .. C3X3, C3X9 .. C3X16 |
| margins | the level distribution built a block of 32 phases at a time when a figure first needs it, the crossing search over a window that grows on the side that needs it; fftconvolve and PCHIP in numpy (scipy's figures to the last bit), so that the model imports no scipy; the recursion laid out along long axes | 22.4 CPU-s (tt), 46.0 (tt at 2x) | 6.5 and 9.8 CPU-s | every field of the margin's result equal to the last bit | C3M5, C3M6 |
| training, logic bench | the logic bench's driver reads the outputs as the simulator's bit strings, looks its handles up once and decodes codes only when their bits change; Slice.word with fewer numpy calls | 61.7 CPU-s a training, 244.7 the logic bench | 35.0 and 157.4 CPU-s | the trainings' JSON byte-identical, the logic bench's printed lines and 9 case files identical | C3M7, C3M8 |

### Runs
| run | command | CPU | figures |
|---|---|---|---|
| C3K3, C3K27 | in a copy of the tree with tests/faults/fault_circuit_model.patch applied: `signoff sim signoff/ebb_quad.toml model --corner tt --out build/f` | 10.4 and 11.9 CPU-s for the two wire loads, 4.6 and 6.0 s of wall | the refusal "levels 0.01, 97.41, 101.92, 197.78 mV: RLM 0.068, below 0.5"; train_pi not measured |
| C3K20, C3K21 | `signoff sim signoff/ebb_quad.toml model --corner tt --at wire_wck_scale=1.0 --out build/C3K20`, the same at ss | cpu_char_s 268.9, 244.2 | tt: margin_ui 0.0520823, 45,887 word clocks, errors 1 / 1; ss: 0, 45,998, 1 / 2 |
| C3K25, C3K26 | C3K20's command on commit 5ed98c7 (a copy), then on the change, one after the other (load 7 to 8) | 508.9 and 386.6 CPU-s, cpu_char_s 395.1 and 277.6 | ngspice iterations at tt: step 5,856 to 4,756, pi 25,987 to 19,235, ctle 33,562 to 11,749; tx (2,073 ops), slicer and vsel unchanged |
| C3K28 | the same at ff | cpu_char_s 274.6 | margin_ui 0.059702, 45,824 word clocks, errors 1 / 1; PI phases 0.18 ps from model/params/ff.json, all else within 0.0003 |
| C3K31 | the same at tt with `--at wire_wck_scale=2.0` | cpu_char_s 259.6 | margin_ui 0.0437701, 46,079 word clocks, errors 2 / 1 (the reference's) |
| C3K32 | on commit b881137's characterisation (the PI part at 2 ps, the step spliced at 2.5 ns) on 2026-12-20: `signoff sim signoff/ebb_quad.toml model --corner ff --at wire_wck_scale=1.0 --out build/v/model_ff`, then `python3 rtl/tb/logic/run.py --train PARAMS --json build/v/ff_ideal.json --workdir build/v/ff_ideal_w --ideal` on its parameter file, and the same training on model/params/ff.json | 324.8 CPU-s (cpu_char_s 280.9: tx 53.3, step 68.6, pi 106.5, slicer 21.7, ctle 25.0), load about 4 | the parameter file equal to model/params/ff.json but for the ctle steps (within 7e-5); margin_ui 0.058112, 45,824 word clocks, errors 1 / 1; lane 0 of the ideal training on either file: level 2/3, de-emphasis 0, peaking 2, PI 0, thresholds 15 13 11 / 16 13 12 (L21's) |
| C3L1, C3L4 | ngspice by hand on C3B1's deck of segment B, its first 4 ns: as it was; with every PWL source a B source of the same corners | 158.5 and 137.7 CPU-s | 1,593 against 1,088 time points, 5,818 against 4,377 transient iterations; v(slin) within 1.0 mV (0.24 mV rms), ck's edges within 0.3 ps |
| C3L11 | the lane on L21's ff codes with PWL sources on the new segment plan (a copy of benches/lane.py) | segments 539.4 + 543.7 s | against the B sources on the same plan: 21 % more iterations, the smallest sub-eye 0.1 mV and 0.00003 UI apart |
| C3L12, C3L13, C3L14 | `signoff sim signoff/ebb_quad.toml lane --corner C --out build/C3L..._C` at ff, tt, ss (ff's on 2026-12-19, tt's and ss's just after midnight, on 2026-12-20), the characterisation of 5ed98c7 | 1,164, 1,130 and 1,083 CPU-s at a load of 2 to 4; wall 9:42, 9:18, 9:07 | segments at tt 22,086 + 24,045 iterations, ss 20,306 + 21,448, ff 21,131 + 23,339; the figures in the table above |
| C3P12, C3P31 | ngspice by hand: the first 8 ns of the pi bench at tt with the kit cells and with the capacitors, side by side, at a load of 5 to 9 and then on an idle machine | 93.7 / 77.9 and 61.6 / 50.9 CPU-s | 4,789 time points each, 15,441 / 15,422 iterations; ck's 29 rising edges within 0.5 fs |
| C3P5, C3P30, C3P26, C3P28, C3P29, C3P27 | `signoff sim signoff/ebb_quad.toml pi --corner C --at wire_wck_scale=W` (tt, ss, ff at 1 and 2; C3P5 through a trial configuration with the same netlist) | 276 to 407 CPU-s at loads of 1 to 8 | the dnl figures of the table above; 24,115 time points each |
| C3D17 .. C3D19, C3D21 | `signoff sim signoff/ebb_quad.toml driver --corner C` at tt, ss, ff, and tt again right after C3D20 (the deck of 5ed98c7) | 115.0, 107.8, 110.6, 97.8 CPU-s | 11,682 iterations at tt against 22,273 (C3D8); the figures above |
| C3D22 | `signoff sim signoff/ebb_quad.toml driver --corner tt --at kd_all=1` (make driver-sweep) | 368.3 CPU-s (P1: 593) | -0.958947 -0.293343 0.386305 1.21247 2.25064 3.61231 5.51404 8.46744 dB, codes 0 .. 7 |
| C3X9 .. C3X11, C3X15 | `signoff sim signoff/ebb_quad.toml ctle --corner C` at tt, ss, ff, and tt again right after C3X13 (the deck of 5ed98c7) | 61.5, 38.9, 58.1, 46.6 CPU-s | 20,024 iterations at tt against 35,644 (C3X6: 16 operating points had cost 12.4k of them) |
| C3M5 .. C3M8 | the margins (real and linear), the trainings at tt and at 2x, the logic bench, each on commit 5ed98c7 and on the change side by side | see the table above | equal figures, byte-identical files |

### Tried and not kept
- The pi bench at a largest step of 3 ps (C3P13 .. C3P16, C3P11): 29 % fewer time points, but
  dnl_lsb moved by -0.016 LSB at ss (0.54512 against 0.56112, C3P15); at 2.5 ps (C3P20 ..
  C3P25) by -0.0112 at ff with the wire loads doubled (C3P23), and not in step with the step
  size: the bench stays at 2 ps. reltol 2e-3 saved 1.8 % of the iterations (C3P7).
- The characterisation's PI part at 3 ps ("Tried and not kept (P6, tt)" above) and its step
  spliced at 1.75 ns, tried again: the phases moved by at most 0.18 ps (ff; C3K8, C3K13,
  C3K28), the steps by 0.0020 (ss), and the model bench kept its figures (C3K20 .. C3K31), but
  in CI run Z4 the training of the lane of zero offset at ff then kept level 4/3 where it had
  kept 2/3, and the transistor lane's RLM there is 0.907 against the row's 0.92: the trim ties
  its combinations so closely that 0.2 ps of PI phase turns its choice (the trained codes'
  sensitivity is an open point of the training, docs/failures.md). Both taken back (C3K32:
  the ff training gives L21's codes again).
- In the characterisation: the ctle transients at 4 ps (its fitted steps moved by up to 0.09,
  C3K5); the step at 4 ps or with 4 idle UI (its edge moved 2 ps, C3K7, C3K15); the splice at
  1.5 ns (0.0039 at ss, C3K24); a PI start-up of 11 WCK periods (the quadrant check failed at
  ss, C3K17); WCK sources starting at vdd/2 (no faster, C3K9); the aperture part's probe at 4
  periods or its step at 3 ps (the aperture moved 0.3 to 0.4 ps, C3K19, C3K22).
- In the lane: the transient operating point over 2 ns instead of 5 (the clock driver's input
  at 0.70 V against 0.34 V, C3L3); the 0-dB pattern first in segment A (20 UI against the 36
  that the write at the run-out's end saves, and its level-3 hold inside the channel's tail
  before A's PRBS); the larger split on a tie (at ff ckb's low sub-eye then fell 0.16 mV under
  ck's and the agreement rows compared another sub-eye, 8.4 and 5.8 points lower, C3L10).
- In the driver bench: supply ramps inside the operating point's run (the bias unsettled); in
  the ctle bench source stepping for its operating points (it failed at ff, C3X12) and an 8 mV
  DC sweep (the levels moved by 0.024 mV, C3X5).

### Found and not fixed
- The operating point of the ctle bench and of the characterisation's ctle part has the six
  slicers' output latches at their metastable point (q = qb = 0.352 V at tt) whatever the
  nodesets (C3X7); the slicers are held in reset there and no figure reads q, but the
  characterisation's step and crosstalk decks were not looked at for it.
- The driver's code-7 low level still falls when the driver bench steps (docs/failures.md,
  Driver).
- The agreement rows compare the transistors' smallest sub-eye, and at ff two sub-eyes lie
  within 0.2 mV of each other: such a tie moves agree_height and agree_width by several points
  while both rows still pass (C3L10 against C3L12).

### The CI runs of this cut (Z4, Z5)
| run | command | figures |
|---|---|---|
| Z4 | `d=$(mktemp -d) && git clone . $d/c && cd $d/c && env -u HOME CI=true /usr/bin/time -v bash .ci/run`, on commit 909ff9e (2026-12-20, the machine otherwise idle) | exit 2, SIGNOFF FAIL: spec 23 of 39 items in 1,064 s: rlm_0db and rlm_trained missed at ff (0.907421, 0.907165), where the ideal lane's training on the characterisation with its PI part at 3 ps kept level 4/3, de-emphasis 0, peaking 1, PI 2 (L21: 2/3, 0, 2, 0); every other figure as C3L13, C3L14 and the model runs C3K20 .. C3K31; faults 3 of 3 in 95 s (fault_circuit_model caught in seconds a corner); 575 tests passed; wall 20:05, 8,506 CPU-s (141.8 CPU-minutes) |
| Z5 | the same on commit b881137 (the characterisation's PI part back at 2 ps, its step spliced at 2.5 ns; 2026-12-20, the machine otherwise idle) | exit 0, SIGNOFF OPEN: spec 25 of 39 items passed in 942 s (21 of the specification's 35 rows and the equaliser's 4 own rows, as Z1), every miss on `signoff/pending`; faults 3 of 3 in 68 s; 577 tests passed in 132 s beside signoff; **wall 17:35, 7,591 CPU-s (user 7,506.6 + system 84.0): 126.5 CPU-minutes** against Z1's 206. Its lane figures equal C3L12 .. C3L14 to the digit (L21's trained codes at every corner); margin_ui 0.0512862 / 0 / 0.058112, margin_wire2x 0.0431149 / 0 / 0.0627652; the pi, driver and ctle figures those of C3P26 .. C3P30, C3D17 .. C3D19 and C3X9 .. C3X11 |

| Z6 | `d=$(mktemp -d) && git clone . $d/c && cd $d/c && /usr/bin/time -v bash .ci/run` on commit eec8539 (Z5's code but a refactor of spicerun's death-signal call and comments; 2026-12-20, the machine otherwise idle), the run at the end of this cut | exit 0, SIGNOFF OPEN: the same 25 of 39 spec items in 1,134 s, faults 3 of 3 in 84 s, 577 tests passed in 137 s; every figure of values.csv equal to Z5's; **wall 20:59, 9,026 CPU-s (user 8,933.8 + system 91.9): 150.4 CPU-minutes**, 0.4 over the 150 of the budget. The same work took 19 % more CPU than in Z5 on the host that time: the lanes' characterisations 281 .. 301 CPU-s against 196 .. 205, their trainings 29 .. 32 against 19 .. 21, their segments 880 .. 973 against 774 .. 853, the pi runs 502 .. 576 s of analysis time against 341 .. 544. So a CI run of this code here spans at least 126.5 to 150.4 CPU-minutes; on a 2-core machine that is about 65 to 80 minutes of wall, inside the 120 of CI's limit, but the budget of 150 is met only on the faster host |

### Each bench's CPU in CI (Z5)
signoff ran eight benches at a time: the three lanes and five pi runs from the start, the last pi
run, the drivers, the channel, the six model runs, the logic, reset and ctle benches as places
freed; the spec phase ended with the lanes at 866 s of its 942. CPU seconds a run: the parts that
the lane and model benches print (cpu_char_s, cpu_train_s: this process and its children;
cpu_lane_a_s, cpu_lane_b_s: each ngspice run's own user + system time, os.wait4), or, for the
benches that signoff runs as decks (pi, driver, ctle, channel), ngspice's analysis time, which is
elapsed time (C3B4) and so at most its CPU; the wall from the run folders' file times.
| bench | runs in Z5 | CPU a run | wall a run | before (Z1's counts and the baseline's parts) |
|---|---|---|---|---|
| lane | tt, ss, ff | characterisation 196 .. 205 s, training 19 .. 21 s, segments A + B 853 / 774 / 823 s (tt / ss / ff): about 1,080 s | 790 .. 866 s | C3B1: 1,616 CPU-s at tt (segments 1,191 s of analysis time) |
| model | tt, ss, ff at wire_wck_scale 1 and 2 | characterisation 221 .. 307 s, training 20 .. 32 s, the two margins about 15 s | 149 .. 318 s | C3B2: 490 CPU-s a run |
| fault_circuit_model | the model bench at tt, ss, ff with the fault | a few seconds (the refusal after the first four DC decks) | faults phase 68 s in all | about 400 CPU-s a run |
| pi | tt, ss, ff at wire_wck_scale 1 and 2 | at most 341 .. 544 s (analysis time; 76,434 .. 80,035 iterations) | 344 .. 545 s | C3B3: 448 CPU-s a run at a load of 10 |
| driver | tt, ss, ff | at most 66 .. 71 s of analysis time for code 0 (5,706 .. 5,959 iterations), about twice that for both codes | 147 .. 153 s | C3D20: 199 CPU-s |
| ctle | tt, ss, ff | at most 38 .. 49 s (17,655 .. 21,473 iterations) | 39 .. 50 s | C3X13: 104 CPU-s |
| fault_circuit | the ctle bench at tt, ss, ff with the fault | as the ctle bench | in the faults phase | as before |
| logic | 1 | about 160 s (C3M8: 157 CPU-s) | 111 s | 245 CPU-s (C3M8's reference) |
| fault_logic | the tx_order case, its own build | about 100 s (a 71 CPU-s build, Q2) | in the faults phase | the same |
| channel, reset | tt | a few seconds | 47 s, 1 s | the same |
| pytest | 577 tests beside signoff | about 150 s (C3M9: 146 CPU-s for 541 tests) | 132 s | about 90 s (531 tests) |
The parts that are CPU figures come to 3,112 s for the three lanes and 1,790 s for the six
model runs (their margins not among them, about 90 s); with the deck benches at their analysis
times (2,371 s for the pi runs, about 420 for the drivers, 127 for the ctle runs and about as
much for fault_circuit), the logic benches, pytest, the setup and the builds at the estimates
above, the parts add up to about 8,500 s against the 7,591 CPU-s that /usr/bin/time counted: the
deck benches' elapsed times exceed their CPU, by about 900 s in all. The largest blocks are the
lanes' segments (2,450 s), the pi runs (at most 2,371 s) and the nine characterisations (2,236 s).

## The main job as a new user meets it (2026-12-20)
| run | command | CPU | wall | figures |
|---|---|---|---|---|
| J1 | `env -u HOME /usr/bin/time -v make lane` on commit a25e509 with tools/lane_job.py and the progress lines of benches/lane.py (commit f7cdbdb's code), the machine shared with three other runs (load 4 to 7) | 1,153 s (user 1,145.3 + system 7.8) | 9:51 | exit 0. A progress line at each phase (the characterisation and each of its 8 parts, the training, the trained codes, the two segments, the analysis) and one a minute between; at the end "the run worked ... 11 of 13 rows met, 2 missed", each miss with its entry of signoff/pending (subeye_width) or as a stretch goal (rlm_trained_stretch); no "Error ... (ignored)" line; the report, then the plots in build/plots/ (docs/img untouched). Figures those of Z5 at tt to the digit: 0 errors of 144, 55.2825 mV, 0.241987 UI, rlm 0.947737 / 0.950364, 0.884345 pJ/bit, agree 5.5043 / 18.3122 % |

## Tried and not kept: a store of the characterisation shared by the benches (2026-12-20)
At one corner the lane bench and the model bench run the same characterisation on the same
decks, and the model bench runs it again with the WCK wire loads doubled, where only the PI and
slicer parts read wire_wck_scale: nine characterisations a CI run, about 2,236 CPU-s in Z5. A
content-keyed store (each part computed once under a key of every input file, the code and the
corner, read by the benches after it; runs K1 .. K8 on a branch of its own, every parameter file
and figure equal to the digit with and without it) would have saved about 19 CPU-minutes a CI
run: the model bench's two runs at tt cost 217.5 CPU-s after the lane against 677.8 without
(K3a + K3b against K5). It is not kept: the project's benches share no results and none writes a
cache, so each bench measures what it reports in its own run folder ("Known on this machine:
signoff, ngspice, the kit and the flow", section signoff). The cost stays with the repeats.

## Mismatch (2026-12-20)

Runs M1 .. M37 of 2026-12-20 (not the model runs M1 .. M10 of 2026-12-19 above). The `mismatch`
bench (`benches/mismatch.py`, its header; `ebbquad/mismatch.py`): 20 fixed seeds
s01 .. s20 (numpy `default_rng(20261220 + K)`), delvtrand = N(0, 15 mV/sqrt(nfin)) on every device
of the six slicers, their selectors, the WCK buffer, the PI and the clock driver (786 a seed), at
tt. CPU is user + system (`/usr/bin/time -v` around `signoff sim`, or os.wait4 of each ngspice run
for the scratch decks); the load is `uptime`'s 1-minute average about the run (8 cores shared with
other work). Runs M5 .. M19, M22 and M26 are scratch decks of the bench's circuits in
`build/scratch/` (not committed): `pitrial.py NAME OPTIONS` writes the PI deck of the options
(`--bsrc` B sources, `--start-mid` WCK from vdd/2, `--slicers` the six slicers kept, else
`--cck` their capacitance; `--step` PS, `--t1` s, `--long-periods` N, `--opts` .options) and
compares its 64 steps with M1's; `offtrial.py` writes offset decks.

### The pi bench's reference and the draw's sign
| run | command | CPU, wall, load | figures |
|---|---|---|---|
| M1 | `signoff sim signoff/ebb_quad.toml pi --corner tt --at wire_wck_scale=1.0 --out build/M_pi_ref` | 300.6 + 0.9 s, 5:02, 3 .. 7 | dnl_lsb 0.28328 (step 62), 24,115 time points, 78,195 iterations: the reference steps |
| M2 | one nmos_lvt and one pmos_lvt, Vds 0.7 V, \|Vgs\| 0.35 V, delvtrand 0 and +15 mV (`ngspice -b iv.sp`) | < 1 s | 6.3898 -> 7.6446 uA (NMOS), 4.8004 -> 5.7405 uA (PMOS) |
| M3 | the same with delvtrand 0 and \|Vgs\| 0.365 V | < 1 s | 7.6446 and 5.7405 uA to 1e-8: delvtrand = +x lowers \|Vt\| by x for both |

### PI short run, without mismatch, against M1
| run | command | CPU, wall, load | points, iterations | largest step difference from M1 |
|---|---|---|---|---|
| M5 | `pitrial.py T1 --bsrc --start-mid --slicers --step 2` | 261.1 s, 263 s, 7.3 | 20,033, 66,801 | 0.0103 LSB |
| M6 | `pitrial.py T2 --bsrc --start-mid --cck 0.7115f --step 2` | 138.6 s, 139 s, 7.3 | 20,033, 62,194 | 0.0094 LSB |
| M7 | three clocked slicers on a 25 ps trapezoid behind 100 ohm, charge of each edge (`ngspice -b c.sp`) | < 5 s | - | 1.494 fC a full swing: 0.7115 fF a slicer |
| M10 | `pitrial.py T3 --bsrc --start-mid --cck 0.7115f --step 4` | 87.8 s, 88 s, 8.0 | 10,021, 33,445 | 0.0207 LSB |
| M11 | `... --step 2 --t1 1.3e-9` | 152 s, 8.4 | 18,783, 58,344 | refused: dwell 0 not settled (0.554 LSB) |
| M12 | `... --step 8` | 54 s, 8.4 | 5,014, 19,530 | refused: dwell 61 not settled (0.649 LSB) |
| M13 | `... --step 6 --t1 2.3e-9` | 60.6 s, 61 s, 6.2 | 6,433, 23,562 | 0.112 LSB (step 45) |
| M14 | `... --step 4 --t1 2.3e-9` | 77.1 s, 77 s, 5.7 | 9,646, 32,209 | 0.0207 LSB |
| M15 | `... --step 5 --t1 2.3e-9` | 67.6 s, 68 s, 4.6 | 7,718, 27,016 | 0.0524 LSB |
| M16 | `... --step 8 --t1 2.3e-9 --opts "trtol=1"` | 46 s, 4.6 | 4,827, 18,817 | refused: dwell 13 (0.579 LSB) |
| M17 | `... --step 8 --t1 2.3e-9 --opts "method=gear"` | 66 s, 6 | 4,827, 18,830 | refused: dwell 13 (0.585 LSB) |
| M18 | `... --step 6 --t1 2.3e-9 --opts "method=gear"` | 72.0 s, 83 s, 6.4 | 6,433, 23,775 | 0.115 LSB |
| M19 | `... --step 5 --t1 2.3e-9 --long-periods 5` | 82.1 s, 85 s, 4.9 | 7,518, 26,322 | 0.0524 LSB |
| M27 | `signoff sim build/mism.toml mism_nom_agree --corner tt --out build/M_nom_agree1` (the bench, `--nominal --seeds s01 --pi-ref M1`, 2-period dwells, 5 ps) | 100.2 + 0.9 s, 1:18, 3.7 | 7,518, 25,948 | 0.0524 LSB (step 12); dnl_lsb 0.31953; offsets below |

### Settling under mismatch: the dwell
| run | command | CPU, wall, load | figures |
|---|---|---|---|
| M28 | `signoff sim signoff/ebb_quad.toml mismatch --corner tt --out build/M_full1` (2-period dwells, 5 ps) | 146.9 + 0.7 s, 1:15, 3.2 .. 4.1 | failed (no figure): s02's PI refused by the settling check, dwell 25 moved 0.630 LSB |
| M29 | `signoff sim build/mism.toml mism_pi_s02_2ps ...` (`--part pi --seeds s02 --pi-step 2`) | 139.5 + 0.6 s, 2:20, 3 .. 4 | refused, dwell 25 0.652 LSB (18,783 points, 58,892 iterations): not the step |
| M30 | `... mism_pi_s02_4ps` (`--pi-step 4`) | 81.5 + 0.4 s, 1:22, 3 .. 4 | refused, dwell 25 0.666 LSB; read anyway: dnl 0.58, steps 8 -> 9 1.54 and 9 -> 10 0.60 LSB in every quadrant |
| M31 | `... mism_pi_s02_4ps_long` (`--pi-step 4 --pi-short 4`) | 125.0 + 0.5 s, 2:05, 4.5 | dnl_lsb 0.3128 (step 14), settle 0.106; the kick after a change 0.98, 0.315, 0.106 LSB at the 1st, 2nd, 3rd edge against the 4th (16,896 points, 56,412 iterations) |
| M32 | `... mism_pi_s01_5ps` (`--part pi --seeds s01`, 2-period dwells, 5 ps) | 57.9 + 0.4 s, 0:58, 4.5 .. 6 | refused, dwell 42 0.402 LSB |
| M33 | `signoff sim build/mism.toml mism_nom_agree2 --corner tt --out build/M_nom_agree2` (`--nominal --part pi --seeds s01 --pi-ref M1`, 4-period dwells, 4 ps: the bench's settings) | 135.5 + 0.7 s, 2:17, 5.2 .. 6.5 | every step within 0.0653 LSB of M1 (step 15); dnl_lsb 0.2972 (step 62); 16,896 points, 55,981 iterations |
| M34 | `signoff sim build/mism.toml mism_pi_s01 --corner tt --out build/M_pi_s01_long` | 139.3 + 0.6 s, 2:21, 5.2 .. 6.5 | s01: dnl_lsb 0.3179 (step 30), settle 0.073; 55,920 iterations |

### Offset
| run | command | CPU, wall, load | figures |
|---|---|---|---|
| M4 | six slicers, selectors and the ladder, 1 ns at 4 GHz (`ngspice -b off.sp`) | 10.9 s, 3 | 553 points, 1,942 iterations, 221 of them the operating point |
| M9 | one slicer with its selector, operating point and 200 ps (`offtrial.py O1`, `O2`) | 0.51, 0.47 s | 117 points, 433 iterations |
| M8 | `stop when`, `alter`, `resume` on an RC (`ngspice -b r.sp`) | < 1 s | "doAnalyses: pause requested"; the data ended at the first stop: dropped |
| M20 | `signoff sim build/mism.toml mism_off1 --corner tt --out build/M_off_try1` (s01; 9 steps over +-64 mV, ck at 50 ps, read at 200 ps) | 34.4 + 0.9 s, 0:41, 6 | -11.12, -4.63, -7.63, -13.37, -1.38, +4.12 mV |
| M21 | `... mism_off_nom ... --out build/M_off_nom1` (nominal, the same timing) | 31.4 s, 6.0 | -4.37, -3.88, -2.88, -4.37, -3.88, -3.13 mV |
| M22 | `offtrial.py R1 --mode ramp --slicers 0,1,2 --tstop 10.2e-9 --v -0.006 --dv 0.0001` (nominal, 0.1 mV a cycle, steady clocking) | 68.1 s, 5 | flips at -3.75, -3.25, -2.55 mV against the taps (17,099 iterations) |
| M23 | `... mism_off_nom ... --out build/M_off_nom2` (8 steps over +-40 mV, ck at 10 ps, read at 150 ps) | 25.6 + 0.5 s, 0:26, 4.7 | -4.22, -3.91, -2.97 mV for each window; decisions full by 76 .. 84 ps |
| M24, M25 | `MISM_PRIOR_Q=0` / `1 signoff sim build/mism.toml mism_off_nom ...` (the latch's .nodeset q low / high; a trial switch since removed) | 21.4, 21.5 s, 4 | the same offsets to the digit; 310 iterations in the first step against 397 |
| M26 | M24's first deck with .nodeset on each slicer's inner nodes (`ngspice -b ns.sp`) | 4 s | 399 iterations against 310: dropped |
| M27 | (above) | | -4.22, -3.91, -2.97 mV, 22.6 CPU-s |

### The whole bench
| run | command | CPU, wall, load | figures |
|---|---|---|---|
| M35 | `signoff sim signoff/ebb_quad.toml mismatch --corner tt --out build/M_full2` (commit ca07250's code: 4-period dwells, 4 ps, six slicers) | 3,163.6 + 13.1 s (52.9 CPU-minutes; cpu_s 3,161.25 of ngspice), 26:37, 5.5 .. 6.8 | offset_sigma_mv **5.58152** (120 offsets; windows 6.46 / 4.99 / 5.05), offset_mean_mv -3.60972, offset_max_abs_mv 20.7786; pi_dnl_lsb **0.54733** (s03, step 30), median 0.339423, pi_nonmonotonic_steps 0; samples **20**; PI 106 .. 172 CPU-s a seed (mean 139.6; 337,920 points, 1,112,342 iterations in all), offsets 14.1 .. 21.5 (mean 18.5; 14,720 points, 54,089 iterations) |
| M36 | `signoff sim build/mism.toml mism_pi_3p --corner tt --out build/M_pi_3p` (`--part pi --seeds s02 s03 --pi-short 3`: 3-period dwells, 4 ps) | 274.1 + 1.1 s, 2:22, 5.5 .. 6.4 | failed: s03 refused by the settling check (0.254 LSB at dwell 23); read anyway, its dnl 0.6073 against 0.5473 on 4-period dwells and its steps up to 0.168 LSB off (13,146 points, 44,233 iterations, 135.9 CPU-s); s02 stopped with it |
| M37 | `signoff sim build/mism.toml mism_repeat --corner tt --out build/M_repeat` (`--seeds s01 s03`, commit 9ca1895's code) | 367.4 + 1.7 s, 3:11, 5.6 .. 7.9 | the same as M35 for both seeds: PI dnl 0.5473 (s03) and 0.3179 (s01), offsets equal to 0.001 mV; PI 160.5 and 165.7 CPU-s at the higher load, on the same 55,317 and 55,725 iterations as in M35 |

### Cost against the aim of 8 CPU-minutes
The bench costs 52.7 CPU-minutes of ngspice at tt (M35), six and a half times the aim; the PI
runs are 88 % of it. Three attempts: (1) the PI run at the pi bench's own 2-period dwells with
the cheapest settings that agree with M1 (slicers as capacitance, B sources, a balanced start,
5 ps: 68 CPU-s a seed, M15, M19, M27), which under mismatch the settling check refused (M28 ..
M32); (2) 4-period dwells at 4 ps, which hold the check at every seed (M35: 140 CPU-s a seed);
(3) 3-period dwells (M36: 44,233 iterations against about 56,000, but s03 refused by the check
at 0.254 LSB and its steps up to 0.168 LSB off the 4-period reading). The offsets are 18.5 CPU-s a seed for six slicers; measuring one
slicer a seed would save about 5 CPU-minutes and leave 20 offsets (their sigma 7.47 mV on M35's
data, one rotating slicer a seed, against 5.58 mV from all 120).
With CI's 126.5 .. 150.4 CPU-minutes before it (Z5, Z6), this bench would bring a whole CI run to
about 180 .. 205 CPU-minutes, over the budget of 150 (an estimate from M35; no CI run with it
was made here).

## A cheaper load for the WCK path's decks (2026-12-20)
The `pi` bench (benches/pi.sp) and the characterisation's PI part (model/characterise.py,
pi_deck) loaded the clock driver's ck and ckb with six whole slicers deciding every cycle: 126
of the bench's 354 transistors. ck reaches a slicer only at the gates of its clock inverter
(Nmp_ckinv, Nmn_ckinv, 6 + 6 fins), whose output ckn drives the tail switch and the four
resets. Both decks now hold each slicer as its clock input, the subcircuit slicer_ck: the
slicer's own clock inverter as transistors (its lines of analog/slicer.sp, held equal by
tests/test_pi_measure.py in the bench and copied from the run's netlist by the characterisation),
ckn on the slicer's clock wire {wire_clk*cap_scale} and on c_ckn, the capacitance that a deciding
slicer's tail and reset gates present to ckn, measured at each corner: 1.325 fF at tt, 1.173 fF
at ss, 1.574 fF at ff, picked in the deck by the corner's supply. The bench holds 240
transistors. The slicers' pad and threshold sources and the q, qb loads go with the slicers'
cores. Everything else (sources, schedule, step, start-up with ck low and ckb high by .ic,
post script) is as it was.

c_ckn was measured (Q7 .. Q9) on a whole slicer deciding every cycle as in the deck before (inp
160 mV behind 25 ohm, inn 140 mV behind 1 kohm, q and qb on 0.53 fF), its clock inverter
feeding ckn through a 0 V source, ck a 4 GHz 0..vdd trapezoid of 25 ps edges behind 100 ohm: the
charge into ckn from the middle of its low plateau to the middle of its high one (1.6268 fC at
tt, 1.5075 at ss, 1.8177 at ff; the swing back down the same within 0.01 %, and the next period
the same), over ckn's swing in that half period (0.6996, 0.6633, 0.7349 V), less the wire (1.0,
1.1, 0.9 fF). In the same runs slicer_ck on an equal source took the same charge from ck as the
whole slicer within 0.1 %, its ck crossed vdd/2 at the same instant within 0.01 ps and its ckn
within 0.7 ps. That slicer decided q = 0 every cycle at tt and ff and q = 1 at ss (Q30): with
inn behind 1 kohm and without the selector's 500 fF (as in the deck before) these inputs do not
set the sign of the decision (the kickback on inn the likely cause, not checked); the slicer is
symmetric, so its ckn load does not depend on the side that wins (reasoned). The deck (build/piload/ckn_cap.sp) and the trial configuration
(build/piload/piload.toml, including signoff/ebb_quad.toml, with the benches ckn_cap, pi_new
(the new benches/pi.sp with its includes one level deeper), pi_cap, pi_optran, pichar_whole and
pichar_clock) are not committed. CPU is user + system time of `/usr/bin/time -v` around the
command, children included; load is the one-minute load average at the run's start and end; two
runs at a time, the machine shared with other work (load 5 to 7.5 throughout).

### The pi bench
The reference is main's deck, run here (Q1 .. Q6), whose figures are those of CI run Z5 to the
digit. Bounds: dnl_lsb within 0.002 LSB, every step within 0.003 LSB, every code's delay within
0.05 ps of the reference, 0 non-monotonic steps.

| corner, wire_wck_scale | reference run: CPU, wall, load | new run: CPU, wall, load | dnl_lsb reference / new | largest step difference | largest delay difference | time points | iterations reference / new |
|---|---|---|---|---|---|---|---|
| tt, 1 | Q1: 359.2 s, 6:04, 4.6 / 6.4 | Q21: 252.0 s, 4:17, 5.1 / 6.6 | 0.28328 / 0.283336 | 0.00041 LSB | 0.0075 ps (mean -0.0068) | 24,115 both | 78,195 / 74,163 |
| tt, 2 | Q2: 363.3 s, 6:08, 4.6 / 6.3 | Q22: 254.8 s, 4:21, 6.4 / 4.9 | 0.31023 / 0.310385 | 0.00039 LSB | 0.0077 ps (-0.0069) | 24,115 both | 78,051 / 73,757 |
| ss, 1 | Q3: 381.4 s, 6:27, 6.4 / 7.5 | Q23: 235.4 s, 4:02, 6.2 / 6.0 | 0.56112 / 0.560981 | 0.00028 LSB | 0.0125 ps (-0.0118) | 24,115 both | 76,269 / 72,640 |
| ss, 2 | Q4: 338.7 s, 5:43, 5.9 / 6.0 | Q24: 227.7 s, 3:54, 6.3 / 5.5 | 0.55536 / 0.555400 | 0.00035 LSB | 0.0137 ps (-0.0119) | 24,115 both | 76,061 / 72,386 |
| ff, 1 | Q5: 406.3 s, 6:54, 7.5 / 6.0 | Q25: 224.4 s, 3:46, 6.0 / 6.0 | 0.24395 / 0.243859 | 0.00060 LSB | 0.0098 ps (-0.0081) | 24,115 both | 79,721 / 76,120 |
| ff, 2 | Q6: 352.8 s, 5:59, 6.0 / 6.4 | Q26: 216.8 s, 3:37, 5.5 / 5.9 | 0.26259 / 0.262340 | 0.00042 LSB | 0.0093 ps (-0.0079) | 24,115 both | 79,377 / 75,638 |

Non-monotonic steps 0 in all twelve; settle_check_lsb within 0.0005 of the reference's (0.184
at ss with wire_wck_scale 2 in both); ckb_dnl_lsb within 0.0008; the WCK supply's power to the
printed digit. The time points are the same and the iterations 4.5 to 5.5 % fewer; each
iteration costs less with a third fewer devices: 252.0 against 359.2 CPU-s at tt (-30 %, the
pair at the closest load), 1,411 against 2,202 CPU-s for the six (-36 %, with the references of
ss and ff at loads up to 7.5). Q29 ran the committed deck through the project's configuration at
tt: Q21's figures to the last digit, in 224.4 CPU-s at a load of 5.9 to 4.9 (the same run as
Q21's 252.0 at 5.1 to 6.6: the spread that load makes).

### The characterisation's PI part
Each run is the PI part alone (model/characterise.py pi_phases, as the characterisation calls it)
through a command bench of the trial configuration: `python3 build/piload/pichar.py whole|clock`,
pi_deck with slicers="whole" (the deck before, kept as an option) or "clock" (the new default).
The whole slicers' phases equal model/params/tt.json's within 5e-5 ps (Q13), so the committed
parameter files are the reference of the trainings. Bound: every phase within 0.02 ps.

| corner, wire_wck_scale | whole: run, CPU (ngspice's), iterations | clock inputs: run, CPU, iterations | largest phase difference ck / ckb | pi_dnl_lsb whole / clock |
|---|---|---|---|---|
| tt, 1 | Q13: 131.3 s (128.8), 25,688 | Q17: 86.7 s (84.0), 24,405 | 0.0075 / 0.0076 ps (mean -0.0068) | 0.28328 / 0.28333 |
| ss, 1 | Q14: 130.7 s (128.1), 24,972 | Q18: 71.1 s (68.8), 23,846 | 0.0124 / 0.0131 ps (-0.0118) | 0.56112 / 0.56098 |
| ff, 1 | Q15: 110.9 s (108.3), 26,286 | Q19: 62.9 s (60.8), 25,049 | 0.0098 / 0.0094 ps (-0.0081) | 0.24394 / 0.24386 |
| tt, 2 | Q16: 124.8 s (122.5), 25,676 | Q20: 70.4 s (68.1), 24,314 | 0.0077 / 0.0078 ps (-0.0069) | 0.31023 / 0.31038 |

7,947 time points in every run; loads 4.9 to 6.6. The ideal trainings, `python3
rtl/tb/logic/run.py --train PARAMS --json OUT --workdir DIR --ideal`, on model/params/C.json
(T_ref_C) and on the same file with its pi part from the clock inputs' run (T_new_C: Q17, Q18,
Q19; the other parts as committed, which C3K32 above found equal to a new run's at ff but for
the ctle steps, within 7e-5), at load about 6: lane 0 every field equal at tt (level 1/3, de-emphasis 1, peaking 1, PI 1, thresholds 16 12
10 / 16 13 10), ss (2/3, 1, 2, PI 62, 22 12 5 / 22 13 7) and ff (2/3, 0, 2, PI 0, 15 13 11 / 16
13 12); every lane's trained codes equal at all three; the only field apart, at ff, is lane 4's
offset before the trim on one slicer (-11 against -10 half codes). 29.8 / 27.7, 32.2 / 28.0 and
30.4 / 30.8 CPU-s for the reference and new trainings at tt, ss, ff.

### The cost of a CI run
The pi bench's six runs: about 660 to 790 CPU-s less (30 % of 2,202 at the closest load, or the
measured 791), 11 to 13 CPU-minutes. The nine characterisations (the lane at tt, ss, ff and the
model at each with wire_wck_scale 1 and 2): 44.6 CPU-s less at tt, 59.6 at ss, 48.0 at ff and
54.4 at tt at 2x, by /usr/bin/time of the part alone; with ss and ff at 2x taken as at 1x, about
466 CPU-s, 7.8 CPU-minutes. In all about 19 to 21 CPU-minutes of a `.ci/run`'s 126 to 150, no
figure, check, case, corner or load lost.

### Tried and not kept
- A capacitance on ck for each slicer clock input (0.7113 fF at tt: the charge that the clock
  input took from ck over a swing, over vdd, Q7), pi_cap at tt (Q27): 210.8 CPU-s (73,418
  iterations) against Q21's 252.0, but every delay 0.81 to 0.83 ps later, a step 0.0098 LSB
  off and dnl_lsb 0.28882 against 0.28328: outside the bounds. The clock input takes its
  charge unevenly over ck's edge, which a linear capacitance of the same charge does not
  (reasoned, not measured). Not run at ss or ff.
- The start from ngspice's transient operating point (optran 0 0 0 50p 2n 0, no .ic) with the
  first change at 2.8 ns instead of 3.8 ns (pi_optran, ss with wire_wck_scale 2, Q28): 216.5
  CPU-s, 23,523 time points and 70,562 iterations, but the post script refused it, code 0's
  last period 0.260 LSB from the one before (more than 0.25): the clock driver's AC coupling
  settles after the clocks start, which an operating point with the sources held does not
  shorten (reasoned, not measured). A start that passed would still move the reading of code 0 against the reference
  (its first reading sits 0.13 to 0.14 ps from the final code-0 dwell's at ss, Q3, Q4), and with
  it step 0 by more than the 0.003 LSB kept. Not kept; the 3.8 ns start stays.

### Runs
| run | command | CPU, wall, load | figures |
|---|---|---|---|
| Q1 .. Q6 | `signoff sim signoff/ebb_quad.toml pi --corner C --at wire_wck_scale=W --out build/Q_ref_C_W` on main's deck (commit 969e530), tt, ss, ff at 1 and 2 | the table above | the references above |
| Q7, Q8, Q9 | `signoff sim build/piload/piload.toml ckn_cap --corner C --out build/QN_ckn_cap_C`, tt, ss, ff | 4.3, 4.6, 4.6 s; 4 s each; load 5.9 | c_ckn above |
| Q13 .. Q16 | `signoff sim build/piload/piload.toml pichar_whole --corner C --at wire_wck_scale=W --out build/QN_char_whole_C_W` (tt 1, ss 1, ff 1, tt 2) | the table above | the table above |
| Q17 .. Q20 | the same with pichar_clock (`--out build/QN_char_clock_C_W`) | the table above | the table above |
| Q21 .. Q26 | `signoff sim build/piload/piload.toml pi_new --corner C --at wire_wck_scale=W --out build/QN_new_C_W` (tt 1, tt 2, ss 1, ss 2, ff 1, ff 2) | the table above | the table above |
| Q27 | `signoff sim build/piload/piload.toml pi_cap --corner tt --at wire_wck_scale=1 --out build/Q27_cap_tt_1` | 210.8 s, 3:32, 6.0 / 6.0 | tried and not kept |
| Q28 | `signoff sim build/piload/piload.toml pi_optran --corner ss --at wire_wck_scale=2 --out build/Q28_optran_ss_2` | 216.5 s, 3:37, 5.9 / 6.5 | tried and not kept |
| Q29 | `signoff sim signoff/ebb_quad.toml pi --corner tt --at wire_wck_scale=1 --out build/Q29_final_tt_1` on the committed deck | 224.4 s, 3:46, 5.9 / 4.9 | Q21's figures to the last digit (every delay and step equal), 24,115 time points, 74,163 iterations; rows pi_dnl and pi_monotonic met |
| Q30 | `signoff sim build/piload/piload.toml ckn_probe --corner C --out build/Q30_probe_C` (ckn_cap with op, om and q read at 1.2 and 1.7 ns), tt and ss | about 4 s each | the whole slicer decides q = 0 at tt (op 9 uV, om 0.700 V), q = 1 at ss (op 0.664 V, om 0.3 mV), inp 160 mV, inn 140 mV |
| T_ref_C, T_new_C | `python3 rtl/tb/logic/run.py --train PARAMS --json build/train/K_C.json --workdir build/train/w_K_C --ideal` (K ref or new, C tt, ss, ff) | 27 to 33 s each | the trainings above |

## The logic's layout (2026-12-20)

The flow bench (`flow/run.py`; signoff/ebb_quad.toml, bench `flow`): the top through the kit's
stock OpenROAD-flow-scripts asap7 flow at /opt/orfs/flow (openroad 26Q2, yosys 0.69), then
OpenSTA on the final layout, one corner loaded a session. Every run below was made on
2026-12-20 in the branch's worktree with `FLOW_HOME=/opt/orfs/flow`; CPU is user + system with
children (`/usr/bin/time -v`, and each step's RUSAGE_CHILDREN in flow/run.py); load is the
1-minute load average of the shared 8-core machine at the run's start. F1 .. F5 ran with
`python3 flow/run.py --threads 4 --workdir build/FN` and were stopped by hand once they had shown
what they were run for.

| run | what changed | synth | floorplan | place | cts | grt | drt | what it showed |
|---|---|---|---|---|---|---|---|---|
| F1 (4 threads, load 1.2 .. 8) | first form: RVT, the platform's adder map, timing- and routability-driven placement | 88.5 s | 57.4 | 353.6 (global place 216.5) | stopped | | | 1485 setup misses after the tree, WNS -814 ps: the checker's 16-bit count as a ripple of HA cells, 1756 ps against 955 |
| F2 (4, 4.9) | no adder map (yosys' Brent-Kung carry network), neither timing- nor routability-driven placement | 124.0 | 66.6 | stopped | | | | the training datapath (ebb_train_alu through the ring, about 30 cells): 1609 ps against 951 ps in RVT; the same netlist in LVT 1194.6 ps, in SLVT 969.0 ps |
| F3 (4, 5.3) | SLVT cells | 138.5 | 69.0 | 177.9 | stopped | | | the reset's release into the 8:4 stage through a chain of 11 buffers: -434 ps at the first fast edge |
| F4 (4, 5.8) | reset release into the 8:4 stage timed to its second fast edge, max fanout 20, Liberty copies without power groups | 116.6 | 40.3 | 125.2 | 261.9 | 1106.5 | stopped | setup -16.9 ps after the tree's repair, -27.5 ps after the global route's; pin access 694 s CPU of the global route step, and detailed route began it again |
| F5 (4, 5.8) | ABC's target 800 ps; detailed route on the global route's pin access (-no_pin_access) | 125.8 | 43.1 | 198.3 | 294.4 | 1180.1 | stopped | the same netlist as F4 byte for byte; detailed route went straight to routing; its 0th iteration at 30 % after 3 min of wall on 4 threads |
| F6 (1 thread, load 5.8) | ABC's target back to 1000 ps, one site of cell padding, timing-driven placement: the committed form | 100.9 | 39.7 | 210.2 | 106.2 | 240.4 | see below | pin access 38 s CPU; setup met after the tree's repair (+0.06 ps), -9.2 ps after the global route's |

Per ORFS step in F6 (its own `time`, user + sys s, one thread): 1_1 1.4, 1_2 yosys 92.4 (abc
83 s of it), 1_synth 3.5, 2_1 18.5, 2_2 3.9, 2_3 4.7, 2_4 5.7, 3_1 19.6, 3_2 4.4, 3_3 global
place 126.3 (timing-driven), 3_4 28.0, 3_5 22.9, 4_1 cts 103.2 (repair: 13 buffers and 7 resized
for setup, 1020 hold buffers, +2.6 % area), 5_1 grt 238.2 (pin access 38, global route 7,
repair_design 22, repair_timing 111).

Trials beside them (openroad alone, one thread, on F4's 3_place.odb with the Liberty copies):
pin access after one site of padding each side (set_placement_padding, detailed_placement)
took 37 s CPU (PA1); without padding it was still in its group stage after 367 s (PA0, stopped).
The Liberty copies without power groups (flow/run.py, `strip_power`) time the SLVT netlist of
F2 exactly as the kit's files (worst slack max -8252.7100, min 2.9695, TNS -23802838.0000 in
both) and read in 1.5 s a corner against 5.1 s.

F6's detailed route on one thread reached 10 % of its 0th iteration in about 4 minutes (the
signoff sim runs F6 and FF1, stopped at 03:33); it was resumed from F6's 5_1_grt.odb on 4
threads (F6r4: `/tmp/resume.py`, a scratch driver of flow/run.py's own steps drt and final and
of its timing and figures, not committed).

Cost. Up to the global route the committed form costs 697 CPU seconds on one thread (F6), above
the bench's target of 10 CPU minutes before detailed route starts; detailed route is the
largest step by far: on 4 threads (F6r4, from F6's 5_1_grt.odb) its iterations 0, 1, 2 ended with 6177, 987 and 777 violations after 16, 13 and 8 minutes of wall, 8465 CPU s (user 8236.8, system 227.8) in 37 min 17 s, and the run was stopped in its 3rd iteration. On one thread the 0th iteration alone would take about 40 minutes; the time-out
(`minutes`) in signoff/ebb_quad.toml can't hold that, and CI's budget of 150 CPU minutes, nearly
spent, can't hold the bench and the fault that reruns it. What was cut: the routability-driven
placement pass (160 s of F1's place step), the Liberty's power groups in the flow's run-time
copies (about 6 s CPU a step, 22 s of synthesis), detailed route's second pin access (694 s on
4 threads in F4), and the pin access itself by one site of cell padding (37 s against at least
367 s on one thread). Threads don't cut CPU: CTS took 106 s on one thread and 262 .. 294 s on 4
(F4, F5).

The fault fault_layout (the fast clock constrained at the word period, tests/faults/
fault_layout.patch) was planted in a copy of the tree (FF1, `signoff sim` in /tmp/flow_fault):
the flow ran to its global route on it as on the clean tree (675 CPU s to there), and the timer
reads clk_fast back at 1.0 ns on FF1's global-routed layout (FF1C, 22 s CPU), so the row
flow_fast_clock (0.05 .. 0.5 ns) fails on it; the clean tree's figure is 0.5 ns. FF1's detailed
route was stopped with F6's, so the bench itself was not run to its end on the fault.

Since the detailed route can't run in CI, the bench runs there through the global route
(`python3 flow/run.py --through grt`, the configuration's command): the same steps to 5_1_grt,
then one OpenSTA session a corner on the global-routed layout with placement parasitics
(flow/sta_stage.tcl then, merged since into flow/sta_corner.tcl: the platform's setRC.tcl, estimate_parasitics -placement), which prints the
clocks as timed and the stage's slacks under names of their own (grt_*), not route_violations,
setup_slack_ns or hold_slack_ns; flow_violations, flow_setup and flow_hold then fail for want of
their figures and stand on signoff/pending. The runs of that form, side by side on an otherwise
idle machine (load 1 to 2):
| run | command | CPU | wall | figures |
|---|---|---|---|---|
| G1 | `/usr/bin/time -v signoff sim signoff/ebb_quad.toml flow --corner tt --out build/sim/flow_G1` (commit after 1074ccd with --through grt) | 697.9 s (user 681.2 + system 16.7; the bench's own count 691.5: liberty 4.5, synth 113.0, floorplan 36.9, place 191.3, cts 96.8, grt 211.8, timing 18.3 + 18.9) | 11:36 | fast_clock_period_ns 0.5 (flow_fast_clock met), word_clock_period_ns 1 (flow_word_clock met); grt_setup_slack_ns 0.0109 (slow; fast 0.2437), grt_hold_slack_ns 0.0079 (fast; slow 0.0093): F6's; 17,457 cells, 3,016 flip-flops; flow_violations, flow_setup, flow_hold "not measured" |
| FG1 | the same in a copy of the tree (`git archive` into /tmp/fl_fault) with tests/faults/fault_layout.patch applied, `--out build/sim/flow_FG1` | 694.2 s | 11:32 | fast_clock_period_ns 1: flow_fast_clock missed, so the fault is caught; word 1, grt setup 0.0252, hold 0.0097 |
| PL2 | `/opt/eda/bin/python flow/plot_layout.py build/sim/flow_G1/spec/flow/tt --out build/plots/layout.png` (G1's 5_1_grt.def, written by flow/sta_stage.tcl, now flow/sta_corner.tcl) | 1.3 s | - | 58.7 kB, an 84.7 um square die: the placed cells, the power grid and the pins; no routed wires (no detailed route) |

## The CI run of the layout and mismatch benches (2026-12-20)
| run | command | figures |
|---|---|---|
| Z7 | `d=$(mktemp -d) && git clone . $d/c && cd $d/c && /usr/bin/time -v bash .ci/run` on commit 201f45a (the mismatch bench, the flow bench through its global route and fault_layout, the cheaper load of the WCK path's decks; 2026-12-20, the machine otherwise idle) | exit 0, SIGNOFF OPEN: spec 30 of 39 items passed in 1,613 s (26 of the specification's 35 rows and the equaliser's 4 own rows: Z5's 25 and offset_sigma, mismatch_pi_dnl, mismatch_samples, flow_fast_clock, flow_word_clock), every miss on `signoff/pending`; faults 4 of 4 caught in 596 s (fault_layout: fast_clock_period_ns 1 against 0.05 .. 0.5 ns); 675 tests passed in 125 s beside signoff; **wall 37:25, 11,322 CPU-s (user 11,195.9 + system 126.1): 188.7 CPU-minutes**. The lane figures equal Z5's to the digit (L21's trained codes at every corner); margin_ui 0.051227 / 0 / 0.0580488 and margin_wire2x 0.0430549 / 0 / 0.0627028 (Z5: 0.0512862 / 0 / 0.058112, 0.0431149 / 0 / 0.0627652: the PI phases of the new load, within 0.013 ps); train_* and offsets as Z5; dnl_lsb 0.283336 / 0.560981 / 0.243859, at 2x 0.310385 / 0.5554 / 0.26234 (the load's runs Q21 .. Q26 to the digit); offset_sigma_mv 5.58152, pi_dnl_lsb 0.54733, samples 20 (M35's); flow: 0.5 and 1 ns, grt setup 0.0109 ns, hold 0.0079 ns (G1's); the driver, ctle and channel figures as Z5 |

Each bench's CPU in Z7 (CPU seconds a run: the parts that the benches print, cpu_char_s and
cpu_train_s of this process and its children, cpu_lane_a_s and cpu_lane_b_s each ngspice run's
own user + system time, the mismatch bench's cpu_s of its ngspice runs, the flow's cpu_flow_s;
for the deck benches ngspice's analysis time, which is elapsed time and so at most the CPU; the
wall from the run folders' file times). signoff ran eight benches at a time: the three lanes and
five pi runs from the start, then the sixth pi run, the mismatch bench (four ngspice runs side
by side), the drivers, the model runs, the channel, the logic, reset and ctle benches, and the
flow bench last, from about 16 minutes in; the load average reached 16.
| bench | runs in Z7 | CPU a run | wall a run | against Z5 |
|---|---|---|---|---|
| lane | tt, ss, ff | characterisation 193 / 199 / 203 s, training 29 / 24 / 28 s, segments 874 / 778 / 833 s: about 1,060 s | about 17 minutes at a load of 8 to 16 | the characterisation's PI part about 35 % cheaper (the same parts 196 .. 205 s at a lower load in Z5) |
| model | tt, ss, ff at wire_wck_scale 1 and 2 | characterisation 208 .. 271 s, training 29 .. 35 s, the two margins about 15 s | 4 to 6 minutes | as Z5 |
| mismatch | tt | 3,057 s of its ngspice runs (51 CPU-minutes) | 19:16 with four workers | new |
| flow | once (no corners) | 636.7 s (cpu_flow_s) to the global route, one thread | 11:02 | new |
| pi | tt, ss, ff at 1 and 2 | at most 235 .. 383 s (analysis time; 72,751 .. 76,343 iterations) | 4 to 6.5 minutes | at most 341 .. 544 s in Z5 (76,434 .. 80,035 iterations) |
| driver | tt, ss, ff | at most 70 .. 78 s a code, two codes | about 2.5 minutes | as Z5 |
| ctle | tt, ss, ff | at most 55 .. 69 s | about 1 minute | as Z5 |
| logic, reset | once | about 160 s; 2 s | about 2 minutes | as Z5 |
| faults | fault_logic, fault_circuit (3 ctle runs), fault_circuit_model (3 refusals), fault_layout (the flow bench again, to its global route) | fault_layout about 640 s, the rest about 300 s | 596 s in all | fault_layout new |
By these, of Z7's 188.7 CPU-minutes the lanes take about 53, the model runs about 27, the
mismatch bench 51, the flow bench and its fault 21 and the pi runs at most 27 (elapsed time,
above their CPU); the drivers, the ctle and logic benches, the other faults, pytest and the
builds make up the rest. Against the budget of 150 CPU-minutes (and 25 minutes
of wall on 8 cores) the run is 39 over: the two benches that came in cost 72 CPU-minutes, the
cheaper load of the WCK path's decks saved about 20. The wall (37 minutes) is the spec phase's 27,
whose last bench was the flow (started late, when a place freed), and the faults phase's 10, which
is fault_layout's flow. On a 2-core machine the same work is at least 95 minutes. Not met: the
budget of 150 CPU-minutes; what would bring it back is a cheaper PI run under mismatch (its
attempts: "Mismatch (2026-12-20)", Cost) and a cheaper catch for fault_layout.

### The release check (Z7R)
| run | command | figures |
|---|---|---|
| Z7R | `/usr/bin/time -v signoff run signoff/ebb_quad.toml --release` in Z7's clone (commit 201f45a), right after Z7 (its run folder copied away first) | exit 1, SIGNOFF FAIL: spec 30 of 39 items passed in 1,773 s, faults 4 of 4 in 701 s; 41:18 of wall, 12,018 CPU-s. What stands in the way of a release: the nine rows of `signoff/pending` that no `out_of_reach` record in the locked table covers: subeye_height (39.76 mV at ss), subeye_width (0.242 UI at tt, 0 at ss), deemph_off (-0.96 dB at tt, -1.60 at ss), margin (0.0512 / 0 / 0.0580 UI), train_threshold (2 codes at ss), logic_failures (1 case), and flow_violations, flow_setup, flow_hold (not measured: no detailed route in CI). Every figure equal to Z7's |
Each of the nine stands on the pending list with its best figure, its analysis and its recorded
attempts; the specification's owner alone adds out_of_reach records to the locked table, so a
release of this design is refused until then, or until the rows are met.

### The CI run at the end (Z8)
| run | command | figures |
|---|---|---|
| Z8 | `d=$(mktemp -d) && git clone . $d/c && cd $d/c && /usr/bin/time -v bash .ci/run` on commit 7796e8a (Z7's code but two refactors: one timing script for the flow's layouts, the trained Slice built once; 2026-12-20, the machine otherwise idle) | exit 0, SIGNOFF OPEN: spec 30 of 39 items in 1,760 s, faults 4 of 4 in 597 s, 676 tests passed in 169 s; every figure of values.csv equal to Z7's; **wall 40:03, 12,581.7 CPU-s (user 12,442.2 + system 139.5): 209.7 CPU-minutes**, against the budget of 150. The same work cost 11 % more than in Z7 on the host that time (the tt lane's characterisation 266 against 193 CPU-s, its segments 946 against 874, the mismatch bench 3,395 against 3,057, the flow 664 against 637) |
Not met: the CPU budget of 150 CPU-minutes (so that a 2-core machine passes too): Z7 and Z8
took 188.7 and 209.7, and on 2 cores that is 95 to 105 minutes at the least, near CI's limit of
120. The mismatch bench (51 .. 57 CPU-minutes) and the flow bench with its fault (21 .. 22) are
what came in; the attempts at the mismatch bench's cost are in "Mismatch (2026-12-20)", Cost,
and a catch of fault_layout that does not rerun the flow to its global route is not built.

## Cost of CI, fourth cut (2026-12-20)

### fault_layout on a short own test
The fault fault_layout (the fast clock constrained at the word period, tests/faults/
fault_layout.patch) reran the flow bench to its global route: 10.6 CPU-minutes and about 10
minutes of the faults phase's wall in Z7 and Z8. It is now judged on a short own test of the
layout's constraints, `python3 flow/run.py --check-clocks` (the fault's `command`, with `says`):
the flow's synthesis step, then one OpenSTA session on its netlist at the slow corner with
flow/constraint.sdc (no parasitics, no tree; flow/sta_corner.tcl with EBB_SYNTH), and each
clock's period as the timer holds it against the clock plan (CLOCK_PLAN_UI: clk_fast 4 UI and
clk_word 8 UI of 125 ps). It passes on a clean copy and exits 1 on the slip. The flow bench and
its rows are unchanged.
| run | command | CPU, wall, load | result |
|---|---|---|---|
| FC1 | `/usr/bin/time python3 flow/run.py --check-clocks --workdir build/clockcheck` (the clean tree, 2026-12-20 07:5x, load about 14) | 145.1 CPU-s (user 140.7 + system 4.4), 151 s | "clock check: clk_fast 0.5 ns, clk_word 1 ns: as the clock plan", exit 0 |
| FC2 | the same in a copy of the tree (`git ls-files` into /tmp/flf) with tests/faults/fault_layout.patch applied | 136.3 CPU-s, 141 s | "clock clk_fast: 1 ns as constrained, against the clock plan's 0.5 ns (4 UI of 125 ps)", exit 1 |

### The pi bench at a WCK period / 64
The pi bench stepped at 2 ps and read crossings on the straight line (about 245 CPU-s a run, six
runs a CI run). The cheaper PI runs of the mismatch bench ("Cheaper PI runs (2026-12-20)") showed
that a step that divides the WCK period keeps every period's points on the same phases; the pi
bench now steps at a period / 64 (3.90625 ps) and reads ck's and wi's crossings on the cubic
through four points (benches/pi_post.py, CROSSING). Held against the 2 ps runs PC15 (tt) and
PC10 (ss), read on the straight line; the 0.005 LSB bound of the runs before is given up for the
cost, and the steps hold within 0.036 LSB (the row's limit is 1 LSB). Trial deck
build/pt/pi_p64.sp (benches/pi.sp with the step changed) and a copy of the post script's main
with the cubic reading, not committed; load about 12 .. 16.
| run | command | CPU, wall | iterations | figures |
|---|---|---|---|---|
| PT1 | `signoff sim build/pt/pt.toml pip64 --corner tt --out build/sim/PT_tt` | 118.9 CPU-s, 2:01 | 46,838 (14,516 points) | dnl_lsb 0.27934 (PC15: 0.283336), every step within 0.0360 LSB (step 23), delays 0.098 +- 0.073 ps later; nonmonotonic 0 |
| PT2 | the same at ss (`--out build/sim/PT_ss`) | 119.6 CPU-s, 2:02 | 45,318 | dnl_lsb 0.54824 (PC10: 0.560981), every step within 0.0131 LSB (step 5), delays 0.049 +- 0.025 ps later; nonmonotonic 0 |
Not run against a 2 ps reference: ff and wire_wck_scale = 2; the CI run at the end reads them.

## De-emphasis into the reference load (2026-12-20)
The driver bench (`benches/driver.sp`) reads deemph_off and deemph_max at the driver pad into the
reference load, as the field defines a transmitter's de-emphasis (at its pins into its reference
load, not into a particular channel): 50 ohm to vss (fixed) and the pad's 200 fF
{200f*cap_scale}, beside the driver's own 50 ohm {50*res_scale} back-termination, 25 ohm in all
at tt. The same codes into the channel are printed beside them as reported figures
(deemph_off_channel_db, deemph_max_channel_db, deemph_channel_db_code_k and the pad levels
pad_*_channel_v_code_k). Each code runs twice, one transient a load (`.if` on the parameter ld
builds only the chosen load): the reference load's 1.375 ns (8 UI of symbol 3 at the pad), the
channel's 2.375 ns (16 UI), both at steps of 4 ps at most, each from a 4.7 ns transient
operating point; symbol 3's first window at 312.5 ps (one clock period earlier than before), so
that 5.0 ns stand before the step as before. CPU is user + system of `/usr/bin/time -v` around
`signoff sim`; the machine was shared with other runs, load average 5 to 21 as noted; each run
on one core, at most two side by side.

| run | command | CPU | figures |
|---|---|---|---|
| DE1 | `signoff sim build/de/de.toml de_ref --corner tt --out build/sim/DE1_tt`, a private configuration that includes `signoff/ebb_quad.toml` and adds trial decks under build/de/; de_ref: the deck of commit eff9647 with the channel replaced by Rref 50 ohm and Cref 200 fF {200f*cap_scale} (its timing, 2.875 ns at 2 ps) | 64.7 s (load 5 to 15) | deemph -0.0908063 dB at code 0, 9.28052 dB at code 7; pad low / high / first 2.03e-05 / 0.291876 / 0.288841 V (code 0), 0.123188 / 0.184084 / 0.30045 V (code 7); 4,866 and 4,888 iterations, 1,214 equations |
| DE2 | `signoff sim signoff/ebb_quad.toml driver --corner tt --out build/sim/DE2_tt` on commit eff9647 (the deck before, into the channel), beside DE1 | 107.8 s | -0.958947 and 8.46744 dB (C3D17's to the digit); 5,959 and 5,723 iterations, 6,705 equations |
| DE3 | as DE2, the deck at steps of 4 ps at most (build/de/ch4.sp, bench de_ch4) | 77.3 s (load about 10) | -0.95845 and 8.467 dB (DE2: -0.958947, 8.46744) |
| DE4 | as DE1 at steps of 4 ps at most (de_ref4), beside DE3 | 42.6 s | -0.089982 and 9.2805 dB (DE1: -0.0908063, 9.28052) |
| DE5 | the new deck's circuit and control section with a placeholder header (build/de/both.sp, de_both), tt | 90.9 s (load 16 to 21) | reference load -0.091108 / 9.274 dB, channel -0.95851 / 8.4582 dB (DE8's) |
| DE6, DE7 | DE5's deck with the channel's vhi also read over UI 8 to 12 and 6 to 10 after the edge (build/de/trial.sp, de_trial), tt and ss | 93.3 s, 91.8 s (load about 21) | channel, code 0 / 7 over UI 12 to 16 (the deck's window): tt -0.95851 / 8.4582, ss -1.6013 / 7.144 dB; over UI 8 to 12: tt -0.9992 / 8.2852, ss -1.5071 / 6.9514 dB; over UI 6 to 10: tt -0.94961 / 8.3756, ss -1.2192 / 7.3061 dB: the channel's pad rings on the line's round trip, so its hold stays 16 UI |
| DE8a, DE9a | `signoff sim signoff/ebb_quad.toml driver --corner tt` (ss) `--out build/sim/DE_tt` (DE_ss), the committed deck with a placeholder line in its header that lacked its `*` | 82.9 s, 80.3 s | voided: ngspice read the line as an element ("'results' is not a valid resistor instance line") and signoff gave both rows no value ("not measured"); the line made a comment, the runs repeated as DE8, DE9 |
| DE8 | `signoff sim signoff/ebb_quad.toml driver --corner tt --out build/sim/DE_tt` | 90.5 s (load 13 to 15) | deemph_off_db -0.0911083, deemph_max_db 9.27402 (both rows met); pad low / high / first 1.9765e-05 / 0.29191 / 0.28886 V (code 0), 0.12321 / 0.18415 / 0.30045 V (code 7); channel: deemph_off_channel_db -0.95851, deemph_max_channel_db 8.4582, pad 9.6522e-06 / 0.31029 / 0.27787 V and 0.13001 / 0.19406 / 0.2996 V; analysis time 11.5 + 34.6 s (code 0, reference load and channel), 10.4 + 32.1 s (code 7); 1,695 + 3,533 and 1,703 + 3,438 iterations (the channel's operating point about 1,290 of its 3,533) |
| DE9 | the same at ss, `--out build/sim/DE_ss`, beside DE8 | 87.5 s | deemph_off_db -0.0975775, deemph_max_db 8.77719 (met); pad 0.00021766 / 0.24156 / 0.23887 V and 0.10201 / 0.15659 / 0.25195 V; channel -1.6013 and 7.144 dB, pad 0.00023952 / 0.27545 / 0.22912 V and 0.11704 / 0.1796 / 0.25944 V; analysis time 11.5 + 31.7, 10.7 + 30.7 s |
| DE10 | the same at ff, `--out build/sim/DE_ff` | 87.7 s (load 13 to 21) | deemph_off_db -0.0327117, deemph_max_db 9.36562 (met); pad 1.6793e-05 / 0.33835 / 0.33708 V and 0.1433 / 0.21219 / 0.3458 V; channel -0.23578 and 9.4004 dB, pad 4.3384e-06 / 0.33408 / 0.32513 V and 0.13783 / 0.20422 / 0.33378 V; analysis time 13.0 + 41.7, 13.3 + 37.1 s |
| DE11 | `make driver-sweep CORNER=tt` (`signoff sim signoff/ebb_quad.toml driver --corner tt --at kd_all=1 --out build/sim/driver_sweep_tt`), beside DE10 | 331.4 s (C3D22: 368.3) | reference load, codes 0 .. 7: -0.0911083 0.591407 1.27561 2.10346 3.13933 4.49222 6.37292 9.27402 dB; channel: -0.958508 -0.29317 0.386333 1.21227 2.24994 3.6106 5.51026 8.45824 dB (C3D22: -0.958947 -0.293343 0.386305 1.21247 2.25064 3.61231 5.51404 8.46744); codes 0 and 7 DE8's to the digit |
| DE12, DE13 | side by side at tt, load 19 to 22: the deck of commit eff9647 (build/de/old.sp, de_old) and the committed deck (build/de/new.sp, de_new), each `signoff sim build/de/de.toml BENCH --corner tt --out build/sim/DE12_tt` (DE13_tt) | 114.8 s and 91.5 s: 20 % less | DE2's and DE8's figures to the digit |

Pad levels of the sweep (DE11), codes 0 .. 7, V:
| load | low | high | first UI |
|---|---|---|---|
| reference | 1.98e-05 0.0198 0.0386 0.0567 0.0742 0.0912 0.1075 0.1232 | 0.2919 0.2779 0.2634 0.2484 0.2329 0.2170 0.2008 0.1842 | 0.2889 0.2961 0.2990 0.3009 0.3020 0.3023 0.3018 0.3005 |
| channel | 9.65e-06 0.0209 0.0408 0.0599 0.0784 0.0962 0.1134 0.1300 | 0.3103 0.2954 0.2798 0.2636 0.2469 0.2297 0.2121 0.1941 | 0.2779 0.2863 0.2907 0.2942 0.2968 0.2985 0.2995 0.2996 |

What the rows read, and what changed:
- deemph_off is met at every corner: -0.091, -0.098 and -0.033 dB (tt, ss, ff) against 0 +- 0.5
  dB; its row is off `signoff/pending`. deemph_max holds at every corner: 9.27, 8.78, 9.37 dB
  against at least 6 dB.
- Into the channel (reported) the near end takes 0.87 dB (tt), 1.50 dB (ss) and 0.20 dB (ff) from
  code 0, and 0.82, 1.63 and -0.03 dB from code 7. The channel's figures of the new form are the
  former rows' within 0.02 dB (code 7 at ss: 7.144 against 7.12455 of C3D18; at tt 8.4582 against
  8.46744; at ff 9.4004 against 9.4159): the 4 ps step (DE3: at most 0.0005 dB) and 0.5 ns of the
  5.0 ns before the step spent in the operating point rather than the transient, over which the
  channel's code-7 low level still creeps (0.1 mV at tt, 0.25 mV at ss).
- At ss the reference load is 50 ohm, not 60 ohm {50*res_scale} as in benches/drv_step.sp: code 0
  -0.098 dB here against that bench's -0.13 dB.
- Cost: 90.5 / 87.5 / 87.7 CPU-s at tt / ss / ff (DE8 .. DE10), against 107.8 (DE2) and 114.8
  (DE12) for the deck before at tt at the same loads, and Z7's 70 .. 78 s of analysis time a code
  (about 150 s a corner): about 20 % less, although each code now runs on two loads. Of the new
  deck's time the channel's runs take three quarters (about 33 s a code, a third of it in their
  operating point), the reference load's about 11 s a code.
- Not run: the new deck at ss and ff with every code (`make driver-sweep CORNER=ss`, ff); the
  whole `signoff run` (CI run Z9 ran it).

Paths moved since these runs (commands above stay as run): model/characterise.py is now the package
model/characterise/ (run as `python3 -m model.characterise`), and benches/lane.py keeps the bench's
entry with its code in benches/lane_deck.py, lane_segments.py, lane_analysis.py, lane_report.py and
lane_model.py.

## Cheaper PI runs (2026-12-20)

Runs PC1 .. PC25. The aim: the PI runs of the `mismatch` bench (88 % of its 51 CPU-minutes) and
of the `pi` bench (six runs, about 25 CPU-minutes of analysis) cheaper, with the same seeds,
codes and figures within a stated bound. Two readings were added to `ebbquad/pi_measure.py`
as options (tests/test_pi_readings.py): crossings on the cubic through the four points about
each one (`crossings(..., method="cubic")`, the straight line the default, which
model/characterise.py uses), and a dwell's delay extrapolated from its last three periods on a
geometric decay whose ratio the same run gives (`analyse(..., settle="geometric")`). Scratch
configuration `build/pc/pc.toml` (not committed: it includes signoff/ebb_quad.toml and adds
command benches of `python3 benches/mismatch.py --part pi --seeds ... --workers N` with the
options shown, and pi decks `build/pc/pi_3ps.sp`, `pi_4ps.sp` (benches/pi.sp with its tran step
changed) and `pi_bsrc_2p.sp` (its PULSE sources as B sources of pwl(time), written by
`build/pc/mk_bsrc.py`)); the readings of the waveforms against each other by scratch scripts
(`build/pc/an*.py`, `pib.py`, not committed). CPU is user + system of `/usr/bin/time -v`
around `signoff sim`, children included; the machine was shared, load average 5 to 22 over the
runs (mostly 11 to 21), which moves CPU seconds by a third: the iterations are the load-free
measure. `signoff sim` of the pi bench runs both its rows' points (wire_wck_scale 1 and 2), two
ngspice runs (so while PC10, PC15 or PC17 ran, four ngspice runs of this work ran at once).
model/characterise.py is not edited and reads its PI crossings with crossings' default, the
straight line, which tests/test_pi_readings.py holds equal to the bit to the formula written
out; the characterisation was not rerun here.

### The mismatch bench's PI run
What the data showed: (1) at the former 4 ps step (62.5 steps a WCK period) successive periods
sit on points 2 ps apart, and their readings alternate: on 8-period dwells the last four periods
moved by up to +-0.03 LSB from one to the next long after the kick had gone (PC2); at a step of
the period / 64 (3.90625 ps, one LSB) the 7th and 8th periods after a change agree within
0.0015 LSB (PC6) and the kicks fall geometrically, at s03 1.064, 0.384, 0.137, 0.049, 0.017 LSB
from settled at the first to fifth edge (ratio about 0.35 a period). (2) The former 4-period
reading still held up to 0.05 LSB of the kick. References: 8-period dwells (9 at quadrant
entries), read on the last period, at the period/64 step for s02 and s03 (PC6) and at 2 ps for
s02 (PC12).

| run | command (build/pc/pc.toml bench: options) | CPU, wall | points, iterations a seed | figures |
|---|---|---|---|---|
| PC1 | `mref4`: `--seeds s01 s02 s03 --workers 3` on the former settings (4-period dwells, 4 ps, last period, straight line) | 500.9 + 1.9 s, 3:45 (163.6 / 168.0 / 167.3 CPU-s a seed) | 16,896; 55,920 / 56,412 / 56,548 | dnl_lsb 0.3179 / 0.3128 / 0.5473: M35's to the digit |
| PC2 | `mtruth`: `--seeds s02 s03 --pi-short 8 --pi-long 9` (4 ps) | 670.2 + 2.5 s, 9:10 | 32,896; 108,863 / 109,229 | last period 0.3223 / 0.5143; periods 5 .. 8 alternate by up to +-0.03 LSB |
| PC3 | `m3`: `--seeds s03 --pi-short 3` (4 ps, last period) | 128.8 + 0.6 s, 3:06 | 13,146; 44,233 | refused, dwell 23 0.254 LSB (M36's) |
| PC4 | `m3b`: s02, 3-period, 4 ps | stopped by hand after 30 s | - | - |
| PC5 | `m3c`: `--seeds s03 --pi-short 3 --pi-step 3.90625` (last period) | 142.0 + 0.8 s, 4:21 (139.6 of ngspice) | 13,461; 45,080 | last period 0.5829 (check passed); read afterwards, below |
| PC6 | `mtruthL`: `--seeds s02 s03 --pi-short 8 --pi-long 9 --pi-step 3.90625` | 668.0 + 2.1 s, 8:10 | 33,685; 111,329 / 111,244 | the references: last period 0.3191 / 0.4857 (straight line), 0.3037 / 0.4848 (cubic) |
| PC7 | `m2L`: `--seeds s03 --pi-short 2 --pi-step 3.90625` | 98.0 + 0.6 s, 2:29 | 9,621; 32,511 | refused on its last period (dwell 55, 0.693 LSB); read geometrically from two edges with a ratio of 0.33 / 0.35 / 0.364 / 0.38: steps up to 0.096 / 0.043 / 0.023 / 0.070 LSB off PC6 (cubic) |
| PC8 | `m3L`: `--seeds s02 --pi-short 3 --pi-step 3.90625` | 132.3 + 0.7 s, 3:50 | 13,461; 45,092 | read afterwards, below |
| PC9 | `m3L1`: `--seeds s01 --pi-short 3 --pi-step 3.90625` | 126.0 + 0.7 s, 5:03 | 13,461; 44,599 | read afterwards, below |
| PC12 | `mtruth2`: `--seeds s02 --pi-short 8 --pi-long 9 --pi-step 2` | 625.3 + 15.6 s, 17:25 | 65,783; 203,649 | the 2 ps reference: last period 0.3061 (straight line), 0.3068 (cubic); the two readings within 0.0049 LSB a step (the bench's own run failed on the geometric reading's ratio, no dwell kicking in its last three periods; read afterwards) |
| PC13 | `m3s48`: `--seeds s03 --pi-short 3 --pi-step 5.208333333333 --pi-settle geometric --pi-crossing cubic` | 122.1 + 0.7 s, 3:43 | 10,098; 36,945 | dnl 0.4858; steps up to 0.031 LSB and delays up to 0.086 LSB off PC6: not kept |

Readings of 3-period dwells at the period/64 step against the references (largest step and
delay difference in LSB; dnl_lsb against the reference's own):
| seed, runs | reading | against PC6 (period/64, 8 periods) | against PC12 (2 ps, 8 periods) |
|---|---|---|---|
| s02, PC8 | geometric, cubic (the bench now) | steps 0.0084, delays 0.0086; 0.3034 against 0.3037; ratio 0.350, residual 0.025 | steps 0.0129, delays 0.0446; 0.3034 against 0.3068 |
| s02, PC8 | geometric, straight line | steps 0.0104, delays 0.0091; 0.3200 against 0.3191; residual 0.043 | steps 0.0182 |
| s02, PC8 | last period, cubic | steps 0.1404; 0.3525 | - |
| s02, PC1 | former (4 periods, 4 ps, last, straight line) | steps 0.0547, delays 0.0433; 0.3128 against 0.3191 | steps 0.0571, delays 0.0960; 0.3128 against 0.3061 |
| s03, PC5 | geometric, cubic (the bench now) | steps 0.0115, delays 0.0094; 0.4807 against 0.4848; ratio 0.367, residual 0.024 | - |
| s03, PC5 | geometric, straight line | steps 0.0163, delays 0.0156; 0.4817 against 0.4857; residual 0.037 | - |
| s03, PC1 | former | steps 0.1080, delays 0.0656; 0.5473 against 0.4857 | - |
| s03, PC3 | geometric on the 4 ps 3-period run | steps 0.0550 (cubic), residual 0.059 | - |
| s01, PC9 | geometric, cubic (no reference run) | against PC1 read on cubic crossings: steps 0.0448; 0.2847 against 0.3247; ratio 0.355, residual 0.011 | - |
The 2 ps reference and the period/64 one differ by up to 0.0107 LSB a step (cubic; the period/64
run's delays 0.08 .. 0.17 ps later), 0.0172 LSB a step on the straight line: the cubic is
kept, being nearer the 2 ps reading at the coarse step. Against the bound asked for (every step
within about 0.03 LSB, dnl within about 0.02 LSB of the 4-period reading): the new reading holds
it against the settled references (PC6, PC12), not against the 4-period reading itself, which at
s03 is 0.108 LSB a step and 0.062 in dnl_lsb off its settled value (PC1 against PC6); so the
bench's figures move (below), towards the settled DNL.

### The whole mismatch bench on the new reading
| run | command | CPU, wall, load | figures |
|---|---|---|---|
| PC20 | `signoff sim signoff/ebb_quad.toml mismatch --corner tt --out build/sim/PC_mism` (commit 8346e09: 3-period dwells, a step of the period / 64, geometric reading on cubic crossings; `--workers 4` from the configuration) | 3,098.3 + 13.4 s (51.9 CPU-minutes; cpu_s 3,091.31 of ngspice), 18:02, 7 .. 14 | offset_sigma_mv **5.58152**, offset_mean_mv -3.60972, offset_max_abs_mv 20.7786 (M35's to the digit); pi_dnl_lsb **0.532656** (s08, step 14), median 0.322702, pi_nonmonotonic_steps 0; samples **20**; PI 126.0 .. 139.8 CPU-s a seed (134.4), 269,220 points and 886,664 iterations in all (43,996 .. 44,691 a seed); offsets 17.1 .. 22.2 CPU-s (20.2); settling ratios 0.332 .. 0.394 (31 .. 56 dwells a seed), residuals at most 0.011 .. 0.051 LSB, corrections up to 0.210 LSB (s05) |
| PC21 | `signoff sim build/pc/pc.toml mold8 --corner tt --out build/sim/PC21_mold_s08` (`--seeds s08 --pi-short 4 --pi-step 4 --pi-settle last --pi-crossing linear`: the former reading) | 180.3 + 0.7 s, 3:47, 12 .. 19 | dnl_lsb 0.5464 (step 46), second to s03's 0.5473 in M35 (55,870 iterations) |
| PC22 | `signoff sim build/pc/pc.toml mtruth8 --corner tt --out build/sim/PC22_mtruthL_s08` (`--seeds s08 --pi-short 8 --pi-long 9 --pi-settle last`, the period/64 step, cubic) | 317.8 + 1.2 s, 6:09, 6 .. 19 | s08's reference: 0.5342 (step 14); PC20's s08 within 0.0177 LSB a step (step 0, the start-up's dwell, which the reference reads on its last period), dnl 0.5327; PC21 0.0557 LSB off (cubic; 0.0653 on the straight line against the reference read so) |
| PC25 | `signoff sim build/pc/pc.toml mnom --corner tt --out build/sim/PC25_mnom` (`--nominal --part pi --seeds s01 --pi-ref build/sim/PC15_pi2_tt/spec/pi/tt/pi_summary.json`, the new settings) | 120.1 + 0.5 s, 2:01, 6 .. 10 | no dwell kicked 0.1 LSB: ratio 0, last periods read (moves up to 0.030 LSB); every step within 0.0368 LSB of PC15 (step 63; the quadrant entries, which the pi bench reads high), dnl_lsb 0.2969 against 0.283336, delays 0.88 .. 1.08 ps later; 44,611 iterations |

Per seed, by the iterations: 44,400 against 55,600 (-20 %). By CPU seconds the saving hides under
the load: PC20's PI runs took 134.4 CPU-s a seed (3.0 ms an iteration at a load of 7 to 14,
four workers), M35's 139.6 (2.5 ms at 5.5 to 6.8, two workers), PC1's former settings 166 (2.9
ms at 11 to 14, three): at an equal load the bench's PI part costs a fifth less, about 9 of its
45 CPU-minutes at Z7's rate. No ground was found for another worker count (the load of the other
work on the machine sets the cost of an iteration more than the bench's own workers).
The figures move: pi_dnl_lsb 0.54733 (s03) to 0.532656 (s08), the median 0.339423 to 0.322702;
s03 reads 0.4807 against its settled 0.4848 (PC6), where the former reading gave 0.5473; s08 reads
0.5327 against 0.5342 (PC22), formerly 0.5464. Both within the row's 0 .. 1 LSB, as before.

Not done: a reference run of s01 or of the other 16 seeds (each 315 .. 335 CPU-s);
a step other than a period / 64 and / 48.

### The pi bench
Bound: every step within 0.005 LSB of the committed deck at 2 ps read on the straight line (the
post script as it is). The references PC15 and PC10 read Z7's figures to the digit.

| run | command | CPU, wall | iterations | figures |
|---|---|---|---|---|
| PC15 | `signoff sim signoff/ebb_quad.toml pi --corner tt --out build/sim/PC15_pi2_tt` (both rows' points) | 490.8 + 19.3 s, 7:51 (analysis 460.1 and 464.8 s) | 74,163 / 73,757 | dnl_lsb 0.283336 / 0.310385 (Z7's); read on the cubic: 0.284275, every step within 0.0051 LSB of the straight line |
| PC10 | the same at ss (`--out build/sim/PC10_pi2_ss`) | 458.5 + 2.0 s, 9:19 (analysis 550.1 and 537.3 s) | 72,640 / 72,386 | 0.560981 / 0.5554 (Z7's); cubic 0.558895, within 0.0040 LSB a step |
| PC16 | `signoff sim build/pc/pc.toml pi3 --corner tt --out build/sim/PC16_pi3_tt` (3 ps) | 180.8 + 10.5 s, 6:24 | 54,450 | straight line: 0.283201, a step 0.0315 LSB off (step 23); cubic: 0.287608, 0.0176 LSB off |
| PC11 | `... pi3 --corner ss --out build/sim/PC11_pi3_ss` | 159.1 + 0.9 s, 6:25 | 52,995 | straight line 0.545574, 0.0154 LSB off; cubic 0.554031, 0.0070 LSB off (0.0049 against PC10 read on the cubic) |
| PC14 | `... pi4 --corner ss --out build/sim/PC14_pi4_ss` (4 ps) | 145.9 + 0.7 s, 3:06 | 43,903 | straight line 0.540880, 0.0201 LSB off; cubic 0.549184, 0.0147 LSB off |
| PC19 | `... pibs2 --corner tt --out build/sim/PC19_pibs2_tt` (B sources, 2 ps) | 204.8 + 0.8 s, 3:30 | 62,305 (20,034 points) | straight line 0.289877, 0.0099 LSB off; cubic 0.286357, 0.0090 LSB off |
| PC23 | `... pi25 --corner tt --out build/sim/PC23_pi25_tt` (2.5 ps, `build/pc/pi_2p5ps.sp`) | 202.8 + 0.8 s, 3:28 | 63,878 (20,230 points) | straight line 0.288190, 0.0107 LSB off (step 4); cubic 0.286241, 0.0139 LSB off (step 33) |
| PC24 | `... pi25 --corner ss --out build/sim/PC24_pi25_ss` | 197.6 + 0.7 s, 3:22 | 62,054 | straight line 0.552817, 0.0082 LSB off; cubic 0.556597, 0.0050 LSB off |
| PC17, PC18 | the 2 ps reference and 3 ps at ff | stopped by hand after 2 minutes (tt and ss had settled it) | - | - |

At 3 ps the steps' errors repeat every 16 codes (code 7 of each quadrant read 0.035 ps early
against its neighbours, PC16 against PC15, both on the cubic): the transient's own points about
the code changes, not the reading of the crossing. None holds the bound, so the pi bench is unchanged (2 ps, straight-line crossings, the last
period of each dwell); its cost stays about 74,000 iterations a run. Not run: ff, and
wire_wck_scale 2 but for the references.

## Cheaper characterisation (2026-12-20)
The characterisation's parts tx, step, slicer, vsel and ladder (model/characterise/) made
cheaper without moving a trained code; the pi and ctle parts untouched. Baseline: commit ff2c057
in this branch's untouched worktree. Acceptance: the model bench at tt, ss and ff (each run
characterises at wire_wck_scale 1 and 2 side by side and trains the RTL's 8 lanes on each),
the trained codes of all 8 lanes equal to the baseline's, margin_ui, margin_linear_ui, train_*
and offset_* within 0.002 UI or equal, and the parameter file's entries within a stated
tolerance: the DC table within 0.25 mV of the baseline (a correction, below) and within 1 uV of
converged operating points; the step's samples within their rounding (1e-4 of full scale); the
ladder's taps, the aperture, vsel's time constant, the PI phases, the ctle's entries and the
crosstalk equal to their printed digits. CPU is user + system of `/usr/bin/time -v` around the
command, children included; the parts' own cpu_PART_s where named. The machine was shared with
other runs (load average 3 to 16, as noted): a CPU second bought up to half as much under
load (the unchanged pi part took 53 to 84 CPU-s at tt across these runs), so the cost of the
change is read from CC21, old and new code side by side at one load. Scratch scripts lived in
build/cc/ and /tmp (not committed).

### What changed
| part | change | cost at tt, side by side (CC21) | parameter file against the baseline |
|---|---|---|---|
| tx | each deck's level-code pairs in one DC sweep of an index source (the eight code-bit nets as B sources of the index, one thermometer bit from a point to the next: tx.sweep_order), its first point from the nodesets as before, reltol 1e-6 (tx.TX_RELTOL); a deck whose log shows a fall-back (gmin or source stepping, a transient op) is refused (tx.check_no_fallback); the calibration op skips its failed direct Newton attempt (common.OP_COLD) | 25.9 against 55.8 CPU-s | tt: up to 208 uV at the driver pad and 194 uV at the DRAM pad, 574 entries more than 5 uV; ss: up to 232 and 218 uV; ff: equal. The baseline's ops had stopped short of the answer: every new entry lies within 1 uV of the baseline's own decks rerun at reltol 1e-6 (CC11) |
| step | the channel's linear step by one inverse FFT a pad on a 1 ps grid (step.fourier_series) instead of direct sums, computed once for both uses; the transient unchanged | 56.5 against 53.6 CPU-s (the same deck: the load's; Python 0.6 against 1.8 CPU-s) | samples within 1e-4 (their rounding: 838 and 596 samples at tt, through the DC table's levels that normalise them) |
| ladder, vsel, slicer | their cold operating points skip the failed direct Newton attempt (`.options noopiter`, common.OP_COLD) | ladder 0.33 against 0.51, vsel 2.83 against 3.47, slicer 17.2 against 18.1 CPU-s | equal; vsel's six time constants within 2e-5 ns, the kept one equal at the file's digits |
| all five | | **104.4 against 133.0 CPU-s (-21.5 %)** | |

### Runs
| run | command | CPU, wall, load | figures |
|---|---|---|---|
| CC1 | `signoff sim signoff/ebb_quad.toml model --corner tt --out build/sim/CC0_tt` (commit ff2c057) | 645.0 s (user 631.2 + system 13.8), 3:34, load about 10 | cpu_char_s 271.9 / 272.1 (1x / 2x; at 1x: tx 58.3, step 73.2, xtalk 0.4, pi 79.0, ladder 0.8, slicer 25.7, vsel 3.9, ctle 29.1); margin_ui 0.051227, margin_wire2x 0.0430549, margin_linear_ui 0 / 0.00504859, train_word_clocks 45,887 / 46,079, offset_before 23.2258 / 19.3548 mV, offset_after 1.29032 mV |
| CC2 | the same at ss (`--out build/sim/CC0_ss`) | 660.4 s, 5:17, load about 12 | cpu_char_s 270.9 / 272.0 (tx 57.5, step 69.9); margin_ui 0 / 0, margin_linear_ui 0 / 0, 45,998 / 46,070 word clocks, offsets 40 / 32.2581 and 1.29032 mV |
| CC3 | the same at ff (`--out build/sim/CC0_ff`) | 592.1 s, 4:35 | cpu_char_s 236.0 / 233.1 (tx 28.3: at ff an op of the table takes fewer iterations); margin_ui 0.0581063 / 0.0627706, margin_linear_ui 0 / 0, 45,830 / 45,887 word clocks, offsets 20.6452 / 23.2258 and 1.29032 mV |
| CC4 | ngspice by hand on CC1's step deck at a largest step of 3 ps and of 4 ps (tt) | 48.5 and 41.7 CPU-s, load about 14 | 1,407 and 1,138 time points (CC1: 1,997), 4,127 and 3,612 iterations (5,856); the normalised step moved by up to 0.011 and 0.018 at the driver pad's edge, 0.0034 and 0.0076 at the DRAM pad's; the DRAM pad's start 4 and 6 ps earlier. Not kept |
| CC5 | step decks with 6 and 4 idle UI instead of 8 (build/cc/mkstep.py), by hand, tt | 62.3 and 56.1 CPU-s | the driver pad after the step 3.3 and 9.0 mV lower than in CC1 (up to 0.011 and 0.030 of the step), the gap decaying over 0.5 ns. Not kept |
| CC6 | CC1 .. CC3's step waveforms spliced at 2.25, 2.0 and 1.75 ns instead of 2.5 ns (step.step_from_run, no simulation) | - | largest change of a sample: tt 0.0002 / 0.0003 / 0.0006, ss 0.0005 / 0.0010 / 0.0020, ff 0.0001 / 0.0002 / - |
| CC7 | CC1's command on commit 304ea3a (the DC sweep, the splice at 2.0 ns, the FFT), `--out build/sim/CC1_tt` | 575.8 s, 5:00, load about 16 | rejected: lane 6's codes at tt from 2/3, de-emphasis 0, peaking 1, PI 3, thresholds 12 12 15 16 11 18 to peaking 2, PI 1, 11 12 16 16 11 18; at 2x lane 4's sixth threshold 13 to 12; margin_ui 0.05127 |
| CC8 | `rtl/tb/logic/run.py --train` (the model bench's training) on parameter files mixing CC1's and CC7's parts (build/cc/hybrid.py, train.py), tt | about 30 CPU-s each | CC1's file again: CC1's codes (the training repeats); with CC7's DC table: CC1's codes; with CC7's step (spliced at 2.0 ns): lane 6 as in CC7; with CC7's table and the step taken again from CC1's waveform at 2.5 ns through that table (1,434 samples moved by 1e-4): CC1's codes. So the splice turned the codes, not the table |
| CC9 | ngspice by hand on CC1's check deck (symbol 2 after 1, de-emphasis 4, all 25 pairs): the 25 ops; a DC sweep of the pairs with 1, 2 and 4 points a pair; the ops and the sweep at reltol 1e-5 and 1e-6 | 0.73 to 0.76 CPU-s for the ops, 0.25 to 0.26 for a sweep of 1 point a pair | ops 175 iterations, sweeps 100 / 176 / 306 (1, 2, 4 points a pair), 109 and 113 at reltol 1e-5 and 1e-6; at code 0 the default ops gave 193,282 uV, every other variant 193,222; at reltol 1e-5 and 1e-6 every pair within 1 uV of the ops at 1e-6 |
| CC10 | the tx part alone with the sweep on CC1's header and cells (build/cc/runpart.py, jobs 1) | 27.0 CPU-s, 61 s of wall, load about 14 | decks of 1, 5 and 25 points: 0.063, 0.102, 0.262 CPU-s each; tx_copy_check_uv 0 |
| CC11 | CC1's 128 table decks (ops) rerun with reltol 1e-6 (build/cc/reftx.py) | 54.0 CPU-s | against them: CC1's table up to 208 uV (574 entries over 5 uV), CC10's within 1 uV everywhere |
| CC12 | one deck of symbol 3 after 0 with the de-emphasis code swept too (200 points) | 56.4 CPU-s | 42,180 iterations, points up to 124 mV off. Not kept |
| CC13 | CC1's selector-settling deck by hand at a largest step of 1 ns and 0.75 ns | 2.32 and 2.50 CPU-s (CC1's run 3.06 at a higher load) | the six time constants within 0.006 ns, the kept one 22.8592 to 22.8540 and 22.8536 ns. Not kept |
| CC14 | CC1's aperture deck by hand with its six inputs as B sources `pwl(time, ...)` of the same corners (no breakpoints) | 14.7 CPU-s | 2,570 time points against 3,612; aperture 14.293 ps against 14.114 (every slicer 0.05 to 0.30 ps later). Not kept. This run was ended with `pkill -f` on the pattern "ngspice -b aperture.sp", which matches any run of a deck of that name on the machine |
| CC16 | CC1's command on commit 41f7419 (the sweep and the FFT, the splice at 2.5 ns, the fall-back check), `--out build/sim/CC2_tt` | 568.2 s, 2:16 | trained codes of all 8 lanes equal at 1x and 2x; margin_ui 0.0512017 (CC1: 0.051227), margin_wire2x 0.0430388 (0.0430549), margin_linear_ui 0 / 0.00502743 (0 / 0.00504859), word clocks and offsets equal; cpu_char_s 232.3 / 235.0 |
| CC17 | CC2's command on commit c8b3949 (with OP_COLD), `--out build/sim/CC3_ss` | 537.4 s, 2:54 | codes equal at 1x and 2x; every figure equal to CC2's; aperture 20.131 / 19.977 ps and time constant 34.433 ns equal; cpu_char_s 216.7 / 211.5 (tx 25.0, step 61.8, slicer 21.5) |
| CC18 | CC3's command on commit c8b3949, `--out build/sim/CC3_ff` | 547.6 s, 3:18 | codes equal; the whole parameter file and every figure equal to CC3's; cpu_char_s 216.5 / 217.3 (tx 24.9) |
| CC19 | ngspice by hand on CC1's calibration, ladder, selector-settling, aperture and probe decks with `.options noopiter` | calibration 0.49 against 1.36 CPU-s, ladder 0.31 against 0.90 | operating-point iterations 60 / 33 / 33 / 272 / 272 against 161 / 134 / 134 / 338 / 338; the same printed values (calibration, ladder), the aperture's and the probe's waveform files equal byte for byte, the selector's within 8.7 nV |
| CC20 | CC1's command on commit 85a8a67 (the code as committed, but for docstrings), `--out build/sim/CC4_tt` | 406.7 s, 1:42, load about 4 | codes equal at 1x and 2x; figures as CC16; no table deck's log with a fall-back note; cpu_char_s 163.1 / 153.5 (tx 19.9, step 52.2, pi 53.0, slicer 13.6, ctle 20.0: the machine near idle) |
| CC21 | side by side, one process each, jobs 1: the parts tx, step, ladder, slicer, vsel of commit ff2c057 (an export in /tmp) and of this branch, on CC1's header and cells (build/cc/runpart.py) | 133.0 s (2:14) against 104.4 s (1:45), load about 4 | the parts' CPU in the table above; apertures equal to CC1's |
| CC22 | `rtl/tb/logic/run.py --train PARAMS --ideal` (the lane bench's training) on CC1 .. CC3's files and on CC20's, CC17's and CC18's | about 30 CPU-s each | lane 0 equal at each corner: tt 1/3, de-emphasis 1, peaking 1, PI 1, thresholds 16 12 10 / 16 13 10; ss 2/3, 1, 2, 62, 22 12 5 / 22 13 7; ff 2/3, 0, 2, 0, 15 13 11 / 16 13 12 |
| CC23 | in a copy of the tree (`git ls-files`) with tests/faults/fault_circuit_model.patch applied: `signoff sim signoff/ebb_quad.toml model --corner tt --out build/f` | 6.1 CPU-s, 3.2 s of wall | the refusal as before, both wire loads: levels 0.011188, 97.414, 101.92, 197.78 mV, RLM 0.068345; no figure of the model, so train_pi has none |
| CC24 | `signoff sim signoff/ebb_quad.toml lane --corner tt --out build/sim/CC24_tt` in an export of commit ff2c057 (/tmp, with build/kit and build/logic_bin) | 1,289.6 s (user 1,282.4 + system 7.3), 11:14, load 6 to 8 | trained codes 1/3, de-emphasis 1, PI 1, peaking 1; 0 errors of 144, subeye_height 55.2825 mV, subeye_width 0.241987 UI, rlm_trained 0.947737, rlm_0db 0.950364, energy 0.884345 pJ/bit, agree_height 5.5043 %, agree_width 18.3122 % (model 58.3254 mV, 0.511388 UI), neighbour_rank 92; cpu_char_s 238.5 |
| CC25 | this branch's lane bench on CC24's run folder copied (`python3 benches/lane.py --reuse`, signoff's variables set by hand to CC24's corner): its own characterisation and training, CC24's two segments analysed again (the bench refuses data of other codes) | 221.1 s, 1:39 | the same trained codes, so the same transistor figures; agree_height 5.43105 % (model 58.2849 mV), agree_width 18.3048 % (0.511356 UI), neighbour_rank 93 (worst alignment 4 as before, 49.3839 against 49.4087 mV); cpu_char_s 189.3 |

### What it is worth to CI, and what is left
- A characterisation at tt is about 29 CPU-s cheaper at CC21's load, one at ss about as much (the DC table's
  ops there took 7 iterations and stopped short of their answer), one at ff about 5 CPU-s (its
  ops converged in fewer iterations): about 190 CPU-s, some 3 CPU-minutes, over the 9
  characterisations of a CI run, against about 31 CPU-minutes: about 10 %, not the 25 % aimed
  at. What remains of the five parts is the step's transient (about 52 to 56 CPU-s at tt, half
  the five parts' cost) and the aperture's two transients (about 17): every cheaper setting of
  either tried here or before moved samples that the training turns on (CC4 .. CC8, CC14; the
  aperture 0.3 to 0.4 ps in C3K19, C3K22), and a splice that moved no sample by more than
  0.0003 turned lane 6's codes (CC7, CC8).
- The lane bench at tt (CC24, CC25): the same codes and transistor figures; the agreement rows
  moved by 0.07 and 0.01 points with the model's corrected DC table.
- Not run: the lane bench at ss and ff on this code (its training's codes are equal there too,
  CC22; the DC table at ff is unchanged, at ss it moved by up to 0.23 mV); `.ci/run` (CI run Z9
  ran it).

## The receive equaliser for the slow corner (2026-12-20)
ctle v4 (analog/ctle.sp): the current gain split 1:4 (NMOS) x 1:2 (PMOS) with a standing sink at
the output mirror's cascode node, the peaking code on shares of the degeneration capacitance
(46, 38, 34, 30 fF at codes 0 .. 3, transmission gates between each share's two capacitors,
its nodes on 1 Mohm to s1 and s2), Ccm 140 fF with a 16 uA OTA; the ctle bench (benches/ctle.sp,
benches/ctle_post.py) with the AC at the pad's 0, 150 and 300 mV, the small-signal step at each,
their spread, slin's noise, and the refusal of a pad level outside 0 .. 0.3 V. Runs with
`/usr/bin/time -v` on the shared machine (load average 13 to 21 of 8 cores); CPU is user +
system, children included. The design's scratch runs (a harness deck of the block with the
bench's source and AC at three levels, a peak-distortion estimate from the model's pad step) are
under build/ and not committed; docs/failures.md names the ones that decided a size.
| run | command | figures |
|---|---|---|
| CE0 | `signoff sim signoff/ebb_quad.toml ctle --corner ss --out build/sim/CE0_ss` in a copy of the worktree with ctle v3 (analog/ctle.sp of commit eff9647) and this section's bench | ctle v3 at ss, code 1: DC gain / peaking / bandwidth / rise at pad 0, 150, 300 mV: -1.74 dB, 1.89 dB, 6.70 GHz, 43.2 ps / +0.25, 4.76, 10.16, 27.1 / -3.17, 5.22, 11.69, 23.3; spread 3.33 dB, bandwidth ratio 0.57; noise 13.1 mV rms; 63.7 CPU-s |
| CE1 | `signoff sim signoff/ebb_quad.toml ctle --corner tt` (ss) `--out build/sim/CE1_C`, ctle v4 before its last change (100 kohm bias resistors on the shares' switch nodes, 50 fF on vpc) | tt: peaking 6.69 dB, DC 1.71 dB, spread 1.84 dB, noise 6.69 mV; ss: 6.79, 0.75, 1.67, 6.40 mV; 40.6 CPU-s at tt |
| CE2 | `signoff sim signoff/ebb_quad.toml model --corner ss --out build/sim/CE2_model_ss` on CE1's block | refused by the characterisation: "ctle: code 0: the fitted step ends at 0.9794, more than 0.02 from 1" (the shares' bias resistors, docs/failures.md); 5 min 20 s |
| CE3 | `signoff sim signoff/ebb_quad.toml ctle --corner tt` (ss) `--out build/sim/CE3_C`, ctle v4 with keepers on the shares' nodes, 300 fF on vpc and Ccm 500 fF | tt, ss: peaking 6.84 / 6.95 dB, DC gain 1.72 / 0.75 dB, RLM 0.959 / 0.919, 666 / 579 uW; levels at tt +1.26, 5.02, 12.9, 22.7 / +1.72, 6.84, 24.9, 11.8 / +0.18, 6.74, 26.7, 11.1 and at ss -0.14, 5.34, 11.3, 25.4 / +0.75, 6.95, 17.6, 16.1 / -2.05, 6.96, 19.3, 14.6 (dB, dB, GHz, ps at pad 0, 150, 300 mV); spread 1.81 / 1.62 dB; kick 13.7 / 11.2 mV; noise 6.79 / 6.48 mV; each code's peaking 7.68 / 6.84 / 6.32 / 5.71 (tt), 7.56 / 6.95 / 6.56 / 6.09 (ss); 60.4 / 56.9 CPU-s |
| CE8 | the same at ff, `--out build/sim/CE8_ff` (CE3's block) | peaking 5.56 dB, DC gain 1.96 dB, RLM 0.974, 901 uW; levels +1.53, 4.36, 16.3, 18.4 / +1.96, 5.56, 32.9, 9.5 / +0.98, 5.54, 35.8, 8.9; spread 1.21 dB; kick 16.9 mV; noise 7.56 mV; each code's peaking 6.59 / 5.56 / 4.97 / 4.30 dB; 61.7 CPU-s |
| CE4 | `signoff sim signoff/ebb_quad.toml model --corner ss --out build/sim/CE4_model_ss`, CE3's block | the characterisation fits the block at every code (step ends 1.0086 .. 1.0100); 8 lanes trained, done; peaking code 0 on lanes 1, 2, 3, 7 and 1 on 0, 4, 5, 6, de-emphasis 0 on all; margin 0.0089 UI, pi_code_error 1, threshold_code_error 2; 716 CPU-s, 5 min 20 s |
| CE9 | the same at tt, `--out build/sim/CE9_model_tt` (CE3's block) | peaking code 1 on 6 lanes and 2 on lanes 2 and 5, de-emphasis 0; margin 0.115 UI, pi_code_error 2, threshold_code_error 1; 672 CPU-s, 2 min 58 s |
| CE4i | `python3 rtl/tb/logic/run.py --train build/sim/CE4_model_ss/spec/model/ss/params.json --ideal --json build/ce/train_ss/ideal.json --workdir build/ce/train_ss` | lanes of zero offset and skew at ss: peaking 1, de-emphasis 0, level 2/3 (5 of 8 lanes), PI 28 or 29, the model's reference PI 29 and thresholds 16 12 10 / 16 12 10; 31.3 CPU-s |
| CE6 | `signoff sim build/ce/lane/lane_ce.toml lane_codes_ss --corner ss --out build/sim/CE6_lane_ss`, a private configuration (build/, not committed) that includes `signoff/ebb_quad.toml` and adds a command bench `python3 benches/lane.py --codes build/ce/lane/codes_ss.toml`; codes of CE4i: level 2/3, de-emphasis 0, peaking 1, PI 29, thresholds 16 12 10 / 16 12 10; CE3's block | 8 symbol errors of 144, smallest sub-eye -131.4 mV, 0 UI: slin at about 0.51 V for the segments' first 6 ns (the block's start-up within the lane's 5 ns transient operating point, docs/failures.md); RLM 0.982; 770 CPU-s, 6 min 51 s |
| CE10 | `signoff sim signoff/ebb_quad.toml ctle --corner tt` (ss, ff) `--out build/sim/CE10_C`, ctle v4 (transmission gates with 1 Mohm, Ccm 140 fF, 16 uA OTA) | tt, ss as CE15 to the digits printed; ff voided: "Transient op failed" at the ac of code 2, after the dc sweep of code 1 (gmin and source stepping failed at a slicer's NOR-latch node) |
| CE14 | the fault's block (Cdeg 3 fF on CE10's block) in a copy of the worktree: `signoff sim signoff/ebb_quad.toml ctle --corner tt --out build/sim/CE14_fault_tt` | ctle_peaking missed: 0.639 dB at tt (3 .. 8), so fault_circuit is caught; 55.1 CPU-s |
| CE11 | `signoff sim signoff/ebb_quad.toml model --corner ss --out build/sim/CE11_model_ss`, ctle v4 | the characterisation fits every code (step ends 1.0043 .. 1.0081); 8 lanes done; peaking code 0 on lanes 1, 2, 3, 4, 7 and 1 on 0, 5, 6, de-emphasis 0 on all; margin 0.0329 UI (CE4: 0.0089), pi_code_error 1, threshold_code_error 2; 675 CPU-s, 5 min 22 s |
| CE11i | `python3 rtl/tb/logic/run.py --train build/sim/CE11_model_ss/spec/model/ss/params.json --ideal --json build/ce/train_ss2/ideal.json --workdir build/ce/train_ss2` | lanes of zero offset and skew: peaking 0 on lanes 0, 1, 3, 4, 5 (thresholds about 12 12 12) and 1 on 2, 6, 7 (16 13 10), de-emphasis 0, level 2/3 or 3/3, PI 28 or 29, reference PI 29 on every lane; 27.4 CPU-s |
| CE15 | `signoff sim signoff/ebb_quad.toml ctle --corner tt` (ss) `--out build/sim/CE15_C`, ctle v4 and the bench with `.option rshunt=1e12` (every figure of a copy of CE10_tt's deck with the option within 1 in its sixth digit, and CE10_ff's deck with it converged at every analysis: scratch) | the header's Results: tt / ss peaking 6.60 / 6.67 dB, DC gain 1.74 / 0.77 dB, RLM 0.959 / 0.920, 668 / 582 uW; levels (DC gain, peaking, bandwidth, rise at pad 0, 150, 300 mV) tt +1.26, 4.68, 12.4, 23.7 / +1.74, 6.60, 24.1, 12.2 / +0.21, 6.54, 25.7, 11.5; ss -0.14, 4.95, 10.9, 26.4 / +0.77, 6.67, 17.0, 16.7 / -2.01, 6.68, 18.6, 15.2; spread 1.93 / 1.73 dB; kick 13.5 / 11.1 mV; noise 10.4 / 9.7 mV; each code's peaking tt 7.43 / 6.60 / 6.10 / 5.51, ss 7.24 / 6.67 / 6.31 / 5.88 dB; 64.2 / 66.8 CPU-s |
| CE12 | as CE6 with the codes of CE11i (`build/ce/lane/codes_ss.toml` rewritten: level 2/3, de-emphasis 0, peaking 0, PI 29, thresholds 12 12 12 / 12 12 12), `--out build/sim/CE12_lane_ss`, ctle v4 | 0 symbol errors of 144; smallest sub-eye 57.0 mV (ck, low) and 0.223 UI (ckb, high) at +-15 mV about its threshold; heights ck 57.0, 67.2, 63.3 mV, ckb 59.4, 62.0, 60.6 mV; widths ck 0.303, 0.398, 0.345 UI, ckb 0.262, 0.327, 0.223 UI; RLM 0.982 trained and at 0 dB; energy 0.658 pJ/bit (receiver 0.042); the report: ck 7.9 ps before the mean eye centre (PI 31 nearest), sub-eye centres 117.8, 204.0, 296.2 mV against thresholds 105.3, 201.4, 291.4 mV (codes 17 13 13 nearest); 690 CPU-s, 6 min 5 s |
| CE13 | `signoff sim signoff/ebb_quad.toml ctle --corner tt,ss,ff --at res_scale=0.8,1.2 --at cap_scale=0.9,1.1 --at vdd=0.665,0.735 --at temp=0,105 -j 2 --out build/sim/CE13` (X17's sweep, docs/runs.md, on ctle v4 and this bench) | 48 of 48 runs measured (X17: 44); largest AC gain over DC at any code or level 10.05 dB at 4.80 GHz (ff, res_scale 1.2, cap_scale 1.1, 0 C, 0.735 V); at ff, res_scale 1.2, cap_scale 0.9, 105 C, 0.735 V slin's noise peaks at 4.47 GHz at 515 nV/rtHz (28.4 mV rms) and code 1's gain ripples there (8.18 dB at 4 GHz, 7.11 at 5, 7.43 at 8): lightly damped, not resonant as v3's 19.6 dB; peaking codes 0 / 1 / 2 / 3: 5.03 .. 9.95 / 4.27 .. 8.99 / 3.82 .. 8.41 / 3.30 .. 7.72 dB, some code within 3 .. 8 dB at all 48 (3 .. 6 dB at 34); code 1 above 8 dB at 6 (ff with res_scale 1.2 at 5 of them, tt at 1.1 / 1.2 / 0 C / 0.735 V); DC gain -0.60 .. +2.51 dB (below -0.5 dB at ss with res_scale 0.8, 105 C, 0.665 V, both cap_scales); a level's DC gain below 0 dB at 34 (levels -1.36 .. +1.80 / -0.60 .. +2.51 / -4.23 .. +1.68 dB at pad 0 / 150 / 300 mV); RLM 0.865 .. 0.985; power 469 .. 1167 uW (above 1000 at res_scale 0.8, 105 C, 0.735 V at each process); level spread 0.61 .. 3.49 dB (12 above 2.5); kick 10.2 .. 17.5 mV; noise 6.5 .. 28.4 mV; the ff corner's own run (res_scale 0.8, cap_scale 0.9, 0 C, 0.735 V): the header's ff column (peaking 5.52 dB, DC 1.98 dB, RLM 0.975, 904 uW, spread 1.24 dB, noise 12.6 mV; levels +1.54, 4.30, 15.6, 19.3 / +1.98, 5.52, 31.6, 9.8 / +1.00, 5.55, 34.4, 9.2; codes 6.51 / 5.52 / 4.94 / 4.30 dB); 2,681 CPU-s, 22 min 54 s |
| CE16 | `patch -p1 --dry-run < tests/faults/fault_circuit.patch` on the worktree (the patch's context made again for ctle v4), then the patch applied in a copy of the worktree and `signoff sim signoff/ebb_quad.toml ctle --corner tt --out build/sim/CE16_fault_tt` there | the patch applies; ctle_peaking missed: 0.639 dB at tt (3 .. 8): fault_circuit is caught on the final block and bench; 63.6 CPU-s |
| CE17 | `python3 -m pytest -q tests` | 696 passed in 120 s |

Not met, with the runs above (docs/failures.md, "The receive equaliser for the slow corner"):
the 0 dB of DC gain at every level (ss's top level -2.01 dB, CE15), the 2 mV of noise that the
model assumes (10.4, 9.7, 12.6 mV at tt, ss, ff), the loop's damping at ff with res_scale 1.2,
105 C, 0.735 V (CE13), and the lane's 0.30 UI at ss on the model's codes (0.223 UI, CE12; its
40 mV is met there at 57.0 mV). The lane bench's own training on this block (`signoff sim ...
lane --corner ss`) was not run here.

## The receive stage at each level (2026-12-20)
The model's receive stage follows the pad's level (model/rx.py, model/ctle_levels.py; docs/logic_model.md,
"The model"), on the ctle of main at commit eff9647 (before the equaliser's redesign). Runs ML*, from a
branch of the change; each `signoff sim` ran in a copy of the branch's
commit named (`git archive` into /tmp with build/kit and build/logic_bin beside it), so that edits
in the worktree did not reach a running bench (ML1 ran in the worktree itself, see below). The
machine was shared with other runs: load average 10 to 21 throughout, so CPU seconds run
high. Commands from the copy's root.

### Runs
| run | command | code | figures | CPU, wall |
|---|---|---|---|---|
| ML1 | `signoff sim signoff/ebb_quad.toml lane --corner ss --out build/sim/ML1_lane_ss` | eff9647 with rx.py edited during the run | the transistor lane at the training's codes of the model before this work (level 2/3, de-emphasis 1, PI 62, thresholds 22 12 5 / 22 13 7, peaking 2; C3L14's and L21's): 0 errors, subeye 39.7555 mV, 0 UI; the bench then failed (exit 1: `CtleCode` has no `levels`: rx.py had been edited under it). Its agreement, run again afterwards by benches/lane.py's agreement() of commit eff9647 on its params.json and lane_summary.json (build/ml/agree.py, not committed): agree_height_pct 11.7374, agree_width_pct 4.4066 (C3L14's to the digit) | 1,196.6 CPU-s (user 1,188.6 + system 8.0), 12:49; cpu_char_s 253.2 (ctle part 26.6), cpu_train_s 28.9 |
| ML2 | `signoff sim signoff/ebb_quad.toml lane --corner ss --out build/sim/ML2_lane_ss` | ff88232 | trained: level 2/4, de-emphasis 1, PI 0, thresholds 25 13 5 / 25 12 6, peaking 2; 0 errors of 144; subeye_height_mv 40.2456, subeye_width_ui 0; agree_height_pct 15.3333 (model 34.07 mV, lane 40.25), agree_width_pct 8.94295 (0.3947 / 0.4335 UI); rlm_trained 0.991719, rlm_0db 0.989111, energy_pj_bit 0.663369; landing (the definition of the bench as it stands, from its data by build/ml/landing.py, not committed: the bench's own printed lines were of an earlier definition, the thresholds read at each sub-eye's own centre phase, -12.59 mV / -5.14 codes): landing_pi_ps -4.50, landing_pi_codes -1.15, landing_threshold_mv 17.02, landing_threshold_codes 6.93 (ck's high slicer: 274.4 mV against 291.4 mV) | 1,292.7 CPU-s (1,262.6 + 30.1), 16:47; cpu_char_s 293.1 (ctle part 52.6), cpu_train_s 46.4, segments 456.6 + 479.0 |
| ML4 | `signoff sim signoff/ebb_quad.toml lane --corner tt --out build/sim/ML4_lane_tt` | 841be6a | trained: level 2/4, de-emphasis 0, PI 3, thresholds 14 13 12 / 14 13 13, peaking 2; 0 errors; subeye_height_mv 66.8199, subeye_width_ui 0.241001; agree_height_pct 0.574375 (67.20 / 66.82 mV), agree_width_pct 5.13611 (0.4521 / 0.4765 UI); rlm_trained 0.966119; landing_pi_ps -10.79, landing_pi_codes -2.76, landing_threshold_mv 15.02, landing_threshold_codes 5.82 (the high slicer, 306.9 mV against its centre at the instant) | 1,133.8 CPU-s (1,125.6 + 8.2), 10:49; cpu_char_s 283.1 (ctle part 49.0), cpu_train_s 45.7 |
| ML3 | `signoff sim signoff/ebb_quad.toml model --corner ss --out build/sim/ML3_model_ss` | 841be6a | stopped by hand in its margins (about 5 minutes in them): the error rate's first level-following chain bounded each transition's term by itself, a 4.1 V window for 0.47 V, 23 s a block of phases (docs/failures.md); no figure | - |
| ML5 | `signoff sim signoff/ebb_quad.toml model --corner ss --out build/sim/ML5_model_ss` | cae200b | margin_ui 0, margin_linear_ui 0; train_word_clocks 45,974; pi_code_error 1, threshold_code_error 2; offsets 37.42 mV before, 1.29 after; 8 lanes done. At wire_wck_scale 2.0: margin_ui 0, margin_linear_ui 0, 46,094 word clocks, errors 0 / 1 | 677.6 CPU-s (619.4 + 58.1), 3:21 (load about 9); cpu_char_s 213.4 (ctle part 36.6), cpu_train_s 35.4 |
| ML6 | `signoff sim signoff/ebb_quad.toml model --corner tt --out build/sim/ML6_model_tt` | cae200b | margin_ui 0.0143782 (lane 5, slicer 3), margin_linear_ui 0; train_word_clocks 46,070; pi_code_error 1, threshold_code_error 1; offsets 23.23 / 1.29 mV; 8 lanes done. At 2.0: margin_ui 0.0205175, 45,956 word clocks, errors 1 / 1. Its low level's fall steps at codes 2 and 3 rang through 0.5 within 1 ps (0.99 and 0.60 ps: the fit's start not determined; also in ML4's), so its figures stand for that fit | 885.2 CPU-s (792.1 + 93.1), 4:15; cpu_char_s 239.1 (ctle part 35.9), cpu_train_s 35.1 |
| ML7, ML8 | the model bench and the lane bench at ff (`--out build/sim/ML7_model_ff`, `ML8_lane_ff`) | cae200b | both refused by the characterisation: the low level's rise step at code 3 lay 0.053 from the middle step's at 369 ps (the tolerance then 0.05); no figure | 536.8 CPU-s, 2:18 and 275.1 CPU-s, 1:46 |
| ML9 | `signoff sim signoff/ebb_quad.toml lane --corner ff --out build/sim/ML9_lane_ff` | 667e893 (the fit's smoothing 16 times) | trained: level 2/3, de-emphasis 1, PI 1, thresholds 20 13 10 / 19 12 10, peaking 1 (L21's at ff: de-emphasis 0, PI 0, thresholds 15 13 11 / 16 13 12, peaking 2); 0 errors; subeye_height_mv 63.0009, **subeye_width_ui 0.191141** (78.28 mV, 0.4244 UI at L21's codes: the codes that this model trains leave the ff lane below the 0.30 UI that it met); agree_height_pct 3.37816 (60.87 / 63.00 mV), agree_width_pct 3.49219 (0.5524 / 0.5338 UI); rlm_trained 0.939992; landing_pi_ps -12.57 (-3.22 codes, ckb; without the 10.35 ps aperture, as the lane report reads it, -2.2 ps, and ck +0.6 ps), landing_threshold_mv -8.52 (-3.14 codes) | 1,440.6 CPU-s (1,431.5 + 9.1), 12:58; cpu_char_s 307.5 (ctle part 53.3), cpu_train_s 44.5 |
| ML10 | `signoff sim signoff/ebb_quad.toml model --corner ff --out build/sim/ML10_model_ff` | 667e893 | **margin_ui 0** (lane 7, slicer 0; 0.0580488 in Z7), margin_linear_ui 0; train_word_clocks 45,839; pi_code_error 1, threshold_code_error 1; offsets 24.52 / 1.29 mV; 8 lanes done. At 2.0: margin_ui 0 (0.0627028 in Z7), 45,944 word clocks, errors 1 / 2 | 1,033.9 CPU-s (905.7 + 128.2), 4:34; cpu_char_s 244.6 (ctle part 43.9), cpu_train_s 35.4 |
| ML11 | `signoff sim signoff/ebb_quad.toml model --corner tt --out build/sim/ML11_model_tt` | 667e893 | margin_ui 0.015298 (lane 7, slicer 0; 0.051227 in Z7), margin_linear_ui 0; train_word_clocks 46,127; pi_code_error 1, threshold_code_error 1; offsets 23.23 / 1.29 mV; 8 lanes done. At 2.0: margin_ui 0.0270533 (0.0430549), 45,944 word clocks, errors 1 / 1 | 940.3 CPU-s (841.0 + 99.4), 4:27.98; cpu_char_s 243.8, cpu_train_s 41.6 |
| ML12 | `signoff sim signoff/ebb_quad.toml lane --corner tt --out build/sim/ML12_lane_tt` | 667e893 | trained: level 2/3, de-emphasis 0, PI 3, thresholds 14 13 12 / 14 12 13, peaking 2; 0 errors; subeye_height_mv 66.0078, subeye_width_ui 0.245017; agree_height_pct 1.65062 (64.92 / 66.01 mV), agree_width_pct 6.19011 (0.4485 / 0.4780 UI); rlm_trained 0.960642; landing_pi_ps -8.89 (-2.28 codes; without the 14.1 ps aperture +5.2 ps, ck), landing_threshold_mv 14.53 (5.63 codes: the high slicer, 306.9 mV) | 1,056.7 CPU-s (1,049.8 + 6.9), 9:09; cpu_char_s 209.7 (ctle part 40.1), cpu_train_s 39.7 |
| ML13 | `signoff sim signoff/ebb_quad.toml model --corner ss --out build/sim/ML13_model_ss` | 667e893 | margin_ui 0, margin_linear_ui 0; train_word_clocks 45,974; pi_code_error 1, threshold_code_error 2; offsets 37.42 / 1.29 mV; 8 lanes done. At 2.0: margin_ui 0, 46,070 word clocks, errors 0 / 2 (ML5's but for the 2.0 run's word clocks and threshold error) | 832.6 CPU-s (765.2 + 67.4), 3:36; cpu_char_s 265.5, cpu_train_s 36.0 |

### The level steps: the design runs behind the method (on ML1's ss lane)
`build/ml/levels_run.py` (not committed): the level part alone (`ctle_levels.level_stage` after
`ctle_code_nodes`) on ML1's header and cells at ss, each variant's steps put into ML1's
params.json beside its middle steps; then benches/lane.py's agreement() on ML1's transistor lane
at ML1's codes (build/ml/agree.py), and the slicer input at every PRBS symbol's own eye centre,
model against transistors (build/ml/samples.py; neither committed). What was compared is the
form's fit to one transistor lane; the variant kept is the one whose steps are small-signal
steps (20 mV at the pad) under edges like the lane's pad (slow: the DRAM pad's step runs 723 ps
from 10 to 90 %, 255 ps from 20 to 80 % at ss), and its cost:
| variant | levels (pad, ss) | agree height / width on ML1 | rms at the eye centres | mean error, level 0 after a fall from 3 / level 3 after a rise from 0 | level part, CPU-s (4 codes) |
|---|---|---|---|---|---|
| the middle step alone (ML1's model) | 131 .. 196 mV | 11.74 / 4.41 % | 9.36 mV | -15.9 / -14.2 mV | - |
| 40 mV steps, 25 ps edges, levels at the step's lower pad level | 0, 131, 273 mV | 27.52 / 21.51 % | 6.30 mV | -6.4 / -11.3 mV | 24.1 |
| steps between neighbouring PAM4 levels, 25 ps edges | 0 .. 98, 180 .. 273 mV | 37.71 / 100 % (closed) | 8.82 mV | +12.6 / -6.8 mV | 21.7 |
| 20 mV, 25 ps edges | 0 .. 22, 273 .. 295 mV | 19.00 / 23.19 % | 6.20 mV | -6.8 / -11.9 mV | not run alone (the next row's run without its 55 mV level) |
| 20 mV, 25 ps edges, a fourth level | the same and 55 .. 76 mV | 16.13 / 16.68 % | 6.33 mV | -8.1 / -11.1 mV | 32.8 |
| **20 mV, 80 ps edges (kept)** | 0 .. 22, 273 .. 295 mV | **16.29 / 14.91 %** (the fit's smoothing as committed at the end, 16 times the ctle part's: 16.83 / 15.66 %) | 7.19 mV (7.10) | -10.2 / -13.4 mV (-9.9 / -13.3) | 19.9 |
| the kept steps in a time-domain form (not built) | | 4.24 / 8.53 % | 7.45 mV | -15.1 / -2.3 mV | |
At ss, code 2, the small-signal steps' 50 % points (the kept variant): 41.5 ps rising out of the
pad at 0 V, 39.2 ps falling back, 26.6 ps for the middle step, 23.0 and 23.9 ps at 273 mV (the AC
table of ctle v3 at ss: 31 / 18 / 17 ps 10-90 % at code 3). The 40 mV steps at the bottom were not
small signals (their rise and fall there differed by 8 ps in their 50 % points), the steps
between PAM4 levels under 25 ps edges still less so (the fall into 0 V cut, a model level 0
17 mV above the lane's after falls); under 80 ps edges the fit needed the smoothing held at the
ctle part's (scaled by the slower edge's increments it fell 3.2-fold and a fall step crossed
0.5 at 0.8 ps, code 3) and each step held at 0 at its start; at the ctle part's smoothing the
low level's fall still rang through 0.5 within 2 ps at tt (codes 2, 3: ML4, ML6) and at ff
(code 3: ML7), and the smoothing went to 16 times it (ML9 on; the refitted steps of ML2, ML6 and
ML7's data at 16 and 64 times within 0.6 ps of each other in every 50 % point). The time-domain form (each
increment of the model's own pad waveform through the step of the pad's level at that instant,
the curve applied to the waveform: build/ml/ltv.py, not committed) agreed best, but it is not a
superposition of steps a symbol, which the bit-by-bit model, the eye centre and the error rate
are built on; the same form with the middle step alone gave 19.05 / 9.44 % (10.37 mV rms).

### Cost
The level part: one deck a code (an operating point from the code's nodesets and two 0.95 ns
transients at a 2 ps largest step), the fits dense on one BLAS thread. 19.9 to 24.1 CPU-s for
the four codes at ss in the scratch runs (load 16 to 21); in the benches the ctle part took
52.6 (ML2, ss), 49.0 (ML4, tt), 53.3 (ML9, ff) at loads of 16 to 21 against ML1's 26.6 at 12,
and 36.6 (ML5, ss), 43.9 (ML10, ff), 40.5 (ML11, tt), 40.1 (ML12, tt), 42.1 CPU-s (ML13, ss) at
loads of 7 to 14 against 25.0 (C3K32, ff) and 29.6 (C3K26, tt) before this work at 4 and 8:
about 11 to 26 CPU-s more a corner, above the 15 CPU-s meant for it. Tried for it: windows of 350 ps (0.75 ns transients): the low
level's fall at code 0 had not settled (its step 0.11 from the middle step's at 349 ps) and was
refused; one window for both edges of a level with the middle step's tail past 400 ps: the fit
was not determined (a step at 400 ps 0.25 from the middle's). The training (the RTL on the
Slice) took 46.4 and 45.7 CPU-s against 28.9: the Slice's word() ran 0.263 ms a call against
0.119 and run() 0.065 ms a word against 0.027 (3000 and 20000 words on the synthetic file, one
BLAS thread, build/ml/speed.py, not committed): its cursors are six sets a code. The error
rate's chain (model/ser.py) on a level-following stage: 1.2 s a block of 32 phases against
0.39 s (the one-step chain's) on ML1's ss file at code 2.

### Before and after
The model before: CI run Z7 (Z8 the same figures) for the model bench, C3L12 .. C3L14 (L21's
trained codes) for the lanes, ML1 for ss's landing. After: the runs above (tt's lane ML12 and
ss's model bench ML13 on the fit as committed at the end; ML2, ML4, ML5, ML6 on the fit before
its smoothing went to 16 times, whose ss steps lie within 0.6 ps of the final ones' in every
50 % point and whose tt low-level falls at codes 2 and 3 did not).
| figure | before tt / ss / ff | after tt / ss / ff |
|---|---|---|
| agree_height_pct | 5.50 / 11.74 / 14.27 | 1.65 (ML12) / 15.33 (ML2) / 3.38 (ML9) |
| agree_width_pct | 18.31 / 4.41 / 6.86 | 6.19 / 8.94 / 3.49 |
| lane trained codes (level, de-emphasis, PI, thresholds, peaking) | L21's: 1/3, 1, 1, 16 12 10 / 16 13 10, 1 / 2/3, 1, 62, 22 12 5 / 22 13 7, 2 / 2/3, 0, 0, 15 13 11 / 16 13 12, 2 | 2/3, 0, 3, 14 13 12 / 14 12 13, 2 / 2/4, 1, 0, 25 13 5 / 25 12 6, 2 / 2/3, 1, 1, 20 13 10 / 19 12 10, 1 |
| subeye_height_mv, subeye_width_ui | 55.28, 0.242 / 39.76, 0 / 78.28, 0.424 | 66.01, 0.245 / 40.25, 0 / 63.00, **0.191** |
| landing_pi_ps (codes) | - / +2.97 (0.76) (ML1) / - | -8.89 (-2.28) / -4.50 (-1.15) / -12.57 (-3.22) |
| landing_threshold_mv (codes) | - / 15.80 (6.43) (ML1) / - | 14.53 (5.63) / 17.02 (6.93) / -8.52 (-3.14) |
| margin_ui | 0.0512 / 0 / 0.0580 | 0.0153 (ML11) / 0 (ML13) / 0 (ML10) |
| margin_wire2x | 0.0431 / 0 / 0.0627 | 0.0271 / 0 / 0 |
| pi_code_error, threshold_code_error | 1, 1 / 1, 2 / 1, 1 | 1, 1 / 1, 2 / 1, 1 |
The margins fall with the codes that the training now chooses, not with the error rate's new
chain: at ML11's and ML10's trained codes (peaking 1 on the worst lanes) the same Slice with
every level step replaced by the middle step gives 0 UI on lanes 7 and 0 at tt and at ff,
where the level-following model gives 0.0153 and 0.0412 UI at tt, 0 and 0.0689 at ff
(build/ml/margin_check.py, not committed).

Not met: the landing figures within 2 PI codes and 1 threshold code at every corner (PI -2.28 /
-1.15 / -3.22 codes, thresholds 5.63 / 6.93 / -3.14 codes at tt / ss / ff); the level part's
cost of 15 CPU-s a corner (about 11 to 26 more); the ff lane's subeye_width on the codes that
this model trains (0.191 UI); the model bench's margins at tt and ff (their codes). Held: the
agreement rows at every corner (1.65 / 15.33 / 3.38 % on height, 6.19 / 8.94 / 3.49 % on width),
with less margin at ss than the middle step alone gave there (11.74 / 4.41 %).

## Integration of the slow corner's equaliser (2026-12-20)
The receive equaliser ctle v4 ("The receive equaliser for the slow corner (2026-12-20)"), the
model's level-following receive stage ("The receive stage at each level (2026-12-20)"), the
split characterisation and the cheaper parts, merged. Each run is `signoff sim
signoff/ebb_quad.toml BENCH --corner C --out build/sim/ID` in a worktree of the merge (LV_*: main
with ctle v4 and the one-step model, commit 878426c; IL_*, IM_*: the merge with the
level-following stage, commit afac51d), six benches side by side on the 8 cores (load 13 .. 19).
| run | bench, corner | figures |
|---|---|---|
| LV_tt | lane tt, ctle v4, the one-step model | trained level 2/3, de-emphasis 0, peaking 1, PI 30; 0 errors of 144; subeye 75.2 mV, 0.434 UI; rlm_trained 0.961, rlm_0db 0.961; energy 0.906 pJ/bit; agree_height **20.25 %** (missed), agree_width 14.2 %; 983.7 CPU-s |
| LV_ff | lane ff, the same | no figure: segment B's transient operating point failed at 10 and at 5 ps ("timestep too small; trouble with node q0"); the same deck with `.options rshunt=1e12` converged (by hand, /tmp/optest), so the lane deck now carries it (benches/lane_deck.py) |
| IL_tt | lane tt, ctle v4, level-following model | trained 2/3, de-emphasis 0, peaking 1, PI 63; 0 errors; subeye **73.2 mV, 0.453 UI**; rlm 0.961 / 0.961; energy 0.906; agree 13.5 / 7.29 %; landing: PI 2.16 codes (8.4 ps) early, a threshold 3.86 codes (9.96 mV) off; cpu_char_s 245.9, cpu_train_s 38.6, segments 369.4 + 402.1 s |
| IL_ss | lane ss | trained 2/4, de-emphasis 0, peaking 0, PI 29; 0 errors; subeye **58.2 mV**, 0.217 UI (missed); rlm 0.988 / 0.989; energy 0.662; agree 1.40 / 6.11 %; landing 3.27 codes (12.8 ps) early, 5.58 codes (13.7 mV); segments 335.7 + 344.9 s |
| IL_ff | lane ff (with rshunt) | trained 2/3, de-emphasis 0, peaking 0, PI 63; 0 errors; subeye **82.5 mV, 0.534 UI**; rlm 0.931 / 0.931; energy 1.252; agree 4.98 / 3.01 %; landing 4.03 codes (15.8 ps) early, 2.94 codes (7.97 mV); segments 402.0 + 426.6 s |
| IM_tt | model tt (at wire_wck_scale 1 and 2) | margin_ui 0.0901 (2x 0.0990), margin_linear_ui 0.0476; 46,040 word clocks; pi_code_error 1, threshold_code_error 1; offset_before 16.8 mV; cpu_char_s 247.6, cpu_train_s 34.5 |
| IM_ss | model ss | margin_ui 0.0269 (2x 0.0281), linear 0.0024; 45,839; errors 1 / 1; 25.8 mV |
| IM_ff | model ff | margin_ui **0.1297** (2x 0.1181), linear 0; 45,983; errors 1 / 1; 19.4 mV |
The committed model/params/{tt,ss,ff}.json are written again by `make characterise CORNER=C`
(the characterisation bench, runs CH_tt, CH_ss, CH_ff of this date) on this merge; they hold the
level steps.
| CH_tt, CH_ss, CH_ff | `make characterise CORNER=C` (C = tt, ss, ff, side by side), on commit 7a5eb5b with the uncommitted edits of tests, signoff/pending and docs/runs.md only (the generator line says "with uncommitted changes") | model/params/C.json: equal to IM_C's parameter files past their generator and run lines |
| ILG | `signoff sim signoff/ebb_quad.toml logic --corner tt --out build/sim/ILG` in the merge's worktree, on IM_*'s parameter files (equal to CH_*'s) | failures 0, cases 9 (train_ss passes: its threshold error within its case's 1 code) |

## The CI run at the end of the slow corner's equaliser (2026-12-20)
| run | command | figures |
|---|---|---|
| Z9 | `d=$(mktemp -d) && git clone . $d/c && cd $d/c && /usr/bin/time -v bash .ci/run` on commit 2a1c99c (ctle v4, the level-following receive stage, the driver into the reference load, the cheaper PI readings and characterisation, fault_layout on its own test; the machine otherwise idle at the start) | exit 0, SIGNOFF OPEN: spec 35 of 40 items passed in 1,741 s (the specification's 35 rows less subeye_width at ss, margin at tt and ss and the three routed-layout rows, plus the equaliser's 5 own bounds), every miss on `signoff/pending`; faults 4 of 4 caught in 280 s (596 in Z7); 794 tests passed in 385 s beside signoff; **wall 34:28, 11,972.9 CPU-s (user 11,529.2 + system 443.7): 199.5 CPU-minutes**, against the budget of 150. Every lane and model figure equal to IL_* and IM_* of "Integration of the slow corner's equaliser"; pi dnl_lsb 0.2793 / 0.5482 / 0.2550, at 2x 0.3129 / 0.5535 / 0.2533; mismatch pi_dnl_lsb 0.532656 (PC20's), offset_sigma_mv 5.58152; deemph_off -0.0911 / -0.0976 / -0.0327 dB, deemph_max 9.274 / 8.777 / 9.366 dB (DE8 .. DE10's); logic failures 0 of 9 |
Each bench's CPU in Z9 (the benches' own counts: the lanes' and model runs' cpu_char_s,
cpu_train_s, cpu_lane_a_s, cpu_lane_b_s; the mismatch bench's cpu_s; the flow's cpu_flow_s; the
deck benches' ngspice elapsed time, above their CPU at CI's load of 11 to 19):
| bench | runs | CPU a run | in all | against Z7 |
|---|---|---|---|---|
| lane | tt, ss, ff | characterisation 239 .. 246 s, training 41 .. 42 s, segments 695 .. 840 s | 3,163 s (52.7 min) | about as Z7 (53): the characterisation's cheaper parts against its level steps, the training 12 s slower (the level-following Slice) |
| model | tt, ss, ff at 1x and 2x | characterisation 225 .. 240 s, training 40 .. 51 s, the margins not counted by the bench | 1,647 s without the margins | about 5 minutes above Z7 (the level steps, the slower Slice, the margins' 16-state chain) |
| mismatch | tt | 2,754 s of its ngspice runs | 45.9 min | 5 below Z7 (51) |
| flow | once | 645.8 s | 10.8 min | as Z7 |
| pi | 6 | 216 .. 293 s elapsed | at most 23.9 min | at most 27 in Z7 (elapsed, not CPU: 119 CPU-s a run on an idle core, PT1) |
| driver, ctle | 3 each | the driver four ngspice runs a corner (two codes into two loads); the ctle 57 .. 73 s elapsed | a few minutes | the driver about 20 % below Z7 (DE12 against DE13, side by side), the ctle about 5 % above (its three levels' AC and the noise) |
| faults | 4 (fault_layout's own test on the slip and on a clean copy) | - | 280 s of wall | 596 s of wall in Z7 (the flow bench rerun) |
| pytest | 794 tests | 391 CPU-s alone (355.4 + 35.6, 3:53, after Z9) | 6.5 min | about 4 minutes above Z5's (the level-following model's margin tests, 43 s the bathtub's) |
Not met: the CPU budget of 150 CPU-minutes: 199.5, against 188.7 and 209.7 in Z7 and Z8. The
cuts of this change (fault_layout on its own test, the driver's reference load, the mismatch
bench's geometric reading, the pi bench's step, the characterisation's DC sweep) are about 25
CPU-minutes at equal load; the level-following model and the new tests took back about 10, and
CI's load (11 to 19 on 8 cores, system time 444 s against Z7's 126) the rest. What remains
above the budget is what the specification's benches cost: three transistor lanes (53), the
20-seed mismatch bench (46), nine characterisations (about 36, six of them in the model bench),
six PI runs (at most 24), and the flow (11).

### A third attempt at the slow corner's width
| run | command | figures |
|---|---|---|
| A3 | `signoff sim build/att/att.toml lane_codes --corner ss --out build/sim/A3_ss` (a private configuration: `benches/lane.py --codes build/att/ss_codes.toml`, not committed: Z9's trained level 2/4, de-emphasis 0, peaking 0, with PI 26 as Z9's landing_pi_ps of -12.79 ps reads, and thresholds 18 13 13 / 18 13 13, the taps nearest the sub-eye centres by Z9's lane report) | 0 errors of 144; subeye_height_mv 58.11, **subeye_width_ui 0** (ck's low sub-eye 0 UI at +-15 mV; 0.387, 0.383 / 0.178, 0.321, 0.283 the others); rlm_trained 0.988; its report asks for ck 21.4 ps later (PI 31); 679.4 CPU-s, 5:47 |

### Where the model bench's CPU went (after Z9)
| run | command | CPU, wall | figures |
|---|---|---|---|
| MC_tt | `/usr/bin/time -v signoff sim signoff/ebb_quad.toml model --corner tt --out build/sim/MC_tt` (commit of the datasheet after Z9; both wire scales side by side; the machine otherwise idle) | 886.9 CPU-s (user 798.8 + system 88.1), 3:44 | margin_ui 0.0901364 / 0.098968 at 1x / 2x (Z9's); cpu_char_s 226.7 / 226.3, cpu_train_s 41.4 / 38.7: the rest, about 354 CPU-s for the two runs, is the margins and the bench's own start-up, against about 15 CPU-s for the two margins in Z7 |
The level-following error-rate chain (model/ser.py: sixteen states where a transition's step
depends on three symbols) costs about 170 CPU-s a model run where the four-state chain cost
about 8: about 16 CPU-minutes over the six model runs of a CI run, more than this change's cost
cuts gained. It is the first place to look for CI's budget (the chain's states, or the phases
it is evaluated at); not changed here.

### The CI run at the end (Z10)
| run | command | figures |
|---|---|---|
| Z10 | `d=$(mktemp -d) && git clone . $d/c && cd $d/c && /usr/bin/time -v bash .ci/run` on commit ca03777 (Z9's code with flow/run.py's shared set-up, docs and the wording of signoff/pending) | exit 0, SIGNOFF OPEN: spec 35 of 40 items in 1,892 s, faults 4 of 4 in 284 s, 794 tests passed in 381 s; **wall 36:55, 12,617.5 CPU-s (user 12,155.1 + system 462.4): 210.3 CPU-minutes**, against the budget of 150: not met (docs/runs.md above, each bench's CPU in Z9 and MC_tt) |

## Cheaper characterisation, second cut (2026-12-20)
The characterisation for the model (model/characterise/) at tt, ss and ff, made cheaper in the
ctle part (its level steps included) and in the layout of its worker processes; the other parts
untouched. Baseline: commit de760c0 (Z10's code, which made model/params/{tt,ss,ff}.json): an
export of it (`git archive`, with build/kit) beside this branch's worktree. CPU is user + system
of `/usr/bin/time -v` around the command, children included; the parts' own cpu_PART_s where
named; before and after were run side by side at one load (two runs at a time, each one ngspice
run at a time). Scratch scripts lived in build/ck/ (not committed): runpart.py (one part alone
on a run folder's header and cells), cmpparams.py and cmpctle.py (entry by entry), unrounded.py
(the ctle steps refitted unrounded from two runs' data files), spawncost.py (one worker's CPU),
train.py (the trainings and the model bench's figures of a parameter file).

### Where the CPU went (CK1, tt)
Parts: tx 18.5, step 53.7, xtalk 0.2, pi 58.3, ladder 0.3, slicer 17.9, vsel 2.5, ctle 35.2 CPU-s
(188.9 for the run). The ctle part: 33.3 CPU-s of ngspice and about 2 of Python (the fits: 1.27 s
in fit_stage_step, 0.84 s in ctle_levels.fit_directional, cProfile of CK2). Its decks: the
homotopy run (ctle_codes: 147 time points, 422 iterations of transient, 623 of its operating
point from ngspice's cold start, the only cold one; 1.6 CPU-s); four step decks (ctle_char_kK:
the DC sweep, 2,540 .. 2,559 iterations of a 2.4 ns transient at 1,219 time points, 3.3 .. 5.1
CPU-s each); four level decks (ctle_levels_kK: two 0.95 ns transients of 496 points each, 2,100 ..
2,147 iterations, 3.2 .. 4.3 CPU-s). Every transient runs at its largest step (2 ps) throughout,
about 1.4 ms an iteration (180 BSIM-CMG devices: the ctle's 54 and the six slicers' 126); a deck's
own cost besides (reading, set-up, the operating point from its nodesets, 18 iterations) is about
0.05 CPU-s (CK4). So what is not a transient at 2 ps is some
4 CPU-s of the 35, and the time that a transient runs is what costs: the step decks ran 150 ps of
rest before the rise's window and 50 ps after the fall's, which nothing reads.

### What changed
| change | cost | parameter file |
|---|---|---|
| the ctle part's step transient (ctle.CTLE_T_RISE, CTLE_T_FALL, CTLE_STOP): edges at 0.05 and 1.15 ns, stop at 2.2 ns, where they were at 0.2 and 1.3 ns and 2.4 ns; the windows (each 1.1 ns from 50 ps before its edge) unchanged, the rest check over the 50 ps before the rise | 1,119 against 1,219 time points and 200 fewer iterations a code: 19,248 against 20,048 iterations of the part at tt, 19,032 against 19,831 at ss, 19,098 against 19,898 at ff (-4.0 %) | the time grid after each edge is the same to 0.1 fs (CK3 against CK2), but ngspice's Newton iterations land on other answers within their tolerance: slin up to 15 nV apart at tt (code 0), at ss up to 16 nV at codes 0, 1, 3 and 0.30 uV at code 2 (150 ps after the rise, one iteration more); the fitted steps unrounded within 1.0e-6 of full scale at tt and ff and 2.6e-5 at ss (code 2), so at the file's 5 decimals: tt 39 of 3,600 middle-step samples by 1e-5 (and the level steps' rise and fall, spliced onto the middle step past their fits, 90 and 85 of 10,800), ss 222 by up to 3e-5 (479 and 477), ff 16 by 1e-5 (38 and 37); every other entry of the file equal (the curves, the level steps' pads and levels, every other part) |
| the fits' stage matrix (ctle.stage_matrix_dense, a Toeplitz matrix, for fit_stage_step, the residuals and ctle_levels.fit_directional) instead of a sparse one of a diagonal a sample turned dense | the fits 1.70 against 2.11 CPU-s a part at tt (CK3 against CK2) | the same matrix within 4e-16; the steps refitted on the baseline's own data within 2.5e-10, equal at the file's digits (tt and ss, every code) |
| the characterisation's workers (run._Side, in the lane and model benches at jobs 3: two a characterisation) start with OPENBLAS_NUM_THREADS=1 (run.WORKER_ENV), and the characterise bench's command too (benches/characterise.toml) | a worker running the ladder part: 0.46 .. 0.67 CPU-s against 1.70 .. 1.82 (CK5): numpy's and scipy's OpenBLAS each start a pool of one thread a core at import, whose threads spin while idle; `python3 -c "import model.characterise.run, scipy.sparse, scipy.linalg, model.ctle_levels"` 0.69 .. 0.76 against 2.14 .. 2.27 CPU-s (CK5) | nothing: every part runs on one BLAS thread anyway (ctle._OneBlasThread); which part runs where is unchanged (run.layout) |

### Runs
| run | command | CPU, wall, load | figures |
|---|---|---|---|
| CK1 | `signoff sim benches/characterise.toml characterise --corner tt --out build/sim/CK1` (commit de760c0) | 188.9 s (user 184.8 + system 4.1), 3:10, load 2 to 10 | the parameter file equal to model/params/tt.json past its generator and run lines; the parts and decks above |
| CK2 | `python3 -m cProfile build/ck/runpart.py build/sim/CK1/spec/characterise/tt build/ck/CK2 ctle` (the ctle part alone on CK1's header and cells, commit de760c0) | cpu_ctle_s 33.2 | the ctle entry equal to model/params/tt.json's |
| CK3 | CK2's command on this change (`build/ck/CK3`) | cpu_ctle_s 33.2 (another load: not a comparison) | ctle entry: 39 / 90 / 85 samples by 1e-5 as in the table; the unrounded middle steps against CK2's data: 2.4e-7, 2.8e-7, 9.7e-7, 9.1e-7 (codes 0 .. 3) |
| CK4 | ngspice by hand on CK1's ctle_char_k0.sp and a copy with `.options klu`, four pairs side by side | KLU 2.89 / 3.87 / 4.25 / 4.54 CPU-s, the default solver (Sparse 1.3) 2.59 / 3.42 / 4.00 / 4.42 | 2,560 against 2,559 iterations, slin within 0.46 uV. Not kept (no gain). Also by hand: CK1's ctle_levels_k0.sp cut to its code's alters and one op, 0.04 .. 0.06 CPU-s for the whole run (18 iterations): a deck's own cost |
| CK5 | `python3 build/ck/spawncost.py build/sim/CK1/spec/characterise/tt build/ck/spawn` (a _Side worker running the ladder part, three times each way, in turn) | 1.82 / 1.80 / 1.70 CPU-s with the machine's BLAS threads, 0.55 / 0.46 / 0.67 with WORKER_ENV | the part's own cpu_ladder_s 0.19 .. 0.29 either way; the import line of the table, twice each way: 2.27 / 2.14 CPU-s with the machine's threads, 0.76 / 0.69 with OPENBLAS_NUM_THREADS=1 |
| CK6, CK7 | `signoff sim benches/characterise.toml characterise --corner tt --out build/sim/ID`, in the baseline's export (CK6) and in this branch's worktree (CK7, the code of commit 230338d but for two comments; the characterise bench runs at jobs 1, no worker), side by side | CK6 192.5 s (187.9 + 4.6), 3:24; CK7 191.8 s (187.2 + 4.6), 3:25; load 3.3 to 6.7 | parts CK6 / CK7: tx 20.40 / 20.54, step 58.30 / 59.91, xtalk 0.24 / 0.16, pi 55.36 / 54.53, ladder 0.27 / 0.28, slicer 18.15 / 18.64, vsel 2.86 / 2.52, **ctle 34.65 / 32.85**; CK6's file equal to model/params/tt.json, CK7's as in the table |
| CK8, CK9 | the same at ss | CK8 152.5 s (148.2 + 4.2), 2:33; CK9 153.0 s (148.9 + 4.1), 2:33; load 4.9 to 5.7 | tx 17.23 / 17.71, step 41.73 / 41.80, xtalk 0.16 / 0.17, pi 39.92 / 41.68, ladder 0.27 / 0.27, slicer 15.53 / 16.29, vsel 2.14 / 2.64, **ctle 33.23 / 30.26**; CK8's file equal to model/params/ss.json |
| CK10, CK11 | the same at ff | CK10 205.4 s (200.7 + 4.7), 3:28; CK11 196.4 s (191.7 + 4.7), 3:20; load 4.3 to 9.0 | tx 19.47 / 19.48, step 60.02 / 57.98, xtalk 0.27 / 0.29, pi 63.96 / 59.95, ladder 0.24 / 0.28, slicer 18.67 / 18.36, vsel 2.24 / 2.52, **ctle 37.98 / 35.19**; CK10's file equal to model/params/ff.json |
| CK12 | ngspice by hand on CK3's ctle_codes.sp with `.options noopiter` (common.OP_COLD) | 1.73 against 1.85 CPU-s | 1,011 against 1,045 iterations (its cold op 522 against 623, the transient 489 against 422), other nodesets for the code decks. Not kept |
| CK16, CK17, CK18 | `OPENBLAS_NUM_THREADS=1 python3 build/ck/train.py PARAMS build/ck/train/K_C` (`rtl/tb/logic/run.py --train PARAMS --ideal`, the lane bench's training; the same without --ideal, the model bench's; then benches/lane_model.py's model_figures at the 8 lanes' codes) on model/params/C.json (K old) and on CK7, CK9, CK11's files (K new), C = tt, ss, ff (CK16, CK17, CK18), two at a time after `make logic-bin` | 196 .. 208 CPU-s each | **the trained codes of all 8 lanes equal in both trainings at every corner**, and the word clocks. Ideal lane 0: tt 2/3, de-emphasis 0, PI 63, thresholds 14 14 13 / 13 14 13, peaking 1; ss 2/4, 0, 29, 15 12 10 / 14 11 11, 0; ff 2/3, 0, 63, 13 13 13 / 13 13 13, 0. The model's training: margin_ui old / new tt 0.0901364 / 0.0901369, ss 0.0268545 / 0.0268550, ff 0.1297468 / 0.1297459 (within 9.2e-7); margin_linear_ui tt 0.0475898 / 0.0475913, ss 0.00236253 equal, ff 0 equal; margin lane and slicer, offsets, word clocks (tt 46,040, ss 45,839, ff 45,983), pi_code_error and threshold_code_error equal |

### The parameter files written again
| run | command | CPU, wall, load | figures |
|---|---|---|---|
| CK13, CK14 | `make characterise CORNER=tt` and `CORNER=ss`, side by side, on commit 230338d | CK13 197.9 s (user 193.0 + system 4.8), 3:24; CK14 194.0 s (189.0 + 5.0), 3:20; load 6.1 to 8.3 (cpu_ctle_s 37.4 and 37.7 at that load) | model/params/tt.json and ss.json: equal to CK7's and CK9's files past their generator and run lines |
| CK15 | `make characterise CORNER=ff` on commit bb81dad (230338d's code and the files of CK13, CK14; a first run, started after CK14 with those two files not yet committed, was stopped: its generator line would have said "with uncommitted changes") | 185.5 s (180.5 + 5.1), 3:06, load 6.3 to 6.7 (cpu_ctle_s 31.5) | model/params/ff.json: equal to CK11's file past its generator and run lines |
| CK19 | `signoff sim signoff/ebb_quad.toml logic --corner tt --out build/sim/CK19` on the three files | 102.7 s (102.1 + 0.7), 1:42, load about 6 | logic_failures 0, logic_cases 9 (both rows met) |
| CK20 | `OPENBLAS_NUM_THREADS=1 python3 -m pytest -q -p no:cacheprovider tests/` on commit 5f040fd (with this section and a comment of run.py uncommitted) | 158.9 s (131.6 + 27.4), 2:42, load about 6 | 797 passed (794 in Z10 and this change's 3) |
| CK21 | `python3 build/ck/runall.py build/sim/CK1/spec/characterise/tt build/ck/CK21 2` (the whole characterisation at jobs 2 on CK1's header and cells: the pi, ladder, slicer and vsel parts in one worker started with WORKER_ENV, the rest in the main process), commit 0c8b4dc | 168.1 s (163.4 + 4.7), 1:37, load about 5 | the parameter file equal to model/params/tt.json (CK13's) past its generator and run lines; cpu_ctle_s 31.4 |

### What it is worth, and what is left
- The ctle part: 800 of about 19,900 ngspice iterations a characterisation (4.0 %) and 0.4 CPU-s
  of its Python's 2.1; side by side 1.8, 3.0 and 2.8 CPU-s less at tt, ss and ff (the pairs'
  noise is of that size: the untouched parts moved by up to 4 CPU-s between a pair's two runs).
  In the lane and model benches (jobs 3, two workers a characterisation) the workers' start
  costs about 2.4 CPU-s less on top (CK5): some 4 to 5 CPU-s of about 240 a characterisation,
  about 40 CPU-s (0.7 CPU-minutes) over the nine of a CI run, against the 50 CPU-minutes by
  which CI misses its budget (Z10).
- What the ctle part costs now is its transients at the 2 ps largest step (1,119 + 2 x 496 time
  points a code; about 30 CPU-s). Each way to run less of them moves the file beyond its digits
  or was refused before: a larger step (1 ps against 2 ps moved the stage's step by 2e-4: the
  part's own note), shorter windows or holds (the level part's 350 ps windows were refused:
  "The receive stage at each level (2026-12-20)", Cost), one transient for several levels (each
  level starts from its own operating point; settling from one to the next costs more than an
  op), fewer slicer loads (126 of the deck's 180 devices, but they are the stage's load).
- Not run: the lane and model benches on this change (the characterisation there at jobs 3,
  with the workers); the parameter files compared here are the characterise bench's (jobs 1),
  and CK16 .. CK18 are the two benches' trainings and the model bench's figures on them;
  `.ci/run`.
- Seen on the way, outside this change's files, for CI's budget: every Python process that
  imports numpy and scipy under the machine's default OpenBLAS threads spends about 1.4 CPU-s
  of spinning threads at import (CK5's import line), and a BLAS call outside
  ctle._OneBlasThread starts the pool again: the benches' own processes (benches/lane.py), the
  trainings (rtl/tb/logic/run.py), the model bench's margin workers (benches/lane_model.py,
  model/ser.py) and pytest run so. OPENBLAS_NUM_THREADS=1 in their commands (or in .ci/run)
  would stop it; what it is worth there was not measured.
- The model bench's two wire loads characterise the same blocks twice: only the pi and slicer
  parts' decks use wire_wck_scale (the PI cell's and the WCK buffer's wire loads, the aperture's
  clock wires); the tx, step, xtalk, ladder, vsel and ctle parts give the same entries at 1x and
  2x. Sharing them between the two runs would share results between runs, which the project's
  rules do not allow; left as it is.

## The trained codes against the transistor eye (2026-12-20)
Where the codes that the training finds on the model land on the transistor lane's eye, why,
and whether the slow corner's eye holds 0.30 UI of width at its centre at all. Lane runs are
`/usr/bin/time -v signoff sim CONFIG BENCH --corner C --out build/sim/ID` in the worktree of
branch `align` (commit de760c0, Z10's code, until cff7084), at most three cores of the 8 in use
by this work, the machine shared with other work (load 2.9 .. 8.1). CPU is user + system of the
whole command, children included. The hand-set runs use a private configuration,
build/att/att.toml (not committed): signoff/ebb_quad.toml plus a bench `lane_codes`,
`python3 benches/lane.py --codes build/att/ss_codes.toml`, and a bench `lane_2ps`,
`build/att/lane_2ps.py --codes build/att/ss_codes_al1.toml`, which runs benches/lane.py with
lane_deck.TSTEP set to 2 ps (RETRY_STEPS 1 ps).

### Runs
| run | command | CPU, wall, load | figures |
|---|---|---|---|
| AL1 | `signoff/ebb_quad.toml lane --corner ss` | 770.4 CPU-s, 6:40, 5.3 .. 5.0 | equal to IL_ss and CI run Z9 to the printed digit: trained 2/4, de-emphasis 0, peaking 0, PI 29, thresholds 15 12 10 / 14 11 11; 0 errors of 144; subeye_height 58.22 mV, **subeye_width 0.2173 UI** (ckb's high sub-eye; ck 0.368 0.376 0.411, ckb 0.247 0.289 0.217); agree 1.40 / 6.11 %; landing_pi_ps -12.79 (-3.27 codes), landing_threshold 13.68 mV (5.58 codes); cpu_char_s 186.6, cpu_train_s 20.8, segments 271.6 + 285.8 s |
| AL2 | `build/att/att.toml lane_codes --corner ss`: AL1's level 2/4, de-emphasis 0, peaking 0 with PI 28 (the middle of AL1's run of clock shifts at which all six transistor sub-eyes are open, 57.5 ps into the UI against AL1's instant of 63.3 ps) and each sub-eye's widest threshold code at +-15 mV on AL1's waveform (15 15 9 / 13 13 13) | 603.3 CPU-s, 5:15, 2.9 .. 6.1 | a fourth attempt at the slow corner's width on ctle v4: 0 errors; subeye_height 59.15 mV, **subeye_width 0.2738 UI** (ckb's low sub-eye; ck 0.365 0.434 0.385, ckb 0.274 0.332 0.301); rlm 0.988 / 0.989. On AL2's own waveform ckb's low sub-eye is at most 0.274 UI wide at any of its 32 threshold codes (0.263 on AL1's, PI 29): at PI 28 .. 29 no threshold gives that sub-eye 0.30 UI |
| AL3 | `signoff/ebb_quad.toml lane --corner tt` | 968.9 CPU-s, 8:17, 4.3 .. 7.4 | equal to IL_tt: trained 2/3, de-emphasis 0, peaking 1, PI 63; 0 errors; 73.24 mV, 0.4528 UI; agree 13.55 / 7.29 %; landing -8.44 ps (-2.16 codes), 9.96 mV (3.86 codes) |
| AL4 | `signoff/ebb_quad.toml lane --corner ff` | 935.5 CPU-s, 8:07, 6.0 .. 7.2 | equal to IL_ff: trained 2/3, de-emphasis 0, peaking 0, PI 63; 0 errors; 82.51 mV, 0.5336 UI; agree 4.98 / 3.01 %; landing -15.75 ps (-4.03 codes), 7.97 mV (2.94 codes) |
| AL5 | `build/att/att.toml lane_2ps --corner ss`: AL1's trained codes, the lane at a largest step of 2 ps | 1,041.6 CPU-s, 8:53, 6.9 .. 5.9 | 0 errors; 58.99 mV, 0.2246 UI; landing (benches/lane_landing.py on its data, AL1's aperture) -9.78 ps, 13.48 mV; the driver pad's edges within 0.4 ps of AL1's: the lane's step is not what moves its eye |
| AL7 | `build/att/att.toml lane_codes --corner ss`: level 2/4, de-emphasis 0, **peaking 2** (the model's widest sub-eyes at ss among peaking 0 .. 3: each sub-eye's widest threshold code on the model's slicer input of AL1's symbols, build/align/scan.py, 0.386 UI at the worst against 0.318 at peaking 0), PI 28 (the model's eye centre at peaking 2, PI 30, less the 2 codes by which AL1's transistor eye lay earlier), thresholds at the model's eye centre 18 12 9 / 18 12 9 | 566.3 CPU-s, 4:51, 2.4 .. 6.0 | a fifth attempt: 0 errors; subeye_height 55.74 mV, **subeye_width 0.2583 UI** (ckb's low sub-eye; ck 0.382 0.412 0.330, ckb 0.258 0.305 0.318); on AL7's own waveform ckb's low sub-eye is at most 0.258 UI at any code (the model: 0.395), its other five 0.382 .. 0.470 at their widest |
| AL6 | `signoff/ebb_quad.toml lane --corner ss` on commit cff7084 (the landing figure against the training's eye centre) | 754.4 CPU-s, 6:16, 3.0 .. 4.7 | every printed figure equal to AL1's to the printed digit (trained codes, 0 errors, 58.2189 mV, 0.217268 UI, agree 1.40442 / 6.11351 %, landing -12.7864 ps, 13.684 mV); its report and lane_summary.json: all six sub-eyes open for clock shifts -32.25 .. +20.25 ps, landing_pi_open_ps -6.00 (-1.536 codes) |

The landing figures' sign: landing_pi_ps is the eye centre less the sampling instant, so the
negative figures of IL_* and AL1, AL3, AL4 mean that the trained phase is **late** of the
transistor eye's centre by that figure's definition at every corner, not early; A3 moved the PI
3 codes earlier as that reading asked.

### What the PI landing measures, and the cause of its figure
benches/lane_landing.py takes each clock's eye centre as the mean of its three sub-eyes' peak
phases (measure.subeyes' centre_t: where each sub-eye opens most). The training centres the PI
on something else: the middle of the longest run of codes at which all six sub-eyes of the model
are open (docs/logic_model.md, "The model"; model.eye.centre). On the transistor eyes the two
differ by more than the aim: the sub-eyes slant, so their peaks lie early of the middle of
their open runs (AL1 at ss: ck's sub-eyes peak at 59, 53 and 39 ps into the UI, while all six
are open from 31 to 84 ps). landing_pi_open_ps (new, benches/lane_landing.py open_run; in the
lane report and lane_summary.json) measures the trained phase against the training's own
definition on the transistor eye: both clocks' instants moved together, a sub-eye open at a
shift when some tap of its window lies between its two sides.
| corner (run) | landing_pi_ps (mean of peaks) | landing_pi_open_ps (training's centre) | the six sub-eyes open, shifts |
|---|---|---|---|
| tt (AL3) | -8.44 ps, -2.16 codes | **-3.75 ps, -0.96 codes** | -39.75 .. +32.25 ps |
| ss (AL1) | -12.79 ps, -3.27 codes | **-6.00 ps, -1.54 codes** | -32.25 .. +20.25 ps |
| ff (AL4) | -15.75 ps, -4.03 codes | **+2.25 ps, +0.58 codes** | -37.5 .. +42.0 ps |
| ss (AL2, PI 28 by hand) | -6.72 ps, -1.72 codes | -2.88 ps, -0.74 codes | -29.5 .. +23.75 ps |
By the training's definition the trained PI is within 2 codes of the transistor eye's centre at
every corner (the figures at tt, ss and ff come from open_run on AL3's, AL1's and AL4's data;
AL6 is the bench itself printing it at ss). The rest, -6.0 / -3.75 / +2.25 ps, is the model's
eye against the transistors': by the same definition on the same symbols, codes and neighbour
(the model's noiseless slicer input from model.eye.lane_eye, folded as the lane), all six of the
model's sub-eyes are open over 38 .. 98 ps at ss (centre 68.0 ps) against the transistors' 31 ..
84 ps (57.5 ps), 27 .. 105 (66.0) against 25 .. 94 (59.5) at tt and 23 .. 106 (64.5) against
21 .. 99 (60.0) at ff: the transistor eye lies 4.5 to 10.5 ps earlier and closes earlier on its
right. The clocks are not it: ck's and ckb's crossings at the slicers agree with the PI part's
phases within 0.6 ps at every corner. What moves the model's eye (diagnostics on AL1's data and on
the characterisation's step deck at ss, scripts in build/align/, not committed):
- **The transmit path's rails have their own delays; the model has one full-scale step.** The
  characterisation's step deck (model/characterise/step.py at ss, codes 2/4) stepping 0 -> 1 (the
  LSB rail alone), 0 -> 2 (the MSB rail) and 0 -> 3 crosses 50 % at the driver pad 113.8, 123.0 and
  121.0 ps after the symbol's window (172 CPU-s for the three with the DC table). The lane agrees
  with the deck on the same transition (its linearity pattern's 0 -> 1 at 114.6 ps, 114.2 at
  2 ps), so the model, which gives every transition the full-scale step's 121 ps, puts the LSB
  rail's edges 6.4 .. 7.0 ps late and a 1 -> 2 (MSB up, LSB down) 2.0 .. 2.4 ps early at ss (3.9 ..
  4.6 and 3.4 ps at tt, 2.8 .. 3.3 and 3.1 ps at ff, AL3, AL4). Each rail through its own step (a
  prototype of the model's slicer input, the transition's change split between the rails by the
  pad's levels) moves the model's open run's centre at ss from 68.0 to 66.0 ps.
- **The receive stage's level-following form.** Each symbol's transition takes one step, the
  level steps weighted by the path's hat functions (model.rx.path_weights), whatever the time at
  which the pad passes each level; at ss the low level's step is 33 ps to 50 % against 22 ps in
  the middle. A time-varying form (each part of the pad's step through the level step where the
  pad is when it happens; a prototype, not the model) moves the centre from 68.0 to 64.0 ps at
  ss, 66.0 to 63.5 at tt and 64.5 to 62.0 at ff. The transistor stage rises faster still out of
  the low level: at ss a 2 after 0 0 stands 18 mV above the model's at the instant (ckb's high
  sub-eye's lower side).
- Not it: the lane's step (AL5 at 2 ps: the driver pad's edges within 0.4 ps, the landing
  -9.8 ps against -12.8, the open-run landing -6.1 against -6.0 ps); the step part's codes
  (the step at level code lsb 4 within 0.07 ps of lsb 3's at 50 %) or its idle (32 UI against 8:
  0.5 ps later at 50 %, though the DRAM pad's 80 % point came 32 ps earlier, 789 against 821 ps)
  or its step (4 ps against 2: within 0.14 ps at 50 %). Diagnostic decks of the step part: 139,
  116, 55 CPU-s.

### The threshold landing
The worst threshold at each corner, split (AL3, AL1, AL4; mV; positive: the threshold lies below
its transistor sub-eye's vertical centre at the slicer's instant):
| corner, slicer | landing | the lane's vth below the tap that the model gives its code | the transistors' sub-eye centre above the model's at the instant | the model's centre there above the tap |
|---|---|---|---|---|
| tt, 2 (ck high) | 9.96 | 2.72 | 6.56 | 0.67 |
| ss, 5 (ckb high) | 13.68 | 2.69 | 10.81 | 0.19 |
| ff, 5 (ckb high) | 7.97 | 2.39 | 6.28 | -0.70 |
- **The lane's thresholds are not where their codes put them.** The threshold path's operating
  point (lane_vth) gives each vth its tap (289.19 mV for code 10 of the high window at ss, the
  model's tap within 0.01 mV), but at the transient's t = 0, after the lane's OPTRAN, vth2 reads
  285.45 mV (3.7 mV low), and it rises back with the selector's time constant (34 ns at ss, 19 ..
  25 ns for the low and middle windows) by about 1 mV over the segment: the mean over the window
  is 2.4 .. 2.7 mV below the tap for the high windows, 0.9 .. 1.4 mV for the middle, -0.3 .. +0.1
  mV for the low ones, at every corner; at ss the ladder's own taps read 0.7 .. 1.3 mV low at the
  run's end.
  This is the lane bench's start (benches/lane_deck.py), not the design's steady state.
- **The transistors' sub-eye centres sit above the model's at the instant**, at every slicer of
  every corner (+2.0 .. +10.8 mV, mean +7.1 / +7.0 / +5.5 mV at ss / tt / ff). Part of it: the
  slicers' kickback onto slin, which the model leaves out (its slicers are ideal samplers, the
  ctle part holds them in reset): a prototype deck (ctle from the pad behind 50 ohm, slin with
  its six slicers clocked by ckdrv at AL1's thresholds, the pad held at AL1's four levels; a
  second run with the slicers in reset for the reference; 40 CPU-s at ss) reads slin at the
  instant +7.2 / +3.1 / -0.9 / -3.4 mV off its reset value on ck and +12.2 / +6.8 / +2.5 / -0.7 mV
  on ckb at levels 0 .. 3, a pulse of 10 .. 15 ps that peaks at the aperture, then a dip; on AL1's held
  symbols the same pulse, +4 .. +7 mV. Its pattern (largest at the low sub-eyes) is not the
  misses' (largest at the high ones): the rest is the waveform's, the stage's rises out of the
  low level and the rails' delays above.
- The model's centre at the lane's instant on the lane's own symbols lies within 0.7 mV of the
  tap for these three slicers (the training's judge, on the periodic PRBS7, puts every threshold
  within 1 code of the model's centre: threshold_code_error 1).

### Whether the slow corner's eye holds 0.30 UI at its centre
No code tried does. On AL1's waveform (PI 29) ckb's low sub-eye is at most 0.263 UI wide at
+-15 mV at any of its 32 threshold codes; AL2 (PI 28, each sub-eye's widest code) measured
0.274 UI, the best figure at ss on ctle v4 (the others: CE12 0.223, IL_ss and Z9 0.217, A3 0,
AL5 0.225). On AL2's waveform ck's sub-eyes reach 0.385 .. 0.437 UI at their widest codes, ckb's 0.274 .. 0.349:
what holds the row is ckb's low sub-eye at ss, on whatever code, not the training's placement.
At peaking 2 (AL7) the other five sub-eyes widen (0.382 .. 0.470 UI at their widest codes) and
ckb's low one does not (0.258 UI), where the model gives it 0.395 UI. On AL2's waveform at ckb's
widest code (13, 107.8 mV) the sub-eye's upper side (the lowest sample of the symbols above
level 0) clears the threshold by up to 40 mV, its lower side (the highest sample of level 0) by
at most 27.7 mV, flat at 19 .. 25 mV over 55 .. 65 ps, where ckb's slicers evaluate (crossing
40.4 ps plus 15 .. 25 ps): level 0 is reached late (the receive stage's fall into its low level,
30.6 ps to 50 % at ss against 19.9 ps at the high level) and is lifted at the instant by the
kickback, which the prototype deck reads largest on ckb at level 0 (+12.2 mV against ck's
+7.2 mV). The miss at ss is the receive path's low sub-eye on ckb, the receive stage's low-level
settling and ckb's slicers' kickback, which the model has neither of.

### What would move the rest, and where it belongs
Prototypes on AL1's data (build/align/, not committed; each the model's noiseless slicer input on
AL1's symbols, codes and neighbour, folded as the lane; the transistors' open run 31 .. 84 ps,
centre 57.5 ps; ckb's high sub-eye's centre at the instant 302.6 mV):
| the model's slicer input | six sub-eyes open | centre | ckb high's centre at the instant |
|---|---|---|---|
| as it is (path-weighted level steps, one full-scale pad step) | 38 .. 98 ps | 68.0 ps | 291.8 mV |
| each rail through its own pad step | 37 .. 95 | 66.0 | 290.4 |
| the time-varying level-following form | 33 .. 95 | 64.0 | 294.1 |
| both | 34 .. 93 | 63.5 | 291.9 |
| every transition through the middle level's step | 30 .. 95 | 62.5 | 296.6 |
| every transition through the high level's step | 26 .. 92 | 59.0 | 292.5 |
No form of the receive stage that the level steps allow brings both the eye's timing and its
high sub-eyes' centres to the transistors': the transistor stage's large rises out of its low
level are faster than its small-signal steps at any level say. The changes, each outside this
work's files:
- the receive stage's step for large transitions (model/characterise/ctle.py, model/ctle_levels.py
  and the error-rate chain model/ser.py, which all take the level steps' form);
- each transmit rail through its own step (the step part, model/tx.py, model/eye.py,
  model/slice.py and model/ser.py: the rails' delays differ by 9.2 ps at ss);
- the lane's thresholds from their steady state (benches/lane_deck.py: the thresholds start 3.7 mV
  low after the transient operating point and recover over tens of ns);
- the slicers' kickback onto slin (a part of its own at the corner: the ctle with six clocked
  slicers, the prototype above), for the threshold at each level.

## Cheaper margins and tests (2026-12-20)
The model bench's margins (model/ser.py, the level-following chain of sixteen states) and the
pytest suite, made cheaper with the same figures. Runs in the worktree of this change (branch
margins, from commit de760c0), one core (two while a model bench ran), the machine shared with
other runs (load averages as given; a CPU second costs more under load, so every before/after
pair below ran side by side or right after each other). "Before" is commit de760c0 (the margins:
a copy of its model/ in the run folder; the tests: a copy of its tree); "all fields equal" means
every field of ser.margin's result (margin_ui, lane, slicer, side and each lane's margin_ui,
slicer, side and all 12 per-slicer distances), compared as the floats' hex strings.

### What changed
| part | change | figures |
|---|---|---|
| the level-following chain (`LevelDistribution._chain_levelled`) | the frequencies in blocks of 256 (KCHUNK), the powers z^k of each cursor's factors carried from block to block (the same cumulative products, in the same order, as one cumprod along all K), each block's arrays a few MB where the whole K wrote and read arrays of up to 200 MB a step (their page faults were a quarter of the margins' CPU, system time); a cursor whose terms are all exactly 0 (precursors before the step's start) has the factor exp(0) at every power, so its powers are not accumulated | F equal to the whole-K recursion to the last bit (a new test on the tt parameter file's first phases; blocks of 3 and 8 phases, KCHUNK larger than K) |
| the blocks of phases and the search's windows | blocks of 8 phases (CHUNK, 32 before) and windows that grow by 0.02 UI (REACH_STEP_UI, 0.1 before): at tt 832 phases built (992 before), where the crossings and the jitter kernel's reach need about 780; each phase's error rate found once a search, however often its window grows (it was found again for the whole window at each step); the crossing walk with numpy's searches (the same arithmetic; None rather than an index error where a walk to the right runs off the grid's end) | the whole grid's figures, as before (the lazy-search tests to the last bit) |
| not kept | the powers by real arithmetic over many rows at once (the same figures to the last bit, slower on this machine: 1.2 .. 1.4 s against 0.86 for a block's old cursors); the crosstalk's powers along a last axis (equal, 0.16 s against 0.13); blocks of 64 .. 1,500 frequencies (the same figures, 0.36 .. 0.45 s a block of 8 phases, 256 the cheapest) | - |
| tests | `lane_bathtub` and `margin` take a cache (as `lane_margin` did): the bathtub test shares one distribution between its three calls (a skew moves the instants only), the worst-lane test between its two orders, the linear test between its two margins where the tables are equal to the bit; the level tests' enumeration takes a transition's weights for its 64 symbol triples once (the same reference to the bit); the lane segment and clock-energy tests write their files with one format a row (the same files, byte for byte); tests/conftest.py sets numpy's BLAS to one thread | every assertion as it was; one test more (795) |

Where the CPU of the level-following margin goes now (a profile of lane 5 at tt): the powers
z^k, 46 % (a cumulative product about 1,500 long for each of about 2,200 factors a phase: 6 to 7
ns a step, the latency of one complex product; numpy has no faster way to the same roundings),
the old cursors' four-state sums, 22 % (einsum), the products and sums of the sixteen states,
the rest. Any change of those roundings moves the margins by about 1e-6 UI (MG4), so the aim of
about 20 CPU-s for the two margins of a run is not met: 81 CPU-s at tt (MG11), 58 .. 98 at the
three corners (MG10). What would cut it further changes figures: the Fourier window (its width
L about 2 V, from bounds that add each cursor's worst case, sets K about 1,500; the levels' support
is a few hundred mV), or the powers' arithmetic; neither is done here.

### Runs
| run | command | CPU, wall, load | figures |
|---|---|---|---|
| MG1 | `/usr/bin/time -v signoff sim signoff/ebb_quad.toml model --corner tt --out build/sim/MG1` on commit de760c0 (both wire scales side by side) | 685.6 CPU-s (619.3 + 66.3), 3:51; load 5.9 .. 6.9 | margin_ui 0.0901364 (2x 0.098968), margin_linear_ui 0.0475898 (2x 0.0376409), 46,040 (2x 45,911) word clocks, pi_code_error 1, threshold_code_error 1, offset 16.7742 / 1.29032 mV, lanes_done 8; cpu_char_s 189.1 / 191.7, cpu_train_s 21.9 / 21.4: the margins and start-up about 262 CPU-s for the two |
| MG2 | `python3 build/mg/margin_time.py build/sim/MG1/spec/model/tt OUT` (a scratch script, not committed: loads the run's params.json and train.json, builds lane_model.trained_slice and times ser.margin real and linear in one process) on commit de760c0 | 126.5 CPU-s (92.5 + 34.0): margin_ui 64.6, margin_linear_ui 61.0; load 6.7 .. 5.3 | 0.09013643720545397, 0.047589846542894366 (lane 5, slicer 4) |
| MG3 | `/usr/bin/time -v python3 -m pytest -q tests --durations=60` on commit de760c0, beside this change's first trials | 296.1 CPU-s (266.1 + 30.0), 3:17; load 6 .. 8 | 794 passed; slowest: the bathtub test 31.0 s, the worst lane 14.4, the linear margin 13.5, the two Monte Carlo tests 12.4 and 9.5, the level-following chain against enumeration 9.2, the clock energy 7.8, a garbled segment 7.3 |
| MG4 | lane 5's `ser.lane_margin` on MG1's tt inputs with numpy.cumprod replaced (in a scratch script) by the product of each power with z as numpy's vector multiply (fused multiply-adds) | - | margin_ui 0.0901364372 -> 0.0901372736 (+8.36e-7 UI); each of the 12 distances 1.8e-7 .. 8.4e-7 UI shorter: the margins keep a rounding of the powers to about 1e-6 UI, 6 significant digits |
| MG5 | MG2's command on the change before its last step (no error rates kept across a search's windows) | 86.5 CPU-s (86.1 + 0.3): 44.8 and 41.0; load 6.3 .. 6.9 | all fields equal to MG2's |
| MG6 | the margins (real and linear) on commit de760c0's model and on the change, one after the other, on the committed model/params/tt.json, ss.json, ff.json with the codes of a training on each (`python3 rtl/tb/logic/run.py --train PARAMS --json ...`, the model bench's), and on MG1's wire_wck_scale 2.0 inputs (the change before its last step) | before / after: tt 144.0 / 97.9, ss 117.7 / 64.0, ff 171.6 / 112.5, tt 2x 127.3 / 76.5 CPU-s; load 7.8 .. 2.5 | all fields equal at each; margin_ui / margin_linear_ui: tt 0.09013643720545397 / 0.047589846542894366, ss 0.02685446622488047 / 0.002362525295130555, ff 0.12974680614449746 / 0, tt 2x 0.09896798635846604 / 0.03764094805345933 |
| MG10 | the change (final) on MG6's four inputs | tt 82.7, ss 57.7, ff 97.7, tt 2x 67.3 CPU-s; load 2.5 .. 4.5 | all fields equal to MG6's before |
| MG11 | MG6's tt pair again, the final change, side by side | before 129.6 (96.8 + 32.8), after 80.9 (80.3 + 0.5) CPU-s (-38 %); load 8.6 .. 2.9 | all fields equal |
| MG7 | MG1's command on the change (final margins) | 499.8 CPU-s (489.5 + 10.3), 2:37; load 2.9 .. 9.0 | every printed figure MG1's; params.json the same but its generator line, train.json but the parameter file's path; cpu_char_s 149.6 / 151.7 (189.1 / 191.7 in MG1 with nothing changed there: the machine's load), cpu_train_s 19.2 / 19.5: the margins and start-up about 160 CPU-s for the two (about 262 in MG1) |
| MG14 | `python3 -m pytest -q tests/test_model_ser.py tests/test_model_levels.py` on the change before tests/conftest.py, as it was and with OPENBLAS_NUM_THREADS=1 | 99.7 CPU-s (97.0 + 2.8) in 55.7 s of wall, against 39.2 (36.7 + 2.5) in 39.3 s; load 3 .. 6 | 35 passed each; the Monte Carlo tests 7.7 and 7.1 s against 1.5 and 1.4 |
| MG8 | `python3 -m pytest -q tests/test_model_*.py` on a copy of commit de760c0, then on the change | 132.1 CPU-s (116.6 + 15.5), 1:20, against 30.8 (29.6 + 1.2), 0:31; load 1.8 .. 4.6 | 165 passed, 166 passed (the new test) |
| MG12 | `/usr/bin/time -v python3 -m pytest -q tests` on a copy of commit de760c0 | 231.9 CPU-s (210.2 + 21.6), 2:17; load 4.5 .. 3.3 | 794 passed |
| MG9 | the same on the change before the lane tests' file writing | 102.7 CPU-s (94.2 + 8.5), 1:44; load 4.6 .. 4.3 | 795 passed |
| MG13 | MG12's command on the change (final) | 87.0 CPU-s (79.7 + 7.3), 1:29; load 5.6 .. 3.5 | 795 passed; slowest the clock energy 5.7 s, the bathtub 4.4, a ctle stage twice as slow 4.0, the linear margin 3.3, a garbled segment 3.2 |
Summary, at equal load: the two margins of a model run at tt 129.6 -> 80.9 CPU-s (MG11; 58 .. 98
at the three corners and at 2x, MG10), about 100 CPU-s less for the model bench's run at tt (both
wire scales; MG1 against MG7, the margins' share 262 -> 160) and so about 5 CPU-minutes over
CI's six model runs; pytest 231.9 -> 87.0 CPU-s (MG12, MG13), about 2.4 CPU-minutes; every
margin field equal to the last bit at tt, ss, ff and tt 2x, every model bench figure MG1's.

## Cheaper lane segments (2026-12-20)
Where the transistor lane's CPU goes and what it costs to run it as two segments. The
reference is the lane bench on commit de760c0 (CI run Z10's code): its two segments took 695 ..
840 CPU-s a corner in CI run Z9. Each run below is `/usr/bin/time -v signoff sim
signoff/ebb_quad.toml lane --corner C --out build/sim/ID` in this change's worktree unless
named, LC1 and LC4 on commit de760c0, LC5 .. LC8 on this change's code (commit 5c6d3c5,
comments changed since); the runs by hand are ngspice on a run folder's decks (written by the bench's own
write_deck from scratch scripts in build/lc/, not committed), analysed again by the bench's code
(`benches/lane.py --reuse` with the characterisation and the training read from the folder's
params.json and train.json instead of run again). CPU is user + system time of
`/usr/bin/time -v` (children included) or, for one ngspice run, its own user + system time
(os.wait4); the machine was shared with other runs (load averages as given), so ngspice's
Newton iterations and time points are the load-free measure. Every run trained the same codes
at its corner (tt: level 2/3, de-emphasis 0, PI 63, peaking 1; ss: 2/4, 0, 29, 0; ff: 2/3, 0,
63, 0), those of IL_* and Z9.

### Where the two segments' CPU goes (LC1 at tt, ngspice's `rusage all`)
| | segment A (128 UI, 16 ns) | segment B (132 UI, 16.5 ns) |
|---|---|---|
| CPU (os.wait4) | 317.7 s | 325.1 s |
| Newton iterations: all / transient | 19,457 / 17,475 | 21,171 / 19,201 |
| the transient operating point (optran, 5 ns at 10 ps) | 1,982 iterations, about 35 s | 1,970, about 35 s |
| accepted / rejected time points | 4,313 / 226 | 4,621 / 349 |
| of them at the 4 ps largest step | 3,225 (75 %); 4,000 is the floor that the step sets | 2,878 (62 %) |
| iterations a time point | 3.9 | 3.9 |
| ngspice's time (elapsed): load / factor / solve / truncation | 282.4 / 14.6 / 4.1 / 9.4 s of 320.5 | about the same shares |
| circuit equations | 9,101 (61,256 non-zeroes with KLU's fill-in) | the same |
The steps are held at the 4 ps largest step (TSTEP) but where the truncation error shrinks
them at the edges, which are spread over the UI (slightly more within 15 ps of a UI's start);
the devices' load is 88 % of the time; the linear solver, the truncation and the output are
the rest. So a segment's cost is its length times about 1,100 to 1,200 iterations a ns, and
the transient operating point about 10 % of it. The split into two segments side by side
repeats what both need: B's prefix (8 UI) and warm-up (48 UI), A's run-out (8 UI) and tail
(4 UI), and one operating point: 68 of the 260 UI that the two run at de-emphasis 0, for the
frame's 192 UI of one run.

### Runs
| run | command | CPU, wall, load | ngspice | figures |
|---|---|---|---|---|
| LC1 | `... lane --corner tt --out build/sim/LC1_tt` (two segments) | 908.8 CPU-s (user 897.3 + system 11.5; the training 75.7 of it, with a Verilator build of its own: the shared binary was built during its characterisation), 7:35; load 1.7 to 10.5 | A 317.7 + B 325.1 CPU-s, 19,457 + 21,171 = 40,628 iterations | 0 errors of 144; subeye 73.2376 mV, 0.452837 UI; rlm 0.960642 / 0.960876; energy 0.906378 pJ/bit; agree 13.5466 / 7.29115 %; landing -8.43637 ps (-2.15971 codes), 9.95812 mV (3.8581 codes): IL_tt's and Z9's |
| LC4 | `... lane --corner ss --out build/sim/LC4_ss` (two segments) | 808.1 CPU-s (802.0 + 6.0), 6:54; load 6 to 7 | A 310.6 + B 320.7 CPU-s, 17,418 + 18,203 = 35,621 iterations | 0 of 144; subeye 58.2189 mV, 0.217268 UI; rlm 0.988413 / 0.988557; energy 0.661922; agree 1.40442 / 6.11351; landing -12.7864 ps (-3.27332), 13.684 mV (5.57746): Z9's |
| LC5 | `signoff sim build/lc/split.toml lane --corner ff --out build/sim/LC5_ff`, a private configuration equal to signoff/ebb_quad.toml but for the lane's command, `python3 benches/lane.py --split` (commit 5c6d3c5's option for the two segments, now `--plan split`) | 1,026.0 CPU-s (1,019.3 + 6.7), 8:33; load 4.4 to 6.8 | A 380.2 + B 412.0 CPU-s, 20,997 + 23,212 = 44,209 iterations | 0 of 144; subeye 82.5056 mV, 0.533647 UI; rlm 0.931089 / 0.931336; energy 1.25206; agree 4.98346 / 3.01316; landing -15.7522 ps (-4.03256), 7.96736 mV (2.93988): IL_ff's and Z9's |
| LC2 | by hand: one run over the whole frame (the frame's symbols 32 .. 215, 8 UI of prefix at level 0 and TAIL_UI: 192 UI, 24 ns) on LC1's codes and threshold start, then LC1's analysis on it | 499.4 CPU-s, 8:22; load 1.4 to 6.4 | 29,115 iterations (27,133 transient), 6,623 accepted and 388 rejected time points | the figures of LC6 to the digit; its deck equal to the one that this change's bench writes (`lane_run.sp`) |
| LC16 | this change's analysis on the two segments (`benches/lane.py --reuse --split` on commit 5c6d3c5 and `--reuse --plan split` on the last commit, the characterisation and training read from the folder) on a copy of LC1's run folder, and on the single run (`--reuse --plan single`) on LC2's | a few CPU-s each | - | every figure LC1's and LC2's to the digit (the decisions' window now ends with the frame: the same decisions) |
| LC3 | by hand: LC1's two decks with `.options reltol=2e-3` side by side, LC1's analysis on them | 313.7 + 339.8 CPU-s, 5:42; load 5.6 to 7.9 | 17,686 + 18,725 = 36,411 iterations (-10.4 %), 4,081 + 4,244 accepted, 79 + 118 rejected | subeye 73.4501 mV (+0.21), 0.453682 UI (+0.0008); agree 13.2181 / 7.10297; rlm 0.960641 / 0.960871; energy 0.906437; landing_pi **-14.9635 ps** (-6.5: ckb's low sub-eye centre moved from 74.95 to 55.66 ps), landing threshold 9.67303 mV (-0.29), 3.74764 codes (-0.11) |
| LC6 | `... lane --corner tt --out build/sim/LC6_tt` (this change: one run) | 697.5 CPU-s (691.3 + 6.2), 9:25; load 3.9 to 6.1 | 463.0 CPU-s, 29,115 iterations (LC2's: the same deck) | LC2's to the digit; see the table below |
| LC7 | `... lane --corner ss --out build/sim/LC7_ss` | 578.4 CPU-s (572.9 + 5.5), 8:03; load 3.9 to 6.1 | 403.6 CPU-s, 25,420 iterations (23,459 transient), 6,076 accepted and 116 rejected time points | see the table below |
| LC8 | `... lane --corner ff --out build/sim/LC8_ff` | 611.0 CPU-s (605.6 + 5.4), 8:43; load 4.7 to 6.1 | 445.1 CPU-s, 31,695 iterations (29,563 transient), 6,833 accepted and 566 rejected time points | see the table below |
| LC17 | `... lane --corner tt --out build/sim/LC17_tt` on the last commit (PLAN split) | 752.5 CPU-s (747.5 + 5.0), 6:17; load 3.0 to 6.5 | A 299.2 + B 311.8 CPU-s, 19,457 + 21,171 iterations (LC1's) | every printed figure LC1's to the digit, the characterisation's among them |
| LC9 .. LC12 | by hand: LC1's deck of segment B (level 1) to 500 ps of transient, its operating point (optran) at 10 ps for 5 ns (as the bench), 3 ns and 8 ns, and at 20 ps for 5 ns | 43.2, 37.5, 60.2 and 41.8 CPU-s | 2,444, 2,041, 3,099 iterations (the optran 1,970, 1,561, 2,619 of them; the transient's 474 to 480); at 20 ps "Transient op failed, timestep too small ... trouble with node wi" after 2,406 iterations | the operating point at 5 ns is no steady state: against 8 ns the slicers' clock nodes (ckn) 0.690 against 0.407 V, ck 0.245 against 0.335 V (0.001 V at 3 ns), the thresholds 0.36 .. 0.47 mV apart (0.19 .. 0.27 mV at 3 ns), the equaliser's nodes up to 4.4 mV |
| LC13 .. LC15 | by hand: the first 6 ns of LC1's deck of segment B as it is, with `reltol=2e-3`, and with `vntol=1e-5 abstol=1e-10` | 149.3, 129.9, 159.1 CPU-s (one after the other, load 5 to 8) | 6,770, 6,060 and 6,564 transient iterations; 1,644, 1,539 and 1,643 accepted and 149, 60 and 133 rejected time points | against the first: v(slin) within 1.46 mV (0.22 mV rms) and 0.91 mV (0.09 rms) after 1 ns, v(pad_tx) within 6.0 and 1.9 mV, ck within 11.6 and 11.1 mV, the thresholds within 25 and 16 uV |

### The figures: two segments (LC1, LC4, LC5) against one run (LC6, LC7, LC8)
| figure | tt: two segments, one run (difference) | ss: two segments, one run (difference) | ff: two segments, one run (difference) | tolerance |
|---|---|---|---|---|
| errors of 144 | 0, 0 (+0) | 0, 0 (+0) | 0, 0 (+0) | the same |
| subeye_height_mv | **73.2376, 74.3263 (+1.089)** | 58.2189, 58.2189 (+0) | **82.5056, 83.5312 (+1.026)** | 0.3 |
| subeye_width_ui | 0.452837, 0.452733 (-0.000104) | 0.217268, 0.220051 (+0.002783) | 0.533647, 0.533347 (-0.0003) | 0.005 |
| rlm_trained | 0.960642, 0.960642 (+0) | 0.988413, 0.988413 (+0) | 0.931089, 0.931089 (+0) | 0.002 |
| rlm_0db | 0.960876, 0.960876 (+0) | 0.988557, 0.988557 (+0) | 0.931336, 0.931336 (+0) | 0.002 |
| energy_pj_bit | 0.906378, 0.906491 (+0.012 %) | 0.661922, 0.661938 (+0.002 %) | 1.252060, 1.252020 (-0.003 %) | 0.5 % |
| agree_height_pct | **13.5466, 11.8834 (-1.663)** | 1.4044, 1.4044 (+0) | **4.9835, 3.6945 (-1.289)** | 0.5 |
| agree_width_pct | 7.2912, 7.3060 (+0.0148) | 6.1135, 5.7991 (-0.3145) | 3.0132, 3.0518 (+0.03864) | 0.5 |
| landing_pi_ps | -8.4364, -8.5229 (-0.08648) | **-12.7864, -12.4628 (+0.3236)** | -15.7522, -15.8209 (-0.0687) | 0.3 |
| landing_pi_codes | -2.1597, -2.1818 (-0.02214) | -3.2733, -3.1905 (+0.08284) | -4.0326, -4.0502 (-0.0176) | 0.1 |
| landing_threshold_mv | 9.9581, 10.1318 (+0.1737) | 13.6840, 13.4905 (-0.1935) | 7.9674, 8.0442 (+0.07686) | 0.3 |
| landing_threshold_codes | 3.8581, 3.9255 (+0.06744) | 5.5775, 5.4993 (-0.07814) | 2.9399, 2.9684 (+0.02847) | 0.1 |
In bold, a difference beyond the acceptance tolerance set for this cut (the table's last column). Only the sub-eyes that the split ran in
segment B move: at tt and ff the smallest sub-eye (ck's low one at tt) rises by 1.09 and 1.03
mV and agree_height falls by 1.7 and 1.3 points with it (the model's eye, 83.16 and 86.62 mV,
is the same); at ss the smallest sub-eye lies in segment A's symbols and keeps its height to
the digit, and its width, the agreement and landing move by the segments' other sub-eyes
(landing_pi by 0.32 ps, 0.08 code). The RLM figures, from the linearity pattern that both plans
run from the same start, are equal to the digit; the energy within 0.012 %.

### Cost, two segments against one run
| corner | runs | the lane's ngspice iterations | its ngspice CPU | the bench's CPU | the bench's wall |
|---|---|---|---|---|---|
| tt | LC1, LC6 | 40,628 to 29,115 (-28.3 %) | 642.8 to 463.0 s (-28.0 %) | 908.8 to 697.5 s (LC1's training built its own Verilator binary, about 55 s) | 7:35 to 9:25 |
| ss | LC4, LC7 | 35,621 to 25,420 (-28.6 %) | 631.3 to 403.6 s (-36.1 %) | 808.1 to 578.4 s | 6:54 to 8:03 |
| ff | LC5, LC8 | 44,209 to 31,695 (-28.3 %) | 792.3 to 445.1 s (-43.8 %) | 1,026.0 to 611.0 s | 8:33 to 8:43 |
The iterations are the load-free measure: -28 % at each corner, the 68 UI and the operating
point that the split repeated. The CPU fell by 24 to 44 %: 15.0 to 17.9 ms an iteration with
two runs side by side (LC1, LC4, LC5 and LC17, whose segments took 611.0 CPU-s at tt at a load
of 3 to 6.5), 14.0 to 15.9 with one, at loads of 3 to 7 either way. So CI's three lanes on the
plan single should save at least the iterations' share of Z9's 2,300 CPU-s of segments, about
11 CPU-minutes. The wall is that of one run instead of the longer of two: 8 to 9.5 minutes a
lane bench on this machine at loads of 4 to 6 (at least 2 free cores), under the 13 minutes
allowed with 3 free cores; the lane stays CI's longest chain (its part in a whole CI's 25
minutes not measured here).

### What changed
The lane bench can run the transistor lane as one ngspice run over the whole frame
(benches/lane_segments.py, single_plan): from the frame's symbol 32, 8 UI at level 0 after the
transient operating point, the linearity pattern, the 144 PRBS symbols and TAIL_UI, 192 UI at
de-emphasis 0; with another trained de-emphasis code the register write to code 0, the settling
and the pattern again follow the frame's tail in the same run (244 UI), where segment A had them
after its run-out. The analysis decides the slicers from the frame's first PRBS symbol to the
frame's end (TAIL_UI after its last symbol), where segment B's data ended before, so that the
0 dB pattern after the frame is not decided (joined_run; on the two segments the same decisions,
LC16). The plan is benches/lane.py's PLAN, or `--plan single|split` for a run by hand; PLAN is
"split", the two segments of CI run Z10, so that the bench prints Z10's figures, since the single
run moves two of them beyond this change's acceptance (below). Setting PLAN to "single" is the
whole of the switch: runs LC6 .. LC8 are what the bench then gives (commit 5c6d3c5, where the
single run was the default and `--split` chose the two segments; the plans and the analysis are
the same code as now). On the plan single the bench prints tstep_run_ps and cpu_lane_run_s in
place of tstep_a_ps, tstep_b_ps, cpu_lane_a_s and cpu_lane_b_s.

### Not met, and why
The acceptance set for this change, the two segments' figures within 0.3 mV of sub-eye height,
0.5 points of agreement and 0.3 ps of landing, is not met by the single run: at tt and ff the
smallest sub-eye rises by 1.09 and 1.03 mV and agree_height falls by 1.66 and 1.29 points, at
ss landing_pi moves by 0.32 ps (0.08 code, within its 0.1). The figures move by what the split
got wrong. Segment B starts from a prefix level (1 at tt) held 8 UI and 48 UI of the frame's
symbols; the channel's tail of the history before them, which the prefix level stands for, is
about 1 mV at the slicer input (the segment plan's own estimate, benches/lane_segments.py), and
B's own symbols carry it: the split's smallest sub-eye was 1.09 mV too low at tt and 1.03 mV
at ff (run Q6 of "Cost of CI, second cut" found v(slin) 0.63 mV low just after the join and
0.24 mV at the end, on the equaliser of that date). The single run is the frame as one run
from one operating point; the split was an approximation bought for wall. A change of the plan
can hold the split's figures only to the split's own error, about 1 mV of height: whether the
single run's figures replace the split's is the project's decision, not this change's.

### Tried and not kept
- `.options reltol=2e-3` (LC3, LC14): 10.4 % fewer iterations on the two segments, the
  sub-eyes within 0.21 mV and 0.0008 UI, but landing_pi moved by 6.5 ps: ckb's low sub-eye is
  flat enough that its centre (measure.subeyes' centre_t) jumps 19 ps with a change of the
  waveform well under a mV. So every change of the numerics (tolerances, the step, the
  operating point) moves landing_pi by chance; the single run moved it by 0.09 ps at tt.
- `vntol=1e-5 abstol=1e-10` (LC15): 3 % fewer iterations; not worth a run of the whole lane.
- The transient operating point: at 20 ps it fails (LC12, as in Q4); shorter (3 ns, LC10)
  saves about 410 iterations of a run's 29,115 (1.4 %) but moves the thresholds by about
  0.27 mV (0.1 code, the landing_threshold tolerance), since the operating point at 5 ns is a
  moment of a slow drift of the clock driver and the slicers' clock nodes (LC9 against LC11),
  not a steady state. Its step and length stay.
- Not tried, for the record's reasons: a largest step above 4 ps (the step bounds 75 % of the
  time points, and 5 ps moved the sub-eyes by up to 1.5 mV in "Step of the lane"), a shorter
  warm-up or another split (they move the figures as the split's error does, C3L10).

## Cheaper mismatch PI runs (2026-12-20)
Runs MM1 .. MM13. The aim: the `mismatch` bench's PI part (88 % of its 46 CPU-minutes in Z9)
about a third cheaper at the same accuracy: against 8-period references at the same step (s02,
s03, s08, the seeds of the largest DNL) every step and every dwell's delay within 0.03 LSB and
dnl_lsb within 0.01 LSB, the whole bench's pi_dnl_lsb and median within 0.01 LSB of Z9's
(0.532656, 0.322702). The idea tried first: 2-period dwells (2 + 1/64 periods a code) read
geometrically, `settled = e2 + (e2 - e1) r / (1 - r)`, with the ratio r measured not on those
dwells but on longer ones of the same run (the quadrant entries' 5-period dwells, or extra long
dwells). Result: **not kept; the bench is unchanged** (below: no ratio that such a run can
measure lands in the narrow band of ratios that reads a seed right, and the ratio is not one
property of a seed's circuit). Neither were the other trials (a step of a period / 56, reltol,
4-period quadrant entries). Worktree of branch mism (from main, commit 2b5d7f8). Scratch
configuration `build/mm/mm.toml` (not committed: it includes signoff/ebb_quad.toml and adds
command benches of `python3 benches/mismatch.py --part pi --seeds S --workers N` with the
options given below); the waveforms read afterwards by scratch scripts (`build/mm/an.py`,
`sim2.py`, `sim3.py`, `real2.py`, `reff.py`, `cmp.py`, not committed; all crossings on the
cubic, as the bench). CPU is user + system of `/usr/bin/time -v` around `signoff sim`, children
included, and ngspice's own count; at most two ngspice runs of this work at once, load average
3.7 .. 6.1 over all runs (other work's runs on the machine included), so CPU seconds here are about 0.6 of
the whole bench's under CI's load (PC20: 126 .. 140 CPU-s a seed's PI run at a load of 9 to 14); the iterations are the
load-free measure.

| run | command (build/mm/mm.toml bench: options) | CPU, wall | points, iterations a seed; ngspice CPU-s | figures |
|---|---|---|---|---|
| MM1 | `mmref23`: `--seeds s02 s03 --pi-short 8 --pi-long 9 --workers 2` (the period/64 step, cubic crossings) | 403.2 + 1.2 s, 3:30 | 33,685; 110,501 / 110,421; 192.7 / 207.8 | the references of s02 and s03: dnl_lsb 0.3037 / 0.4848 (PC6's), each dwell read on its last period (no dwell moved 0.1 LSB in its last three periods, so the bench's ratio is 0) |
| MM2 | `mmref8`: `--seeds s08 --pi-short 8 --pi-long 9` | 209.3 + 0.9 s, 3:30 | 33,685; 110,964; 206.9 | s08's reference: dnl_lsb 0.5342 at step 14 (PC22's) |
| MM3 | `mmbase3`: `--seeds s03` (the bench as it is: 3-period dwells) | 80.5 + 0.5 s, 1:21 | 13,461; 44,257; 78.6 | dnl_lsb 0.4807 (PC5's); against MM1: steps within 0.0115 LSB, delays 0.0094; ratio 0.367, residual 0.024 |
| MM4 | `mmrel2`: MM3 with `.options klu reltol=2e-3` (a by-hand flag of a working copy, not committed) | 72.4 + 0.4 s, 1:14 | 13,461; 43,204 (-2.4 %); 70.6 | dnl_lsb 0.4807 |
| MM5 | `mmrel5`: MM3 with `reltol=5e-3` | 71.8 + 0.4 s, 1:13 | 13,461; 42,722 (-3.5 %); 70.3 | dnl_lsb 0.4802: not kept (3.5 % fewer iterations at a looser tolerance) |
| MM6 | `mm2p02`: `--seeds s02 --pi-short 2 --pi-settle last` | 52.6 + 0.4 s, 0:53 | 9,621; 31,690 (-28 % against 44,257); 51.0 | refused on its last period (dwell 41, 0.661 LSB), as intended: the waveforms read afterwards (below) |
| MM7 | `mm2p08`: the same for s08 | 48.2 + 0.4 s, 0:48 | 9,621; 31,771; 46.4 | refused (dwell 42, 0.554 LSB); read afterwards |
| MM8 | `mm2p03`: the same for s03 | 82.0 + 0.6 s, 1:31 | 9,621; 31,688; 80.3 | refused (dwell 39, 0.684 LSB); read afterwards |
| MM9 | `mm5608`: `--seeds s08 --pi-step 4.464285714285714` (a period / 56, 3-period dwells) | 100.8 + 0.8 s, 1:55 | 11,779; 39,840 (-10 %); 98.8 | dnl_lsb 0.5526 against MM2's 0.5342 (+0.018), steps 0.0333, delays 0.0398 LSB off: not kept |
| MM10 | `mm5603`: the same for s03 | 102.9 + 0.7 s, 1:51 | 11,779; 39,441; 101.0 | dnl_lsb 0.4757 against 0.4848, steps 0.0317, delays 0.0444 LSB off MM1: not kept |
| MM11 | `mml408`: `--seeds s08 --pi-long 4` (quadrant entries 4 + 1/64 periods, the rest as the bench) | 111.3 + 0.7 s, 1:56 | 13,205; 43,593; 109.4 | against MM2: steps 0.0177 (step 63), delays 0.0157, dnl_lsb 0.5328 (-0.0014); ratio 0.381, residual 0.043 |
| MM12 | `mml403`: the same for s03 | 107.8 + 0.7 s, 1:49 | 13,205; 43,405 (-1.9 % against MM3); 106.0 | against MM1: steps 0.0171 (step 16, a quadrant entry; 0.0115 on 5-period entries), delays 0.0117, dnl_lsb 0.4807; residual 0.050 (0.024) |
| MM13 | `mml402`: the same for s02 | 92.1 + 0.6 s, 1:32 | 13,205; 43,418; 90.2 | against MM1: steps 0.0084, delays 0.0086, dnl_lsb 0.3034 (PC8's figures); residual 0.025 |

### Why 2-period dwells fail
- The band of ratios that reads a 2-period run right is narrow and differs from seed to seed.
  MM6 .. MM8 read with one ratio r for all dwells (short dwells from their two edges, the
  quadrant entries from their last three of five periods, dwell 0 on its last period),
  r swept by 0.001, against MM1 and MM2: every step and delay within 0.03 LSB and dnl_lsb
  within 0.01 only for r in 0.327 .. 0.353 (s02), 0.356 .. 0.366 (s03), 0.371 .. 0.376 (s08).
  No one ratio serves the three; each seed's must be known to +-0.003 (s08) .. +-0.013 (s02).
  Outside its band a step's error grows by about 0.03 LSB for 0.01 of ratio (s03: 0.33
  reads steps 0.096 LSB off, dnl_lsb +0.037; 0.39 reads 0.10 LSB off, dnl_lsb -0.031).
- The quadrant entries can't give it: their kicks (a change of quadrant) settle at another
  ratio. Moves m1 .. m4 between the five periods of the entries in MM6 .. MM8, ratios m2/m1,
  m3/m2, m4/m3: s03 0.30 .. 0.31, 0.31 .. 0.33, 0.33 .. 0.34; s08 0.21 .. 0.25, 0.26 .. 0.31,
  0.26 .. 0.33; s02 0.02 .. 0.15, then of either sign (moves of 0.3 .. 0.4 LSB that stop after
  the first period: no geometric decay at all). Each far below its seed's band. The same
  holds on the references' 8-period dwells (MM1, MM2: s03's entries 0.30 .. 0.31 for m2/m1,
  s08's 0.21 .. 0.25).
- Nor can a few extra long dwells give it: the ratio is not one property of a seed's circuit.
  On the references (MM1, MM2), each short dwell's own first ratio (e2 - S)/(e1 - S), S its 8th
  period, over the dwells whose first edge lies 0.3 LSB or more from settled: s02 median 0.350,
  0.332 .. 0.361 (sd 0.0085, 22 dwells); s03 0.371, 0.346 .. 0.384 (sd 0.011, 28); s08 0.376,
  0.353 .. 0.394 (sd 0.014, 32). It depends on the kick's sign: a first edge early against
  settled decays at 0.3503 / 0.3733 / 0.3818 (s02 / s03 / s08 medians), a late one at 0.3471 /
  0.3589 / 0.3586; and hardly on its size (the dwells of 0.6 .. 1.06 LSB scatter about as much). It falls
  from the first period to the next (the medians of the next ratio, (e3 - S)/(e2 - S): 0.351,
  0.362, 0.369), as a faster part of the other sign in the first edge would make it. The 3-period bench's own
  measured ratio, the median move ratio (e3 - e2)/(e2 - e1), is 0.350 (s02, PC8 and MM13), 0.367 (s03,
  MM3), 0.381 (s08, MM11, with 4-period entries): near or beyond the upper end of each band, so even a ratio measured on
  as many 3-period dwells as the bench has would not serve. The median of a handful of extra
  dwells (sd 0.009 .. 0.014 a dwell) would scatter by more than the bands allow, and which codes
  kick most differs from seed to seed (s02 codes 9, 25, 41, 57; s03 1, 7, 8, 15 and their
  repeats; s08 10, 26, 42, 58), so no fixed place for them suits every seed.
- ckb can't stand in for a third edge: its kick is of the other sign and about 0.62 times ck's
  (a duty-cycle disturbance of the clock driver), and its first edge in a dwell (54 .. 60 ps
  after the change) comes before the kick has arrived (MM1, s03).
What the 2-period runs would have saved: 31,700 against 44,257 iterations a seed (-28 %).

### Other trials, not kept
- A step of a period / 56 (4.46 ps, 3-period dwells; MM9, MM10): 10 % fewer iterations; s08's
  dnl_lsb 0.018 LSB above its reference, s03's steps 0.032 LSB off: the bench's figures would
  move by more than 0.01 LSB.
- reltol 2e-3 and 5e-3 (MM4, MM5): 2.4 % and 3.5 % fewer iterations (the step is the largest
  step at every point, so the tolerance moves only the Newton iterations a point, 3.29 at the
  default); not worth a looser solution.
- Quadrant entries of 4 + 1/64 periods (MM11 .. MM13): within the bound at the three seeds
  (steps 0.0177 / 0.0171 / 0.0084 LSB, delays 0.0157 / 0.0117 / 0.0086, dnl_lsb within 0.0041)
  for 1.9 % fewer iterations (13,205 points against 13,461), but the entries are then read on
  their second to fourth periods with the short dwells' ratio, which they do not share (above),
  and the largest residual doubles (s03 0.050 against 0.024; PC20's worst seed already 0.051 of
  the 0.1 LSB bound). Not kept for 2 %; the whole bench was not run on it.
The bench, its tests and its cost stay as they were (PC20: about 44,400 iterations a seed's
PI run, 126 .. 140 CPU-s at a load of 9 to 14; the bench's 46 CPU-minutes in Z9; 78.6 CPU-s for s03 at a load of about 5, MM3). Not done:
the whole bench (nothing of it changed); references of seeds other than s02, s03, s08.

## The receive equaliser v5 for the slow corner's width (2026-12-20)
The equaliser (analog/ctle.sp) redesigned for the specification's subeye_width at ss, which
ctle v4 missed on every code (the smallest sub-eye, ckb's low one, at most 0.274 UI at +-15 mV:
run AL2 of "The trained codes against the transistor eye (2026-12-20)"). Runs in the worktree of
branch `ctle5` (from commit de760c0), at most four cores of the 8, the machine shared (load 1.3
.. 6.4); CPU is user + system of the whole command, children included (`/usr/bin/time -v`).

### How the candidates were judged before a lane run (scratch, build/cv/, not committed)
- **CVR (replay)**: the lane run AL2's own waveforms at ss (v(pad_rx), ck, ckb and vth0..5 of
  both segments, 4 ps data) drive, as PWL sources, a candidate ctle with its six slicers (q
  loaded as in the lane); its slin and q replace the lane's in copies of the segments' data and
  the lane bench's own analysis (benches/lane_segments.py joined_run, benches/lane_analysis.py
  analyse_main) measures the sub-eyes; also each sub-eye's widest width over thresholds in 0.5
  mV steps (the training picks the codes; the figure is what a code could give). On ctle v4
  (CVR0) the replay gives 0 errors, 59.33 mV, 0.2762 UI against AL2's 59.15 mV, 0.2738 UI, each
  sub-eye within 0.003 UI, each level within 0.4 mV. About 180 CPU-s (two ngspice side by side
  and the threshold scan). The pad waveform is the lane's on ctle v4 (the ctle's input is a gate
  on the 200 fF pad), and the PI and level codes are AL2's.
- **CVL (linear estimate)**: AL2's pad waveform through a candidate's AC (pad to slin about
  the middle level, 1 ps FFT), the same widths at each sub-eye's widest threshold; no kickback,
  no level dependence. On ctle v4 at code 0 / 1 / 2 / 3: smallest 0.293 / 0.314 / 0.311 / 0.311
  UI (the replay at code 0: 0.276). A scan of ideal shapes (a zero, a pole and a double pole)
  put the widest smallest sub-eye (0.43 UI) at a zero near 1.3 GHz with poles at 5 .. 6.5 and
  17 .. 25 GHz: ctle v4 at ss falls 7 dB between 4 and 16 GHz where that shape rises, so the
  chain's bandwidth above 4 GHz, not the zero, was what to move.
- **CVN, CVS, CVT**: the block alone at ss behind the bench's source: .noise over 10 MHz .. 35
  GHz (v4 9.61 mV rms against the bench's 9.72), start-up (all nodes at 0 V, the supply ramped
  over 200 ps, slin against its end), a 120 -> 180 mV pad step (slin against its DC end 0.3 ..
  2.8 ns after the edge, as the characterisation's fit reads it).
- **CVC**: the model's characterisation of the ctle part alone (`python3 -m model.characterise
  --parts ctle` through a private configuration, build/att/char.toml), about 17 CPU-s.

### What holds ckb's low sub-eye on ctle v4 (CVR0, scratch)
At its widest threshold (107.6 mV) the sub-eye is open from 50.8 to 84.0 ps of the UI. The left
side is the lower trace: level 0 after a fall from 3 (the first PRBS symbol after the linearity
pattern's 8 UI at 3, and a 0 between two 3s, "3 0 3"), 92 mV at 50 ps where level 0 is 45 ..
73 mV; the right side, the next symbol's edges (0 -> 3 and 1 -> 0) starting. The slicers'
kickback is a small part: slin buffered from the slicers (an ideal buffer, scratch) gave 0.283
UI (CVR1). The rest is the block at the bottom level: its gain at 4 GHz is 2.6 dB below the
middle level's at ss (5.21 against 7.85 dB, the d2 and pp nodes at the least current), and a
large fall asks the output to undershoot below level 0, which its only pull-down, Rload, can't
give: with the shape of the middle level everywhere (CVL) the sub-eye would be 0.322 UI.

### Runs
Bench runs are `signoff sim signoff/ebb_quad.toml BENCH --corner C --out build/sim/ID`.
| run | what | CPU, wall, load | figures |
|---|---|---|---|
| CV1 | ctle bench at ss on ctle v4 (commit de760c0) | 32.6 CPU-s, 0:32, 6.2 | every figure of CE15 at ss: 0.771 dB, 6.673 dB, levels 62.2 .. 371.7 mV, 581.6 uW, kick 11.13 mV, noise 9.72 mV |
| CVR0 .. CVR9 | replays on ctle v4 and one change each (scratch; code 0 as AL2) | about 180 CPU-s each | ckb's low sub-eye at its widest threshold: v4 0.276 (AL2 0.274); slin buffered from the slicers 0.283; Nmn_ks 64 fins 0.258; PMOS output 224 fins 0.226; Rload 800 ohm 0.225; code 0 at 54 / 62 fF 0.238 / 0.212; tails 64 fins (pair 80) 0.272 (the other five up to 0.455); PMOS mirrors 80 / 160 fins 0.281; v4's sink moved to out 0.226 |
| CVL | linear estimates (scratch) | about 15 CPU-s each | smallest of the six widest sub-eyes: v4 codes 0 .. 3 0.293 / 0.314 / 0.311 / 0.311; Cload 1 fF 0.330 (code 1); with the PMOS 80 / 160 and the pair 64 fins 0.353; the pull-down (32 fins, Cgk 8 fF) 0.369; the committed cut 0.376 (code 1), 0.344 (code 0) |
| CVR10 .. CVR13 | replays, code 1: Cload 1 fF + PMOS 80 / 160 + tails 64 (N2), + Rload 600 / Rdeg 2600 (N3), + the pull-down 16 or 32 fins with Cgk 8 fF (P1, P2) | about 180 CPU-s each | ckb low 0.283, 0.301, 0.313, 0.328; the other five 0.36 .. 0.57 |
| CV2 | ctle bench tt, ss, ff on P2 | 26.6, 23.8, 26.7 CPU-s, side by side, 4.6 | ctle_peaking 8.07 (tt) and 8.76 dB (ss) missed; ctle_power 1160 uW at ff missed; noise 10.5 .. 13.4 mV |
| CVR14, CVR15 | replays of Q3 (v4's pair and loads, PMOS 80 / 160, Cload 1 fF, caps x 0.8, the sink 32 fins with Cgk 8 fF and Rgk 200 kohm in place of Nmn_ks) at codes 1, 0 | about 180 CPU-s each | ckb low 0.332, 0.328; the others 0.42 .. 0.55 |
| CV3 | ctle bench tt, ss, ff on Q3 | 55.9, 54.7, 51.8 CPU-s, 5.1 | every row met; noise 11.62, 11.08, 13.80 mV (v4 10.4, 9.7, 12.6): refused |
| CVN | noise deck at ss (scratch), mV rms | a few CPU-s each | v4 9.61; Q3 10.95; Cgk 4 fF 10.51; Rgk 50 / 20 kohm (Cgk 4 fF) 10.09 / 9.58; with Ccm 170 fF and Rgk 50 k 9.34; the committed cut 9.23 |
| CVR16, CVR17 | replays, code 1: Cgk 4 fF with Rgk 200 k (Tb) and 50 k (U5) | about 180 CPU-s each | ckb low 0.370, 0.359; the smallest of the six 0.370, 0.359 |
| CV4 | ctle bench tt, ss, ff on U5 with Ccm 170 fF | 51.0, 49.4, 29.7 CPU-s, 3.9 | tt, ss every row met (noise 10.02, 9.46 mV); ff: the operating point failed (docs/failures.md) |
| CVW1, CVW2 | ctle bench at ff with Rgk 56 and 45 kohm (copies of the tree) | about 45 CPU-s each | both converge, every row met at ff (56 k: 4.54 dB, 894 uW, noise 11.82 mV) |
| CV5 | ctle bench tt, ss, ff with Rgk 56 kohm on nb | 47.0, 48.1, 46.6 CPU-s, 1.5 | every row met; noise 10.06, 9.51, 11.82 mV |
| CV6 | lane bench at ss on CV5's cut | 89.6 CPU-s, 0:46, 1.7 | no figure: the characterisation refused the ctle ("code 0: the fitted step ends at 1.0358") |
| CVC1 .. CVC3 | the characterisation's ctle part at ss: Rgk 56, 20, 30 kohm on nb | about 17 CPU-s each | refused: 1.0363, 1.0230, 1.0247 |
| CVC4 | the same on the committed cut (gk's own bias ng, Rgk 30 kohm), tt, ss, ff | about 17 CPU-s each | fitted step ends 1.0068 .. 1.0031 (tt), 1.0119 .. 1.0090 (ss), 1.0036 .. 0.9998 (ff) over codes 0 .. 3 |
| CV7 | ctle bench tt, ss, ff on the committed cut (ctle v5) | 36.1, 33.7, 38.8 CPU-s, side by side, 1.3 | every row met: dc_gain 1.451 / 0.260 / 1.704 dB, peaking 6.402 / 7.444 / 4.678 dB, rlm 0.969 / 0.921 / 0.958, power 685.4 / 597.3 / 932.7 uW, level spread 0.873 / 1.270 / 0.458 dB; rise 11.09 / 14.28 / 9.02 ps; kick 17.01 / 14.37 / 20.37 mV; noise 9.93 / 9.35 / 11.63 mV (v4 10.4 / 9.7 / 12.6) |
| CV8 | lane bench at ss on commit 916d51f (ctle v5) | 671.7 CPU-s, 5:39, 1.3 | **subeye_width 0.3203 UI** (ckb's low sub-eye; ck 0.408 0.471 0.398, ckb 0.320 0.391 0.374), subeye_height 57.05 mV (ckb low), 0 errors of 144; trained level 3/3, de-emphasis 0, PI 27, peaking 1, thresholds 17 12 9 / 17 13 9; rlm_trained 0.9666, rlm_0db 0.9668; agree 5.56 / 13.13 %; energy 0.671 pJ/bit; landing -24.2 ps (-6.19 codes), 7.61 mV (3.11 codes); cpu_char 126.1, train 17.7, segments 256.1 + 266.0 s |
| CVF1 | ctle bench at tt in a copy of the tree (the first cut of v5) with tests/faults/fault_circuit.patch regenerated for Cdeg 24 fF (2.4 fF) | 37.1 CPU-s, 0:37 | caught: ctle_peaking 0.923 dB (3 .. 8) at tt; the other rows met |
| CV9 | lane bench at tt on commit 916d51f (the first cut of v5) | 761.3 CPU-s, 6:25, 1.7 | 0 errors; subeye_height 74.14 mV, subeye_width 0.4916 UI (ck 0.558 0.618 0.542, ckb 0.492 0.514 0.533); trained 2/3, 0, PI 29, peaking 0, thresholds 13 13 15 / 13 13 15; rlm_trained 0.9606, rlm_0db 0.9609; agree 5.13 / 2.79 %; energy 0.907 pJ/bit; landing -25.6 ps, 10.1 mV |
| CVP_tt, _ss, _ff | `make characterise CORNER=C` on commit 916d51f (the parameter files of commit 2b675ba, since superseded) | 179.2, 136.3, 159.2 CPU-s; 2:58, 2:15, 2:38 | written; the ctle part's fit passes at every code |
| CV10 | lane bench at ff on commit 916d51f | 828.5 CPU-s, 7:00, 1.4 | 0 errors; 79.69 mV, 0.5572 UI; trained **level 3/3**, 0, PI 62, peaking 0; **rlm_trained 0.9166, rlm_0db 0.9169: missed** (0.92); agree 1.64 / 2.75 %; energy 1.270 pJ/bit. The first cut's levels at ff are less even (the bench's RLM 0.958 against v4's 0.975: its bottom level compressed by the sink's Vds), and the training's level trim, which maximises the smallest sub-eye at the slicer input, answered with 3/3 |
| CV11 (H1) | a second cut for the fast corner's RLM: commit 916d51f with Nmn_gd 8 fins (the sink 38 uA) and Nmn_ks 16 fins restored at x2 (Nmn_ks_r 1 fin); scratch checks | a few CPU-s each | CVL 0.358 UI (code 1); the levels' RLM (DC operating points) 0.958 / 0.911 / 0.980 at tt / ss / ff; CVT 1.0089 at 0.9 ns |
| CV12 | ctle bench tt, ss, ff on CV11's cut | 36.7, 36.0, 27.8 CPU-s, beside a lane run, 0.6 .. 1.4 | every row met: dc_gain 1.596 / 0.510 / 1.838 dB, peaking 6.178 / 7.020 / 4.574 dB, rlm 0.960 / 0.911 / 0.981, power 681.7 / 594.6 / 925.4 uW, level spread 1.070 / 1.293 / 0.593 dB; rise 11.39 / 14.92 / 9.26 ps; kick 17.15 / 14.48 / 20.53 mV; noise 9.95 / 9.41 / 11.74 mV (v4 10.4 / 9.7 / 12.6) |
| CVC5 | the characterisation's ctle part on CV11's cut, tt, ss, ff | about 17 CPU-s each | fitted step ends 1.0059 .. 1.0022 (tt), 1.0101 .. 1.0069 (ss), 1.0032 .. 0.9993 (ff) |
| CV13 | lane bench at ff on CV11's cut (working tree, before its commit) | 797.6 CPU-s, 6:52, 0.6 | 0 errors; 70.24 mV, 0.5460 UI (ck 0.566 0.566 0.546, ckb 0.606 0.633 0.549); trained 2/3, de-emphasis 1, PI 62, peaking 0, thresholds 20 13 10 / 18 12 10; **rlm_trained 0.9400, rlm_0db 0.9303** (the stretch rows, 0.95, missed as on v4: 0.931 in Z9); agree 3.16 / 2.62 %; energy 1.263 pJ/bit; landing -25.2 ps, 9.9 mV |
| CVF2 | the same on the committed cut (the patch's line numbers moved with the header) | 49.3 CPU-s, 0:49 | caught: ctle_peaking 0.701 dB at tt |
| CV14 | lane bench at ss on CV11's cut (working tree) | 791.2 CPU-s, 6:36, 1.3 | 0 errors; subeye_height 58.42 mV; **subeye_width 0.1993 UI: missed** (ckb's low sub-eye; ck 0.405 0.447 0.394, ckb 0.199 0.364 0.218); trained level 2/3, de-emphasis 0, PI 28, peaking 0, thresholds 14 11 10 / 14 12 9 (nearest the sub-eye centres 17 12 11 / 17 12 11); rlm 0.9822 / 0.9824; agree 1.84 / 6.15 %; energy 0.659 pJ/bit; landing -23.1 ps, 9.7 mV |
| CV15 | model bench at ss, `--at wire_wck_scale=1.0`, on commit 916d51f (ctle v5) | 303.5 CPU-s, 2:24, 1.1 | train_pi 1, train_threshold 1, train_time 45,904 word clocks (all met); margin_ui 0.0326 (0.1: missed, as on ctle v4, 0.033 in CE11), margin_linear 0.0491; offset before / after 27.10 / 1.29 mV |
| CV16 | logic bench at tt on commit 2b675ba (the parameter files of ctle v5) | 93.9 CPU-s, 1:34 | failures 0 of 9 cases |
| CVW (scratch) | each sub-eye's widest threshold on the lanes' own slin at ss (build/cv/ac/widest.py on the lane data) | about 60 CPU-s | CV8 (commit 916d51f): ck 0.464 0.567 0.453, ckb **0.321** 0.463 0.377 UI (the trained codes gave 0.320); CV14 (CV11's cut): ck 0.455 0.548 0.435, ckb **0.306** 0.406 0.331 (trained: 0.199) |
| CV18 | ctle bench ss, ff on a third cut (C6: commit 916d51f with Nmn_gd 6 fins, the sink's DC between the two cuts; working tree) | 73.7, 45.2 CPU-s, beside a lane run | every row met: ss 0.369 dB, 7.160 dB, rlm 0.921, 572.8 uW, spread 1.333 dB, noise 9.35 mV; ff 1.774 dB, 4.552 dB, rlm 0.974, 896.4 uW, noise 11.72 mV |
| CV17 | lane bench at ss on C6 | 664.5 CPU-s, 5:30, 0.7 | 0 errors; 56.24 mV; **subeye_width 0.1646 UI: missed** (ck 0.401 0.436 0.397, ckb 0.165 0.362 0.210); trained level 2/3, de-emphasis 0, PI 27, peaking 0, thresholds 15 11 10 / 14 12 9 (nearest the sub-eye centres 18 13 11 / 18 13 11); agree 2.08 / 6.41 %; at each sub-eye's widest threshold (CVW) ck 0.439 0.549 0.446, ckb **0.303** 0.413 0.340. Not run further (no lane at ff or tt) |

### What holds, what doesn't
- ctle v5 (commit 916d51f; its parameter files in commit 2b675ba): an active pull-down at the
  output (Nmn_pdn, 32 fins, its gate on its own bias diode through 30 kohm and on the PMOS
  mirror's gate through 4 fF) in place of v4's standing sink, PMOS mirrors of 80 + 80 and 160
  + 160 fins, 1 fF of load, the degeneration capacitors x 0.8 (codes 36.8, 30.4, 27.2, 24 fF),
  Ccm 170 fF. Every row of the ctle bench met at tt, ss, ff with less noise than v4 (CV7); the
  slow corner's lane on its trained codes **0.320 UI** (CV8: the specification's 0.30 met, v4
  0.217); tt 0.492 UI and every row met (CV9); the model bench at ss: train_pi 1,
  train_threshold 1, train_time 45,904 within their rows, margin 0.033 UI missed as on v4
  (CV15); the logic bench 0 failures (CV16); fault_circuit regenerated and caught (CVF1).
- **Not met: the fast corner's driver RLM** on v5's trained codes (CV10: level 3/3, rlm_trained
  0.9166, rlm_0db 0.9169 against 0.92; v4 trained 2/3 there). The cut that restores it (CV11:
  the sink's DC 38 uA beside v4's sink at 16 fins; ff 0.940 / 0.930, CV13) loses the slow
  corner (0.199 UI on its trained codes, CV14), and so does a cut between the two (C6: 0.165,
  CV17). At the widest thresholds the three cuts' slow-corner eyes are 0.321, 0.306 and 0.303
  UI (CVW): the slow corner's width on trained codes sits within 0.02 UI of what the
  equaliser's eye holds, and what the training gives of it swings with its codes (level 3/3
  and peaking 1 on commit 916d51f; 2/3 and peaking 0, the low threshold 3 .. 4 codes under its
  sub-eye's centre, on the other two). No cut run here meets both; ctle v4 stays in
  analog/ctle.sp (the branch's last commit restores it with its parameter files and the fault
  patch), and v5 is in commit 916d51f for a next step: the sink's DC between the two cuts, or
  the training's level trim at ff (it picks the driver's codes by the slicer input's sub-eyes
  alone).
- Not run on v5: the sweep of the 48 skewed corners (v4's CE13), the mismatch bench.

## Cost of CI, fifth cut (2026-12-20)
The aim: `.ci/run` within 150 CPU-minutes and 25 minutes of wall on 8 cores (Z9 199.5 and Z10
210.3 CPU-minutes, 34 to 37 minutes). The cuts are listed here with the runs that show them; the
sections "Cheaper characterisation, second cut", "Cheaper margins and tests", "Cheaper lane
segments" hold the blocks' own runs. CPU is user + system of `/usr/bin/time`, children included.

### What a busy machine costs a run (LD1)
| run | command | CPU a run | figures |
|---|---|---|---|
| LD1 | the ctle bench's deck of `signoff sim signoff/ebb_quad.toml ctle --corner tt` (run folder copied 16 times into /tmp/lt), `ngspice -b run.sp` under `/usr/bin/time`, 1, 4, 8 and 16 copies at once on the otherwise idle machine | 29.1 s alone; 35.2 (4 at once), 35.8 (8), 35.7 (16) user a run | elapsed 29.2, 35.3, 35.9 and 69.6 s a run: a CPU second costs about 1.2 times more once four or more runs share the machine, and no more when they are more than the cores (time-sharing adds nothing measurable); so the load of CI's benches on 8 cores is no lever, and a run measured alone reads about a fifth under its cost in CI |

### pytest on one BLAS thread (PY1, PY2)
| run | command | CPU, wall | figures |
|---|---|---|---|
| PY1 | `python3 -m pytest -q -x tests -p no:cacheprovider` on commit de760c0, beside PY2 (the machine shared with four other runs, load about 5 to 8) | 254.4 CPU-s (user 231.1 + system 23.3), 181 s | 794 passed |
| PY2 | the same with `OPENBLAS_NUM_THREADS=1` | 144.6 CPU-s (user 119.0 + system 25.5), 177 s | 794 passed |
tests/conftest.py sets OPENBLAS_NUM_THREADS=1 (unless it is set) before numpy is imported, for
every pytest run ("Cheaper margins and tests"); signoff sets the same for its command benches,
the characterisation's among them. (An export of it in the Makefile and in the characterise
bench's command, made beside those two, repeated them and was taken out again.)

### The merged change before the CI run (IV1, IV2)
Each `/usr/bin/time -v signoff sim signoff/ebb_quad.toml BENCH --corner C --out build/sim/ID` in
/work/main after the merges of the cheaper characterisation, the margins and tests, the lane's
single plan and the landing figure (commit 4198e51's code, the machine shared with two other
runs, load about 5 to 7).
| run | bench, corner | CPU, wall | figures |
|---|---|---|---|
| IV1 | lane tt | 678.1 CPU-s (user 672.2 + system 6.0), 10:04 | trained 2/3, de-emphasis 0, peaking 1, PI 63 (Z9's); 0 errors of 144; subeye 74.33 mV, 0.4527 UI (Z9 on the split: 73.24 mV, 0.4528); rlm_trained 0.9606, rlm_0db 0.9609; energy 0.9065 pJ/bit; agree_height 11.88 %, agree_width 7.31 %; landing_pi -8.52 ps (-2.18 codes), landing_pi_open -3.75 ps (-0.96 codes), landing_threshold 10.13 mV (3.93 codes); cpu_char_s 149.8, cpu_train_s 18.8, cpu_lane_run_s 502.8 |
| IV2 | model ss at wire_wck_scale 1 (`--at wire_wck_scale=1.0`) | 289.3 CPU-s (user 283.3 + system 6.0), 2:13 | margin_ui 0.026855, margin_linear_ui 0.00236253 (Z9's), 45,839 word clocks, errors 1 / 1, offsets 25.8 / 1.29 mV (Z9's); cpu_char_s 198.1, cpu_train_s 24.3; signoff sim's exit 1 is the margin row's miss |

### What the cuts are
| block | change | section, runs | CPU a run before -> after | figures |
|---|---|---|---|---|
| lane bench | one ngspice run over the frame (single plan) instead of two segments side by side | "Cheaper lane segments", LC1 .. LC17 | 809 .. 1,026 -> 578 .. 698 CPU-s (bench, tt / ss / ff) | the smallest sub-eye +1.09 / 0 / +1.03 mV (the split's own error: segment B's warm-up), every other figure within the block's record |
| model bench | the level-following error-rate chain in blocks of 256 frequencies, each error rate once a search | "Cheaper margins and tests", MG1 .. MG14 | the two margins at tt 129.6 -> 80.9 CPU-s | every field of the margins equal to the last bit at tt, ss, ff and at 2x |
| characterisation | the ctle part's step transient 200 ps shorter, its fits on a dense matrix, its workers on one BLAS thread | "Cheaper characterisation, second cut", CK1 .. CK21 | 4 to 5 CPU-s of about 240 | the ctle steps within 3e-5, trained codes and word clocks equal, margin_ui within 1e-6 |
| pytest | one BLAS thread (tests/conftest.py), shared distributions in the model's tests | PY1, PY2; MG12, MG13 | 231.9 -> 87.0 CPU-s | the same tests and more (816) |
| mismatch bench | none kept: 2-period dwells read with one ratio a seed failed the accuracy bound | "Cheaper mismatch PI runs", MM1 .. MM13 | - | - |

### The CI run at the end (Z11)
| run | command | figures |
|---|---|---|
| Z11 | `d=$(mktemp -d) && git clone . $d/c && cd $d/c && /usr/bin/time -v bash .ci/run` on commit 06185ef (the cuts above; ctle v4 as in Z9; the machine otherwise idle at the start), 2026-12-20 16:50 .. 17:12 | exit 0, SIGNOFF OPEN: spec 35 of 40 items passed in 1,123 s (Z9's 35: the same rows missed, subeye_width at ss, margin at tt and ss and the three rows of the routed layout), every miss on `signoff/pending`; faults 4 of 4 caught in 172 s (280 in Z9); 816 tests passed in 154.9 s beside signoff; **wall 22:04, 8,057.6 CPU-s (user 7,942.7 + system 114.9): 134.3 CPU-minutes**, within the budget of 150 CPU-minutes and 25 minutes of wall |
Figures against Z9: every model figure equal to its printed digits but margin_ui at tt 0.0901369
(Z9 0.0901364) and ff 0.129746 (0.1297468), margin_linear_ui at tt 0.0475913 (0.0475898): the
ctle steps of the parameter files within 3e-5 ("Cheaper characterisation, second cut"); train
figures, offsets, PI, driver, ctle, channel, mismatch, logic and reset figures equal. The lane on
the single plan, on Z9's trained codes at every corner: 0 errors of 144; subeye_height 74.33 /
58.22 / 83.53 mV (Z9 73.24 / 58.22 / 82.52), subeye_width 0.4527 / 0.2201 / 0.5333 UI (0.4528 /
0.2173 / 0.5337); rlm_trained 0.9606 / 0.9884 / 0.9311, rlm_0db 0.9609 / 0.9886 / 0.9313 (Z9's);
energy 0.9065 pJ/bit at tt (0.9065); agree_height 11.88 / 1.40 / 3.69 %, agree_width 7.31 / 5.80
/ 3.05 %; landing_pi_open -0.96 / -1.54 / +0.54 codes, landing_threshold 3.93 / 5.50 / 2.97 codes.

Each bench's CPU in Z11 (the benches' own counts, as for Z9):
| bench | runs | CPU a run | in all | against Z9 |
|---|---|---|---|---|
| lane | tt, ss, ff | characterisation 180 .. 187 s, training 18 .. 21 s, the lane's one run 420 .. 535 s | 2,057 s (34.3 min) | 52.7 min: the single plan, the characterisation's cuts, this host |
| model | tt, ss, ff at 1x and 2x | characterisation 174 .. 197 s, training 21 .. 23 s, the margins not counted by the bench | 1,243 s without the margins | 1,647 s without the margins; the margins about 40 % cheaper ("Cheaper margins and tests") |
| mismatch | tt | 2,167 s of its ngspice runs (PI 93.8 CPU-s a seed, offsets 14.6), 820 s of wall | 36.1 min | 45.9 min: no change of the bench; this host |
| flow | once | 464.9 s | 7.7 min | 10.8 min: no change; this host |
| pi | 6 | 154 .. 179 s of analysis time (elapsed) | at most 16.1 min | at most 23.9 |
| driver, ctle | 3 each | the driver 38 .. 48 s, the ctle 46 .. 53 s of analysis time | about 4.6 min | as Z9 |
| faults | 4 | - | 172 s of wall | 280 s |
| pytest | 816 tests | one BLAS thread | 154.9 s of wall beside signoff | 794 tests, 385 s |
The host ran faster than Z9's: parts that did not change cost less here (the mismatch bench
2,167 against 2,754 CPU-s, the flow 465 against 646, the characterisation's unchanged pi and
step parts likewise), by 21 to 28 %. On Z9's host the same work would come to roughly 165 to 175
CPU-minutes (Z11 scaled by those ratios: an estimate, no run), over the budget. The cuts of this
change come to about 20 to 25 CPU-minutes at this host's speed (the lanes about 11, the margins
about 6, pytest about 4 to 5, the characterisation under 1, each from its own runs above); the
rest of the drop from Z9's 199.5 is the host. So the budget holds on this host, as Z11 shows, and
not with a margin on a slower one.

### The CI run at the very end (Z12)
| run | command | figures |
|---|---|---|
| Z12 | `d=$(mktemp -d) && git clone . $d/c && cd $d/c && /usr/bin/time -v bash .ci/run` on commit 0ab907f (Z11's code, with the OpenBLAS setting left to tests/conftest.py and signoff, and comments), 2026-12-20 17:23 .. 17:41, the machine otherwise idle | exit 0, SIGNOFF OPEN: spec 35 of 40 items in 873 s, faults 4 of 4 in 168 s, 816 tests passed; **wall 17:49, 6,168.5 CPU-s (user 6,072.2 + system 96.4): 102.8 CPU-minutes**; every figure of values.csv equal to Z11's |
The same work cost 134.3 CPU-minutes in Z11 an hour before: the unchanged mismatch bench's
ngspice 1,520 against 2,167 CPU-s, the flow 379 against 465, the lanes' characterisations 162 ..
167 against 180 .. 187. A CPU-minute here moves by a third from hour to hour with the host, so
the budget's margin is read on the slower of the two runs (Z11, 134.3).

## The landing figures' direction (2026-12-20)
Which way the transistor lane's sub-eyes grow with the PI code at ss, and whether the landing
figures (benches/lane_landing.py) point that way, with their sign and whether the slicers'
aperture belongs in them. Runs in the worktree of branch `landing` (from commit 938230e, ctle
v4). The source of the codes: the lane bench's run at ss of CI run Z12 (commit 0ab907f: trained
level 2/4, de-emphasis 0, peaking 0, PI 29, thresholds 15 12 10 / 14 11 11; its report's codes
nearest the sub-eye centres 18 13 13 / 18 13 13), its folder copied to build/sim/Z12_lane_ss.
Each run is `benches/lane.py --codes FILE --params model/params/ss.json` through `signoff sim`
(the new `--params`: a --codes run's landing figures on that parameter file's slicer aperture,
20.131 ps at ss, the same as Z12's own characterisation's), the thresholds 18 13 13 / 18 13 13
in every run, so the PI code is the only code that moves. PI steps of 2 codes: one code is
3.9 ps nominally, and the PI's DNL at ss (0.55 LSB, the pi bench) would blur 1-code steps; 2
codes span both readings at PI 29 (the landing's -3.2 / -1.5 codes, the report's +2). CPU is
user + system of `/usr/bin/time -v` around `signoff sim` (children included).
| run | command | CPU, wall, load |
|---|---|---|
| LP1, LP2, LP3 | `make lane-pi-scan PI_SCAN_FROM=build/sim/Z12_lane_ss PI_SCAN_JOBS=3`: PI 27, 29, 31, side by side (one ngspice thread each; no characterisation), run folders build/sim/lane_pi_scan_ss/piNN | 361.0 / 357.7 / 365.5 CPU-s (cpu_lane_run_s 356.4 / 353.5 / 360.5), 6:07 / 6:04 / 6:11; load 2.7 .. 6.5 (a model bench run of another worktree beside them) |
| LP4 | `python3 tools/lane_pi_scan.py --from build/sim/Z12_lane_ss --corner ss --steps -4 --out build/sim/lane_pi_scan_ss_pi25`: PI 25, after LP1 .. LP3 had put the open-run centre at PI 27 | 366.6 CPU-s (cpu_lane_run_s 361.5), 6:08; load 2.5 .. 4.7 |
| LP5 | `benches/lane.py --reuse --codes build/sim/z12_codes.toml --params model/params/ss.json` on a copy of Z12's ss folder (Z12's trained codes; analysis only) | a few CPU-s |

### Figures
Bench figures and, from each run's own waveform, the scan's readings (tools/lane_pi_scan.py):
"widest" each sub-eye's widest width at +-15 mV over its window's 32 taps; "margin" the
smallest distance of a threshold from the nearer side of its sub-eye (all symbols of its clock)
at the slicers' decision instant, crossing + aperture, and at the crossing alone; "agree" the
offsets after the clocks' crossings at which every decision of the six slicers equals v(slin)
against its threshold.
| figure | LP4, PI 25 | LP1, PI 27 | LP2, PI 29 | LP3, PI 31 |
|---|---|---|---|---|
| errors of 144 | 0 | 0 | 0 | 0 |
| subeye_height_mv | 57.95 | 59.17 | 58.23 | 59.48 |
| subeye_width_ui | **0** (ck low) | **0** (ck low) | 0.2254 (ckb low) | 0.2432 (ckb high) |
| widths ck low, mid, high | 0, 0.386, 0.388 | 0, 0.397, 0.369 | 0.241, 0.413, 0.332 | 0.269, 0.422, 0.338 |
| widths ckb low, mid, high | 0.159, 0.316, 0.270 | 0.195, 0.327, 0.297 | 0.225, 0.337, 0.302 | 0.247, 0.340, 0.243 |
| widest ck / ckb (UI) | 0.372 0.438 0.413 / **0.262** 0.356 0.286 | 0.382 0.438 0.410 / **0.267** 0.355 0.303 | 0.368 0.441 0.417 / **0.269** 0.344 0.315 | 0.373 0.448 0.409 / **0.268** 0.340 0.298 |
| ck's crossing in the UI (ps) | 28.22 | 36.91 | 43.19 | 47.11 |
| landing_pi_ps (codes) | +10.24 (+2.62) | -2.28 (-0.58) | -12.46 (-3.19) | -16.46 (-4.21) |
| landing_pi_open_ps (codes) | **+9.25 (+2.37)** | **+0.75 (+0.19)** | **-5.88 (-1.50)** | **-10.00 (-2.56)** |
| the six sub-eyes open, instants (ps in the UI) | 31.1 .. 84.1 | 31.0 .. 84.5 | 31.1 .. 83.8 | 31.0 .. 83.5 |
| ck's mean sub-eye peaks (low, mid, high, ps) | 71.0, 64.9, 39.8 | 71.0, 53.2, 40.0 | 59.3, 53.2, 40.0 | 59.1, 53.2, 40.0 |
| the report's crossing to the mean centre | +30.4 ps | +17.9 ps | +7.7 ps | +3.7 ps |
| landing_threshold_mv (codes) | 6.26 (2.55) | 6.17 (2.52) | 8.67 (3.54) | 8.53 (3.48) |
| margin at crossing + aperture, worst (mV) | 18.5 (ckb low) | **21.3** (ckb high) | 16.2 (ckb high) | 13.0 (ckb high) |
| margin at the crossing, worst (mV) | **-18.9** (ckb low) | 2.0 | 15.0 | 22.3 |
| agree, ck / ckb (ps after the crossing) | 7.0 .. 57.3 / 8.3 .. 54.0 | -2.0 .. 48.5 / -0.8 .. 46.3 | -8.3 .. 40.8 / -7.0 .. 41.0 | -12.0 .. 35.3 / -11.0 .. 35.3 |
LP2 against Z12 (the same PI, Z12 on the trained thresholds): the crossings, the open run and
landing_pi_open -5.88 against -6.00 ps agree within 0.25 ps on other thresholds; LP5 gave Z12's printed landing figures to the digit (-12.4628 ps, -3.19048, -6, -1.536,
13.4905 mV, 5.49932): the --codes path takes them as the bench does.

### What the runs say
- **The sign.** A higher PI code moves ck later (8.7, 6.3, 3.9 ps for the steps 25 -> 27 ->
  29 -> 31: the PI's own unevenness, 2 codes nominally 7.8 ps). Both PI figures are the centre
  less the trained decision instant: **positive, the trained instant is earlier than the
  centre (move the code up by that many codes); negative, later (move it down)**. At PI 29 both
  are negative: the trained code is late. landing_pi_open_ps fell by 8.50, 6.63 and 4.12 ps over
  the three steps against the crossing's 8.69, 6.28, 3.92 (within 0.4 ps), and the transistor
  eye's open run stayed at 31 .. 84 ps of the UI at every code: the figure follows the code by the
  right amount and sign, and reads +0.19 codes at PI 27, where PI 29's -1.50 put it. The sign in
  the code was right; nothing was changed in the figures, and the lane bench's CI figures are
  unchanged (LP5).
- **landing_pi_ps is the unstable one.** Its centre, the mean of each clock's sub-eyes' peak
  phases, jumps where a sub-eye is flat: ck's low sub-eye's peak at 59 ps on PI 29 and 31, 71 ps
  on PI 25 and 27; so the figure fell by 10.2 ps for the crossing's 6.3 from PI 27 to 29. It
  points the same way as landing_pi_open here but 1.7 codes farther at PI 29. The figure to aim
  at is landing_pi_open.
- **The aperture is inside, and belongs there.** Both figures take the instant as the slicers'
  crossing plus the characterisation's aperture (20.1 ps at ss). The lane itself agrees: its
  decisions match v(slin) against the thresholds only from 7.0 .. 8.3 ps to 35.3 ps after the
  crossing in all four runs (the intersection of the table's rows), which holds 20.1 ps and not
  0; on PI 25 a threshold lies 18.9 mV outside its sub-eye at the crossing and the lane made no
  error. The lane report's "ck to move" (now "ck's crossing to the mean sub-eye centre") leaves
  the aperture out: +7.7 ps at PI 29 and still +3.7 ps at PI 31, where the trained instant is
  2.6 codes late; that line asked for later in A3.
- **Which way the width grows.** At the fixed thresholds 18 13 13 / 18 13 13 the bench's
  subeye_width grows with the code: 0, 0, 0.225, 0.243 UI at PI 25 .. 31, the other way from the
  landing figures. But the bench measures each sub-eye's width about its own peak phase,
  whatever the clock's phase (ebbquad/measure.py subeyes); the PI moves it only through the
  slicers' kickback on slin and the sub-eyes' place against fixed codes. At each sub-eye's widest
  code the smallest sub-eye (ckb's low one) is 0.262, 0.267, 0.269, 0.268 UI: flat within 0.007
  UI over 8 codes. The 0 of PI 25 and 27 (and of A3, PI 26) is ck's low sub-eye at code 18, a
  code that PI 29's waveform chose; its widest code gives it 0.372 .. 0.382 UI there. What the
  PI code does set, the thresholds' distance from the sub-eyes' sides at the decision instant,
  is largest at PI 27 (18.5, **21.3**, 16.2, 13.0 mV), where landing_pi_open reads +0.19 codes.
  So the landing figures point the way of the margin at the instant; the width row at ss does
  not move with the PI by more than 0.007 UI at the best thresholds (0.30 UI is not reached at
  any of the four codes), and a PI moved without its thresholds chosen again can lose a sub-eye
  at a fixed code.
- Not run: tt and ff (the sign and definition are the same code at every corner; the aperture
  there is 14.1 and 10.4 ps); PI codes between the even ones; thresholds chosen again at each PI.

### What changed
- benches/lane_landing.py: the header states the sign (positive: the trained instant is earlier
  than the centre, move the code up by that many codes) and the instant (crossing + aperture),
  with these runs; no figure's arithmetic changed.
- benches/lane_report.py: the report's crossing line says it leaves the aperture out; the open
  run's line says which way to move and to which code.
- benches/lane.py: `--params JSON` with `--codes` (the landing figures on that file's aperture;
  refused without --codes); the report (lane_summary.json) holds the aperture used.
- tools/lane_pi_scan.py and `make lane-pi-scan` (CORNER ss unless given, PI_STEPS -2 0 2,
  PI_SCAN_FROM a lane run folder at the corner, PI_SCAN_JOBS); not in CI.
- Tests: tests/test_lane_landing.py (a known eye shifted by +-2 codes and clocks moved: sign,
  size in ps and codes, the code moved by the figure lands within half a code, the aperture
  inside both figures, garbled inputs fail; the report's direction line), tests/test_lane_pi_scan.py
  (the scan's margins and agreement bracket on known eyes, its source codes refused when missing
  or garbled, its codes file read back).
  `python3 -m pytest -q tests` on the change: 823 passed in 73.9 s.

## The model with the equaliser's noise (2026-12-20)

The model read its margins at 2 mV rms of noise at the slicer input, the slicers' own. The
receive equaliser in front of them has output noise of its own (the ctle bench's noise_rms_mv:
10.36 / 9.72 / 12.57 mV rms at tt / ss / ff over 10 MHz .. 35 GHz). The model now counts the
front end's noise at the decision point: the root sum of squares of the slicers' 2 mV (the
specification's figure, model.rx.SLICER_NOISE_V) and the equaliser's output noise at the lane's
peaking code, which the characterisation measures (model/README.md, "Noise"):
- the ctle part (model/characterise/ctle.py) runs a `.noise` of v(slin) in each code's own deck
  after its transient (no KLU; the part refuses a header that sets it), about the pad at 150 mV
  (the ctle bench's pad_level), from every noise source of the deck: the line's 50 ohm, rx's
  termination, the ctle cell, the code pins' 100 ohm, the six slicers held in reset and their
  inputs' 100 ohm and 1 kohm (ideal supplies, as the ctle bench's); the spectrum is integrated
  over 10 MHz .. 35 GHz with ebbquad.ctle_measure.noise_rms, the ctle bench's own integration;
- the parameter file holds it at each code as ctle.codes[i].noise = {"v_rms": V, "band_hz":
  [1e7, 3.5e10], "pad_v": 0.15}; model/params.py refuses a file without it, naming the entry;
- ser.margin, ser.lane_bathtub and the Slice's noise draws (the logic bench's and the
  training's model) take sqrt((2 mV)^2 + v_rms^2) at each lane's peaking code; `noise_v=` (a
  number) keeps one figure at every code, for tests of a known answer;
- the model bench prints noise_peaking, noise_ctle_mv and noise_total_mv: the margin lane's
  trained peaking code, the equaliser's noise there and the noise that the margin used.

The noise at each code (V rms over 10 MHz .. 35 GHz, the committed model/params, runs NM10 ..
NM12; every run of the change, NM4 .. NM15, gave the same figures to the last digit):
| corner | code 0 | code 1 | code 2 | code 3 | with the slicers' 2 mV, code 1 | ctle bench (code 1) |
|---|---|---|---|---|---|---|
| tt | 10.3162 mV | 10.3568 mV | 10.3782 mV | 10.4008 mV | 10.5481 mV | 10.36 mV |
| ss | 9.6577 mV | 9.7168 mV | 9.7480 mV | 9.7807 mV | 9.9205 mV | 9.72 mV |
| ff | 12.5201 mV | 12.5701 mV | 12.5967 mV | 12.6246 mV | 12.7280 mV | 12.57 mV |

The four codes lie within 0.8 % of each other at each corner (each measured: the code switches
only degeneration capacitance, which shapes the density above a GHz). At code 1 the
characterisation's deck gives the ctle bench's figure to its printed digits, though the two
decks differ in the slicers' inputs (one 0.15 V behind 1 kohm here, the ladder's three
thresholds behind 1 kohm and 500 fF there) and the bench's 1 pS shunts. Most of the power lies
below the symbol rate: 79 / 88 / 61 % below 4 GHz and 94 / 96 / 91 % below 8 GHz at tt / ss / ff
(code 1; the other codes within 0.2 %).

### Runs
| run | command | CPU, wall, load | figures |
|---|---|---|---|
| NM1 .. NM3 | before: `signoff sim signoff/ebb_quad.toml model --corner C --at wire_wck_scale=1.0 --out build/sim/NMx` at tt, ss, ff in turn, in a copy of commit 938230e (`git archive`, build/base/, its own `make kit` and `make logic-bin`) | 245.5 / 208.4 / 283.3 CPU-s (user + system), 1:52 / 1:43 / 2:15; load 1.0 .. 6.9 | the table below; Z11's and Z12's figures (docs/runs.md, "Cost of CI, fifth cut") |
| NM4 .. NM6 | `make characterise CORNER=C` on the change before its commit (tt and ss side by side, then ff) | 134.2 / 120.7 / 190.5 CPU-s, 2:15 / 2:01 / 3:11; load 6.2 .. 2.5 | the noise above; every other entry of each parameter file equal to the committed file's before (model/params at 938230e) to the last digit |
| NM7 .. NM9 | the same on commit 358358a (its tree dirty in model/params only) | 137.4 / 128.9 / 135.9 CPU-s, 2:17 / 2:08 / 2:15; load 3.3 .. 4.7 | the same files as NM4 .. NM6 but the generator entry |
| NM10 .. NM12 | the same on commits ba2c1a9 (tt, ss side by side) and d2716fc (ff), clean trees: the committed model/params/tt.json, ss.json, ff.json | 109.0 / 102.9 / 136.9 CPU-s, 1:49 / 1:43 / 2:16; load 2.7 .. 4.3 | the same; against the files before: only ctle.codes[0..3].noise added and the generator entry (the commit) changed, every other entry equal |
| NM13 .. NM15 | after: the model bench as NM1 .. NM3, on commit be735bc (NM14, NM15 with model/README.md edited) | 223.8 / 178.3 / 133.3 CPU-s, 1:37 / 1:17 / 1:01; load 2.7 .. 4.2 | the table below; each run's own parameter file equal to the committed one of its corner but the generator and run entries |
| NM16 | `signoff sim signoff/ebb_quad.toml logic --out build/sim/NM16` on commit be735bc (the committed parameter files with the noise; model/README.md and docs edited) | 88.1 CPU-s (87.6 + 0.5), 1:27; load 3.0 .. 3.6 | logic_failures 5 of 9 (missed; 0 before, CK19): train_tt, train_ss, train_ff, offsets_3sigma and skew each with thresholds 3 to 4 codes from the model's eye centre (PI within 2, 3 codes at one lane of skew), train_ss and train_ff with one lane's eye search timed out; registers, tx_order, closed_eye, bit_error pass |
| NM17 | `python3 build/nm17_check.py` (scratch): ser.margin on the committed model/params/tt.json at NM1's trained codes (the 2 mV training, benches/lane_model.py trained_slice), with noise_v=2e-3 and with the counted noise | 49.7 CPU-s (49.2 + 0.5), 0:49; load 3.2 .. 3.3 | noise_v=2e-3: 0.09013691630209464 UI (lane 5, slicer 4: NM1's 0.0901369, the old path kept); counted: 0 (lane 0, slicer 0; 10.508 .. 10.569 mV at the lanes' codes 0, 1, 2): the margin's 0 comes from the noise, not from the codes that the noisier training left |
| PT1 | `python3 -m pytest -q tests` at the end, beside NM16 | 105.0 CPU-s (97.1 + 7.9), 1:46; load 3.0 .. 3.8 | 846 passed |

Cost of the noise: the .noise and its operating point cost about 0.05 CPU-s a code, 0.2 CPU-s a
corner: the code-1 deck of NM7 with its transient replaced by an op, run with and without its
noise lines (build/nmproto/cpu, scratch), gave 0.307 and 0.252 s of ngspice's analysis time
and 122 and 116 iterations (the noise's op converges from the transient's solution in 6); five
runs each of the two took 0.17 .. 0.30 and 0.17 .. 0.28 CPU-s, within their spread. The ctle
part's own CPU figure (cpu_ctle_s) ran from 18.6 to 33.9 s over NM4 .. NM15 (26.7 / 28.6 / 34.0 s
in NM1 .. NM3) with the machine's load: the 0.2 s is below that spread, and no before/after pair
at one load resolves it.

### The model bench before (2 mV) and after (the counted noise)
| corner | run | margin_ui | margin_linear_ui | train_word_clocks | pi_code_error | threshold_code_error | offset_before / after | lanes_done | noise used at margin_lane's code |
|---|---|---|---|---|---|---|---|---|---|
| tt | NM1 | 0.0901369 | 0.0475913 | 46,040 | 1 | 1 | 16.77 / 1.29 mV | 8 | 2 mV |
| tt | NM13 | 0 | 0 | 46,019 | 2 | 3 | 25.81 / 1.29 mV | 8 | 10.548 mV (code 1: 10.357 mV of the equaliser's) |
| ss | NM2 | 0.026855 | 0.00236253 | 45,839 | 1 | 1 | 25.81 / 1.29 mV | 8 | 2 mV |
| ss | NM14 | 0 | 0 | not printed (lane 2's eye search timed out) | 2 | 3 | 29.68 / 1.29 mV | 7 | 9.920 mV (code 1: 9.717 mV) |
| ff | NM3 | 0.129746 | 0 | 45,983 | 1 | 1 | 19.35 / 1.29 mV | 8 | 2 mV |
| ff | NM15 | 0 | 0 | not printed (lane 4's eye search timed out) | 2 | 4 | 30.97 / 1.29 mV | 7 | 12.754 mV (code 2: 12.597 mV) |

With today's equaliser the margin is 0 at every corner: at 10 to 13 mV rms at the decision
point some slicer's estimated error rate at its own sampling instant is at or above 1e-12 (the
first such, lane 0's slicer 0, at each corner; ser.margin gives 0 then). The rows margin, margin_stretch
(0.1, 0.14 UI) are missed at every corner (tt's and ss's were missed before too; ff's margin row
met at 0.1297 before), and train_threshold is missed at every corner (3 / 3 / 4 codes against at
most 1): the training decides under the counted noise while its judge, the model's eye
centre, is noiseless (the cause of each code's move is not separated by a run);
train_pi stays within its 2 codes (2 at each corner). At ss and ff one lane's eye search ended in
its time-out (timeout_eye; no train_word_clocks, so train_time gives no value). offset_before
is the largest offset that the training measured before its trim: it moves with the noise on
its measurement (the same drawn offsets, seed "slice"); offset_after stays 1.29 mV. The trained
codes change at every corner (the training's model sees more noise):
| corner | lane | before (NM1 .. NM3): level msb/lsb, de-emphasis, PI, thresholds, peaking | after (NM13 .. NM15) |
|---|---|---|---|
| tt | 0 | 4/3, 0, 63, 11 11 17 13 15 12, 1 | 2/3, 1, 29, 13 7 14 17 15 9, 1 |
| tt | 1 | 4/3, 0, 26, 15 12 18 14 16 13, 1 | 2/4, 0, 26, 13 9 18 13 16 9, 1 |
| tt | 2 | 2/3, 0, 5, 14 13 16 10 13 13, 1 | 2/3, 0, 4, 15 11 14 8 11 12, 1 |
| tt | 3 | 2/3, 0, 1, 14 15 11 14 12 14, 0 | 2/3, 0, 1, 15 17 12 12 12 15, 0 |
| tt | 4 | 2/3, 0, 31, 11 18 13 14 13 12, 1 | 3/2, 0, 62, 9 17 14 14 11 14, 1 |
| tt | 5 | 2/3, 0, 0, 13 12 19 13 12 13, 2 | 2/3, 0, 1, 10 9 22 10 9 14, 1 |
| tt | 6 | 2/3, 0, 0, 12 12 14 17 12 17, 1 | 2/3, 0, 32, 12 10 14 19 10 17, 1 |
| tt | 7 | 2/4, 0, 63, 14 16 12 12 15 14, 1 | 2/3, 0, 1, 13 14 10 9 14 14, 1 |
| ss | 0 | 4/4, 0, 29, 12 9 11 18 14 8, 1 | 4/3, 0, 28, 13 7 12 18 14 7, 1 |
| ss | 1 | 4/3, 0, 25, 15 9 18 15 14 9, 0 | 2/3, 1, 22, 21 6 11 20 13 4, 1 |
| ss | 2 | 3/3, 1, 1, 21 10 10 14 11 7, 1 | 2/4, 1, 63, 22 12 7 15 13 5, 1 (not done: eye time-out) |
| ss | 3 | 3/3, 0, 0, 19 14 8 19 12 10, 0 | 4/4, 0, 1, 20 17 5 20 12 9, 1 |
| ss | 4 | 4/3, 0, 29, 10 18 12 14 11 11, 0 | 2/3, 0, 30, 9 17 10 16 9 8, 0 |
| ss | 5 | 4/3, 0, 62, 14 11 19 14 10 11, 1 | 1/3, 0, 62, 13 5 13 13 6 6, 1 |
| ss | 6 | 4/4, 0, 62, 15 11 10 20 11 14, 1 | 1/3, 1, 27, 17 8 5 24 7 8, 1 |
| ss | 7 | 4/3, 0, 30, 17 15 9 12 14 11, 1 | 2/3, 1, 29, 19 14 6 16 15 7, 1 |
| ff | 0 | 3/3, 0, 63, 11 11 15 14 15 12, 0 | 2/3, 1, 62, 15 8 10 21 14 5, 2 |
| ff | 1 | 3/3, 0, 27, 13 11 18 13 15 12, 0 | 3/3, 1, 25, 18 9 17 18 13 7, 1 |
| ff | 2 | 3/3, 0, 6, 16 13 13 11 13 11, 1 | 2/3, 0, 5, 12 11 15 7 11 11, 0 |
| ff | 3 | 4/4, 0, 2, 17 17 12 15 14 13, 0 | 1/3, 0, 5, 18 16 4 17 11 7, 1 |
| ff | 4 | 4/4, 0, 62, 11 17 15 13 13 14, 0 | 2/3, 1, 0, 13 19 12 19 10 7, 1 (not done: eye time-out) |
| ff | 5 | 3/3, 1, 0, 16 11 20 16 11 11, 1 | 1/2, 0, 1, 8 7 20 9 8 11, 0 |
| ff | 6 | 3/3, 0, 0, 12 13 15 16 12 18, 0 | 3/3, 0, 2, 13 11 11 18 11 17, 1 |
| ff | 7 | 4/3, 0, 0, 13 15 13 11 15 16, 0 | 3/3, 0, 63, 12 18 11 9 14 15, 0 |

The logic bench (NM16) judges the training on the same counted noise against the same noiseless
eye centre with the same tolerances (1 threshold code, 2 PI codes): its five training cases miss
as the model bench's train_threshold does. Its judge and its cases are the logic's known
answers; whether they should be read at the slicers' 2 mV (noise_v=2e-3 in rtl/tb/logic's
Slice) is left open here: no run of that was made, and rtl/tb/ was not changed.

What the runs do not show: the figures of a quieter equaliser (a redesign made in another worktree at the same time: the next sections); the
lane bench (not run: its training sees the counted noise too); the model bench at
wire_wck_scale 2.0 (not run); correlation of the noise from symbol to symbol (not modelled:
model/README.md, "Noise").

## The quiet receive equaliser (2026-12-20)
ctle v6 (analog/ctle.sp): ctle v4's topology with the current gain 4 (NMOS 1:2, PMOS 1:2; v4 8)
and Rdeg 1500 ohm on a pair of 96 + 96 fins with 64-fin tails, the main offset sink degenerated
(Rs_off 450 ohm), the main sink's gate and the reference-side tail's gate behind 2 Mohm RC
filters (0.8 and 1.6 MHz), a replica of 1/32, the string at half its resistance, and a
start-up timer (an RC from vdd and inverters) that shorts the filters and runs a copy of the OTA
five times its size for about 3.7 / 5.1 / 2.6 ns at tt / ss / ff. The cause, ctle v4's noise
(10.36 / 9.72 / 12.57 mV rms at tt / ss / ff), is in docs/failures.md, "The noise of ctle v4".
Runs with `/usr/bin/time -v` in the worktree (QN9 in a copy of it, build/wt5); CPU is user +
system, children included; the machine's load average 1.2 to 3.8 throughout (this section's
runs and those of another worktree).

### Scratch runs (QNS, build/qn, not committed)
`build/qn/harness.py CAND CORNER MODE OUT` writes the ctle bench's circuit (benches/ctle.sp up to
its control section: the source, pad, termination, six slicers, thresholds, clocks) with a
candidate block and its own analyses, under the corner's model card, temperature and parameters
as signoff writes them, and runs ngspice (one thread, the project's start-up file): `noise`
(`noise v(slin) Vsrc dec 20 10meg 35g 1`, no KLU, the integrated plot written as an ASCII raw
file; build/qn/budget.py sums each device's `onoise_total_<device>` in quadrature and groups
them), `ac` (the bench's AC at the pad's 0, 150 and 300 mV, each code's AC at 150 mV, the DC
sweep at code 1; build/qn/acfig.py measures them with ebbquad/ctle_measure.py as the post script
does), `op`, `start` (the pad at 150 mV DC, the clocks held low, `tran 10p 12n 0 10p uic`: every
node at 0 V and every source at its value from t = 0, as the lane's transient operating point)
and `ramp` (the same with both supplies ramped over 200 ps); build/qn/st.py reads slin against
the operating point's slin (its end). Candidates are edits of ctle v4 by build/qn/mk.py, each a
tag (QNS-c1 .. QNS-final6). On ctle v4 the harness gave the bench's figures again to the digits
printed (noise 10.33 mV against 10.36 over a sweep ending at 35 GHz; DC gain, peaking, levels,
codes, spread, bandwidths, RLM and power as QN1), and v4's start-up 0.90 / 2.71 mV from its end
at 4 ns at tt / ss (within 3 mV from 2.87 / 3.88 ns), as its header states. Each harness run
took 2 s (noise), 8 .. 15 s (ac), 10 .. 25 s (start) of CPU.
| tag | what changed (from v4 unless said) | figures (tt unless said) |
|---|---|---|
| QNS-v4 | ctle v4, noise-only | 10.33 mV rms; the 1/16 replica 79 % of the power (Nmn_off_r 29.1 %, Nmp_t2_r 21.6, Nmn_dio_r 12.6, Rdeg_r 4.4, Nmn_mir_r 3.6, Nmp_pd_r 3.0), the bias 6.8 %, Nmn_off 4.8 %, the mirrors 4.2, the tails 2.8, the pair 1.8: the earlier device-by-device reading of ctle v4's noise (docs/failures.md, "The margin with the equaliser's noise") to its digits |
| QNS-c1 | RC filters (1 Mohm with 200 / 200 / 100 fF) on the main sink's gate, both main tails' gate and Nmn_ks's gate | 3.91 mV: the replica 0.02 %, the bias 0 %; left Nmn_off 2.27 mV, Nmp_t2 1.62, Nmn_dio 1.50, Nmp_ref 1.04, Nmn_mir 0.92, Nmp_pd 0.84: the main path alone 3.9 mV (an estimate of 4.9 mV had counted the bias with it) |
| QNS-c2 | c1 with NMOS 1:2 (Nmn_dio 32 fins), Rdeg 1400, Cdeg x 2.21 | 2.59 mV; DC gain 0.91 dB, peaking 5.24 dB (the shelf lower: the pair's 1/gm against a smaller Rdeg) |
| QNS-c3 | c2 with Rs_off 1500 ohm and 370 ohm on Nmp_t2's source | 2.34 mV at tt, 2.35 ss, 2.35 ff; peaking 4.72 / 4.38 / 4.28 dB, the bottom level 9.0 GHz at ss |
| QNS-c4 | c3, pair 128 fins, Cdeg x 2.8 | 2.33 mV; the bottom level 2.63 dB, 9.4 GHz, spread 3.08 dB |
| QNS-c8 | 56-fin tails, pair 128, Rdeg 1700, Rs_off 900 on 64 fins | 2.41 mV; slin at 150 mV 244.7 mV: the replica's tails rounded to 3 fins for 3.5 (s2 - d2 0.10 V with 128 fins) |
| QNS-c15 | 64-fin tails (Rbeta 6600), pair 128, Rdeg 1500, Cdeg x 2.6 | 2.63 mV; DC 1.66 dB, peaking 7.10 dB, codes 7.55 / 7.10 / 6.81 / 6.45 |
| QNS-d1, d4 | pair 96, Rdeg 1500, Cdeg 62 fF and shares x 3.6; d1 with 200 ohm on Nmp_t2's source | d1 2.48 mV, bottom level 11.4 GHz, DC 1.25 dB; d4 2.62 mV, 12.6 GHz, DC 1.35 dB, 1027 uA, 719 uW |
| QNS-d5 | d4 with the replica at 1/32 | 998 uA, 699 uW; at ss rep 220.4 mV against vt 206.2 (vbn 0.33 V: the OTA's output device near triode), the top level -2.51 dB; ff 955 uW |
| QNS-d7 | d5 with Nmn_off 128 fins, Rs_off 600 | the bottom level 11.4 GHz against 12.6; ss rep - vt 5.8 mV |
| QNS-e2 | the bias unfiltered on both tails | 3.90 mV: the bias 2.90 mV (Nmn_bm 1.62, Nmn_bd 1.46, Nmp_bref 1.44, Rbeta 0.90, Nmn_su 0.76) |
| QNS-e1 .. h1, i1, j1 | first start-up timers: switches across the filters, an OTA tail boost, Nmn_su 8 fins, the string's decoupling halved (j1) | e1 .. h1 misread: the harness's source still stepped the pad to 200 mV at 0.1 ns (fixed from QNS-g1 on; their figures are not used); i1: within 3 mV only from 4.55 ns at ss, the bias (vbp) loaded through the switch by Cf_bp settling to 5 ns; j1: vref settled by 3 ns at ss (v4's string: 4.6 mV short at 4 ns) |
| QNS-k1, k3 | the nb filter removed (k1) or kept (k3) | 2.68 / 2.64 mV |
| QNS-l3 | a larger OTA tail while the timer runs | the loop's end moved by the boosted OTA's own offset: slin 8 mV from its end at ss after the timer |
| QNS-m3, m5 | switches of 2 (m3) and 4 fins (m5) with half-size dummies, an OTA copy x 3 | m3 +11.5 mV at 4 ns at tt (vbnf 7 mV behind vbn); m5 within 3 mV from 2.94 / 3.93 ns at tt / ss, -3.5 mV left at ff |
| QNS-n1, n3 | Nmp_t1 on vbp, Nmp_t2 alone on vbpf | DC gain 1.38 dB (s1-type doublet gone); the decoupling of vref / vpc / vt halved: peaking 0.24 dB lower (n1 against n3) |
| QNS-q1, q2 | both tails on vbpf with 400 / 200 fF | ss -96 / +10 mV at 4 ns |
| QNS-r1, r2 | Cdec_vref 25 / 50 fF (v4's string) | peaking 6.21 / 6.40 dB, the bottom level 11.9 / 12.3 GHz |
| QNS-s1, s2, s3 | both tails on vbpf with 50 fF (s1), Cdec_vref 100 fF (s2), Nmp_t1 behind its own 5 kohm / 200 fF (s3) | s1 DC gain 0.88 dB at 10 MHz against the DC levels' 1.4 (Nmp_t1's Miller coupling from s1 into vbpf: a doublet below 1 MHz); s2 +0.11 dB, +0.2 GHz; s3 1.41 dB, peaking 6.22, codes 6.86 / 6.22 / 5.77 / 5.18 |
| QNS-t1, t3, t4 | Rdeg 1400 / 1500 / 1350 with Cdeg 70 / 68 / 76 fF | t3 DC 1.41, peaking 6.48, codes 7.04 / 6.48 / 6.09 / 5.57, bottom 11.9 GHz; t1 bottom 10.6 GHz, spread 2.01; t4 10.0 GHz, 2.27; t3's own RC on Nmp_t1: +43 mV at 4 ns at ss |
| QNS-u1, u2, v1, w1 .. w5, x1, x2, y1 .. y4, z1 .. z4 | Nmp_t1 on vbp with 50 / 20 fF, Nmn_off 64 / 96 fins, the timer 150 .. 270 kohm, no copy (w3), no dummies (w5), the copy off early (w4, z2, z4), 1 Mohm / 200 fF on vbn (x1, x2), a long timer (y*) | w5 -8 mV left at ff; x2 +31 mV at 4 ns at ss; y1 (dummies half the switches, long timer): the switches' own step -0.5 mV at tt; y3 (the copy off with the switches) -2.0 mV; w4 (the copy off early) +15 mV at 4 ns at ss; z2 within 3 mV from 5.6 .. 5.8 ns |
| QNS-A1 .. A4 | the string at half its resistance, Cdec 100 / 50 / 20 fF, Cdec_nb 50 fF, Rs_off 450 | A4: peaking 6.54, bottom 12.4 GHz at tt; ss bottom 10.7 GHz, top -2.35 dB; ff 967 uW; within 3 mV from 5.0 .. 6.0 ns |
| QNS-B1, C1, C2 | the copy turned off by stbd (after the switches), the PMOS dummy 3 fins, Cf_bp 50 / 75 fF | C1 within 3 mV from 3.44 / 3.95 / 2.64 ns at tt / ss / ff; C2 (75 fF) +7.6 mV left at tt |
| QNS-C4, D1 .. D4, E1, E2, F1, F2, G1, G2, H1, H2 | the OTA mirror 2 fins (C4: rep - vt 3.6 mV at ss, slin 222.9 mV, top level -2.13 dB), PMOS switch 5 / 6 fins with dummy 3 / 4, the copy x 5, the timer's edge sharpened, the copy's tail gate behind 20 kohm / 10 fF, the timer 160 .. 240 kohm | E1: the copy's turn-off kicked vbp +3 mV and slin -6 mV for 0.15 ns at ss; F1 (160 kohm) +4.3 mV left at tt; G1 (200 kohm) ss beyond 3 mV at 5.05 .. 5.25 ns; G2 (240 kohm) to 6.4 ns |
| QNS-dbg3 | one voided skewed run's deck (QN11, tt, res_scale 0.8, cap_scale 0.9, 0 C, 0.735 V) run by hand with the block as is, without the timer (its signals tied), without the OTA's copy, without both, and with nodesets on the timer's and the copy's nodes | as is: past 370 CPU-s with 7 of 14 plots (stopped at 400 s); without the timer 80 CPU-s, 13 plots; without the copy 159 CPU-s, 12 plots; without both 34 CPU-s, all 14; nodesets: 2 plots in 300 s |
| QNS-final2 .. final6 | the committed block's netlist: dummies' sources through 1 Mohm (final2), the copy's mirror node clamped (final3), the NMOS dummy 3 fins (final4), the dummies through 100 kohm (final5), Ro_otc (final6 = analog/ctle.sp) | final6: noise 2.78 / 2.69 / 2.88 mV at tt / ss / ff; start (all nodes at 0 V): within 3 mV from 2.88 / 4.00 / 1.80 ns, 2.45 / 2.95 / 2.00 mV from its end at 4 ns; ramp: 3.04 / 4.16 / 1.96 ns, 2.37 / 3.89 / 2.03 mV at 4 ns |

### Bench runs
| run | command | block | figures | CPU, wall |
|---|---|---|---|---|
| QN1 | `signoff sim signoff/ebb_quad.toml ctle --corner tt --out build/sim/QN1` | ctle v4 (commit 938230e) | CE15's tt figures to the digits printed: noise 10.3569 mV, DC gain 1.7359 dB, peaking 6.6039 dB, RLM 0.95915, 668.35 uW, kick 13.541 mV, rise 12.459 ps | 37.3 s, 0:37 (load 1.2) |
| QN2 | the same at tt, ss, ff, `--out build/sim/QN2_C` | a cut before the start-up's last form (QNS-h1: both tails on vbpf with 400 fF, Nmn_off 128 fins, Nmn_su 8 fins) | noise 2.71 / 2.60 / 2.79 mV; peaking 6.60 / 6.17 / 6.02 dB; DC gain 1.52 / 0.62 / 1.84 dB; ctle_power 1046 uW at ff (failed: Nmn_su's 82 uA) | 37.5 / 42.1 / 37.1 s |
| QN3 | the same, `QN3_C` | dummies with source and drain on the filtered node | tt, ss measured (noise 2.80 / 2.70 mV; at ss rlm at code 3 0.840 against 0.909 at the other codes, its DC sweep off by 26 mV at pad 50 mV: singular matrices at the dummies' internal nodes); ff voided: "Transient op failed" | 86.7 / 51.3 / 52.5 s |
| QN4, QN4b | the same (QN4b ff only, with Ro_otc) | the dummies' sources through 1 Mohm (QNS-final2) | tt, ss as QN10 within 0.01 dB; ff voided (the tran's operating point; killed after the first failures in QN4) | 49.6 / 54.6 s; QN4b 109.9 s |
| QN6 | the same, `QN6_C` | the copy's mirror node clamped, 2-fin NMOS dummy (QNS-final3) | all three measured: noise 2.80 / 2.69 / 2.90 mV | 88.5 / 47.0 / 59.2 s |
| QN7 | the same, `QN7_C` | the NMOS dummy 3 fins (QNS-final4) | tt, ss measured; ff voided: "Transient op failed" at the ac of code 2 and a level ac | 70.2 / 62.4 / 153.9 s |
| QN9 | ff in a copy of the worktree (build/wt5), `--out build/sim/QN9_ff` | the dummies' sources through 100 kohm (QNS-final5) | voided as QN7 | 157.7 s |
| QN10 | `signoff sim signoff/ebb_quad.toml ctle --corner tt` (ss, ff) `--out build/sim/QN10_C` | ctle v6 as committed (QNS-final6) | the header's Results: tt / ss / ff DC gain 1.395 / 0.654 / 1.724 dB, peaking 6.545 / 6.093 / 6.069 dB, levels 42.67, 162.51, 281.38, 391.27 / 59.12, 166.70, 275.52, 370.19 / 37.46, 162.56, 286.34, 403.14 mV, RLM 0.9457 / 0.9131 / 0.9582, 702.3 / 616.7 / 959.2 uW, rise 12.85 / 17.60 / 10.04 ps, kick 13.53 / 11.15 / 16.66 mV, spread 1.689 / 1.585 / 1.236 dB, bottom level 11.92 / 10.25 / 14.93 GHz, codes 7.114 / 6.545 / 6.146 / 5.625, 6.384 / 6.093 / 5.919 / 5.728, 6.998 / 6.069 / 5.424 / 4.591 dB, **noise 2.799 / 2.691 / 2.904 mV**; every ctle row met | 50.7 / 41.9 / 46.2 s, 0:51 / 0:42 / 0:46 (load 1.7 to 2.5, three at once) |
| QN11 | `signoff sim signoff/ebb_quad.toml ctle --corner tt,ss,ff --at res_scale=0.8,1.2 --at cap_scale=0.9,1.1 --at vdd=0.665,0.735 --at temp=0,105 -j 4 --out build/sim/QN11` (CE13's sweep) | ctle v6 | **not finished**: stopped by hand after 26 min 23 s of wall (the deadline); 22 runs measured (tt 10 of 16, ss 12 of 16), 8 voided by "Transient op failed" (tt at 0 C: res_scale 0.8 with 0.735 V at both cap_scales, res_scale 1.2 at all four; ss at 0 C, 0.735 V, cap_scale 0.9, both res_scales), 4 cut off while running (2 at ss, 0 C, 0.735 V, cap_scale 1.1, with failed operating points already; ff's first 2), ff's other 14 not started. Over the 22: largest AC gain over DC at any code or level 8.50 dB at 3.81 GHz (tt, res_scale 1.2, cap_scale 1.1, 105 C, 0.735 V); slin's noise density nowhere above its 200 MHz value (no peak); noise 2.29 .. 3.08 mV (3.08 / 3.01 at tt, res_scale 1.2, 105 C, 0.735 V); peaking codes 0 / 1 / 2 / 3 4.91 .. 8.49 / 4.39 .. 7.95 / 4.04 .. 7.59 / 3.61 .. 7.12 dB; DC gain -0.64 .. +1.07 dB (below -0.5 at ss, res_scale 0.8, 105 C, 0.665 V); the levels' DC gain down to -4.01 dB (top) and -1.69 (bottom); RLM 0.873 .. 0.965; power 480 .. 1162 uW (above 1000 at res_scale 0.8, 105 C, 0.735 V at tt and ss); level spread 0.58 .. 1.97 dB; kick 10.2 .. 14.3 mV; the bottom level's bandwidth 10.2 .. 16.5 GHz; slin at 150 mV 216.8 .. 241.7 mV | 5,332 s of ngspice analysis time over the 30 runs that ended (the voided ones 5 to 10 min each), 4 at once, load about 4 |
| QN12 | `patch -p1 --dry-run < tests/faults/fault_circuit.patch` on the worktree (the patch's context made again for ctle v6: Cdeg 6.8 fF for 68 fF), then the patch applied in a copy of the worktree (build/wt12) and `signoff sim signoff/ebb_quad.toml ctle --corner tt --out build/sim/QN12_fault_tt` there | the fault's block | the patch applies; ctle_peaking missed: 2.88 dB at tt (3 .. 8), so fault_circuit is caught (the scratch AC of the same block: 2.62 dB at ss, 2.28 at ff); the new row ctle_noise met, 2.76 mV | 73.1 s, 1:13 |

Not met, with the runs above (docs/failures.md, "The noise of ctle v4"): the noise's 2 mV aim
(2.80 / 2.69 / 2.90 mV at tt / ss / ff; the 3 mV bound met, and added to signoff/ebb_quad.toml as
ctle_noise on branch `quiet`; not in main, where ctle v4 stays: the next section); the bottom level's bandwidth 4 .. 6 % below ctle v4's and the top level's DC gain
at ss -2.10 dB against -2.01; the sweep of the 48 skewed runs, stopped unfinished with 8 voided
operating points at 0 C (ctle v4: 48 of 48); the bench's CPU up by about a third at tt. Not
run: the model bench and the lane on ctle v6 (the model's parameter files are ctle v4's).

## The quiet equaliser in the lane (2026-12-20)
ctle v6 (the section above, branch `quiet`, commit 2b15683) taken through the model's
characterisation, the model bench, the logic bench and the lane bench, in a worktree of main at
commit d139eac with the block's file replaced (`build/` of worktree `integ`; every run a folder
of its own under `build/sim/`). **Outcome: ctle v6 is not the product.** Its noise meets the 3 mV
bound, but its eye is smaller than ctle v4's, the model's margin is 0 with its noise counted as
with v4's, and on it the training's thresholds land 2 codes from the model's centre at tt and ss
even at 2 mV of noise (train_threshold and the logic bench's training cases, rows met on ctle v4,
miss). ctle v4 stays in `analog/ctle.sp`; ctle v6's second cut is kept on branch `ctle6c`
(commit 31f4f9b). Load: two to three runs of this list at once and the sweep I6, about 4 to 9 of
8 cores.

| run | command | block | figures | CPU, wall |
|---|---|---|---|---|
| I0 | `make characterise CORNER=tt` (ss, ff), three at once | ctle v6, first cut (commit e90955e, the netlist of 2b15683) | refused at every corner: "ctle: code 1: the fitted step ends at 0.9790, more than 0.02 from 1" at tt (ss 0.9786 at code 1, ff 0.9793 at code 0). A scratch AC of the characterisation's own deck at tt: 0.5992 at 1 kHz, 0.5902 at 12.6 MHz, 0.5901 at 40 MHz (1.5 % below DC from 1 to 100 MHz); Cf_bn 1 pF lifts 0.4 % of it, Cf_bp 500 fF 0.9 %, both 1.3 % (the couplings into the filtered gates vbnf and vbpf through Nmn_off's and Nmp_t2's drain-gate capacitance, held by 2 Mohm for microseconds) | 3 runs, about 4 min of wall each |
| I0s | scratch start-up (the bench's circuit from 0 V, the supplies at their values, as the lane's transient operating point) with Cf_bn 1 pF and Cf_bp 500 fF | first cut with the larger filters | slin 153 mV at 12 ns at tt against its 224 mV (the filters not charged while the timer's switches are on; vbnf at 2 mV at 12 ns); rejected | about 60 s each |
| I1 | `signoff sim signoff/ebb_quad.toml ctle --corner tt` (ss, ff) `--out build/sim/I1_ctle_C` | a cascode on the reference tail, gate vpc | tt, ss measured (tt: DC 1.62 dB, peaking 6.23 dB, RLM 0.944, 690 uW, spread 1.95 dB); ff: every per-code AC after the first voided ("Transient op failed, timestep too small"), 455 s of ngspice analysis, no figures; rejected | tt 75 s |
| I2 | the same, `--out build/sim/I2_ctle_C` | the cascode's gate on vt (ctle v6, second cut; branch `ctle6c`) | tt / ss / ff: DC gain 1.604 / 0.842 / 1.969 dB, peaking 6.315 / 5.811 / 5.852 dB, levels 38.9, 161.0, 281.8, 393.1 / 53.3, 163.7, 274.2, 369.8 / 32.8, 160.7, 286.8, 405.4 mV, RLM 0.9425 / 0.9063 / 0.9549, 693 / 603 / 945 uW, rise 13.3 / 18.4 / 10.3 ps, kick 13.5 / 11.2 / 16.7 mV, **noise 2.758 / 2.643 / 2.854 mV**, peaking codes 0..3 6.87 / 6.32 / 5.93 / 5.42, 6.10 / 5.81 / 5.64 / 5.45, 6.76 / 5.85 / 5.22 / 4.41 dB, the level spread 1.96 / 1.90 / 1.48 dB, the bottom level's bandwidth 11.0 / 9.4 / 13.6 GHz; every ctle bound met | 75.6 / 54.4 / 61.2 CPU-s |
| I2c | `make characterise CORNER=C` on I2's block | ctle v6, second cut | accepted at tt, ss, ff: the ctle steps end at 0.9845 .. 0.9881 (tt), 0.9803 .. 0.9848 (ss), 0.9855 .. 0.9885 (ff) of DC over codes 3 .. 0; noise 2.72 .. 2.75 mV at tt over the codes | about 4 min each |
| I2s | scratch start-up on I2's block, the same harness as QN's | ctle v6, second cut | slin 2.3 / 2.9 / 1.8 mV from its operating point at 4 ns at tt / ss / ff (the first cut 2.45 / 2.95 / 2.00) | about 60 s each |
| I3 | `signoff sim signoff/ebb_quad.toml lane --corner tt` (ss, ff) `--out build/sim/I3_lane_C`, three at once | ctle v6, second cut; the training on the counted noise | 0 errors of 144 at each corner; subeye_height 72.92 / 57.91 / 78.41 mV; **subeye_width 0.4026 / 0 / 0.4829 UI** (ctle v4, Z11: 0.4527 / 0.2201 / 0.5333); rlm_trained 0.9606 / 0.9625 / 0.9311; energy 0.908 pJ/bit at tt; agree_height 5.71 / 2.40 / 3.42 %, agree_width 12.29 / 7.46 / 9.03 %; trained codes tt 2/3, de-emphasis 0, peaking 1, PI 0; ss 4/4, 0, 1, PI 63; ff 2/3, 0, 1, PI 0; the lane's training threshold_code_error 2 / 2 / 1 | about 10 min of wall each |
| I4 | `signoff sim signoff/ebb_quad.toml model --corner tt` (ss, ff) `--at wire_wck_scale=1.0 --out build/sim/I4_model_C` | ctle v6, second cut; the training on the counted noise | margin_ui 0 / 0 / 0, margin_linear_ui 0 / 0 / 0; train_word_clocks 46,019 / 46,070 / 46,061; train_pi 1 / 1 / 1; **train_threshold 2 / 2 / 1** (the row allows 1); noise at the decision point 3.41 mV at tt (equaliser 2.76) | about 5 min of wall each |
| I4a | scratch: `ser.margin` on I4's tt file (build/scr/marg.py, not committed) at I4's trained codes and at each lane's model eye centre (Slice.eye_centre, level 2/3, de-emphasis 0, peaking 1) | ctle v6, second cut | trained codes: 0 counted, 0.0483 UI at 2 mV; eye centres: 0 counted, 0.0105 at 2 mV (lanes 0.011 .. 0.082); ctle v4's tt file (NM13) at its eye centres: 0.0952 UI at 2 mV (lanes 0.095 .. 0.149), 0 at 3.4 mV (lane 0; the other lanes 0.067 .. 0.124); every peaking code and de-emphasis 0 / 1 at the eye centres on I4's file with the counted noise: 0 .. 0.013 UI on the best lane, 0 on the worst | about 40 s a margin |
| I4b | scratch: `model/report.py` on I4's tt file and on NM13's (ctle v4) | v6 second cut against v4 | linear ceiling 66.5 mV, 0.371 UI against 77.3 mV, 0.442 UI; the lane bench's model eye 59.0 mV, 0.352 UI against 63.7 mV, 0.409 UI: the smaller eye is the block's, not the noise's | 7.4 / 3.4 CPU-s |
| I5 | `signoff sim signoff/ebb_quad.toml logic --corner tt --out build/sim/I5_logic` on I2c's parameter files | ctle v6, second cut; the training on the counted noise | logic_failures 4 of 9: train_tt, train_ss, offsets_3sigma, skew (thresholds 2 codes from the model's centre; train_ss lane 2 slicer 2 at 9 against 16) | about 3 min |
| I7 | the same, `--out build/sim/I7_logic`, the training on the slicers' 2 mV alone (rtl/tb/logic/bench.py TRAIN_NOISE_V) | ctle v6, second cut | logic_failures 2 of 9: train_tt and train_ss, threshold error 2 codes; offsets_3sigma, skew, train_ff pass (1 code) | about 3 min |
| VA, VB, VC | `signoff sim benches/characterise.toml characterise --corner tt --out build/sim/ch_tt` in three detached worktrees of main with I2's block and: VA Rdeg 1800 ohm (Rdeg_r 57.6 kohm); VB every degeneration capacitor x 0.8; VC both; then the model's linear ceiling (eye.linear_ceiling, level 2/3) at each peaking code | ctle v6, second cut, re-tuned | smallest sub-eye h / w at codes 0 / 1 / 2 / 3: I2 63.8 / 0.330, 66.5 / 0.371, 69.6 / 0.382, 68.4 / 0.388; VA 47.0 / 0.205, 56.1 / 0.328, 58.0 / 0.374, 60.3 / 0.442; VB 65.6 / 0.357, 70.7 / 0.375, 65.7 / 0.364, 55.0 / 0.373; VC 54.8 / 0.304, 59.8 / 0.387, 62.6 / 0.426, 60.5 / 0.422 mV / UI (ctle v4 69.0 / 0.409, 77.3 / 0.442, 79.1 / 0.445, 71.1 / 0.422): a larger Rdeg buys the width back and loses the height | about 4 min each, three at once |
| VC2 | VC's block: the ctle bench at tt, ss, ff, the characterisation at ss and ff, the model's margin at the eye centres | VC | noise 2.74 / 2.63 / 2.84 mV; DC gain 0.49 / -0.23 / 0.81 dB; peaking 6.81 / 6.45 / 6.11 dB; RLM 0.954 / 0.923 / 0.963; the bottom level's bandwidth 14.2 / 11.1 / 18.2 GHz; the top level's DC gain at ss -2.44 dB; steps 0.9806 .. 0.9890; linear ceilings ss 49.9 / 0.318 (code 3), ff 62.6 / 0.517 (code 1); the margin at the eye centres with the counted noise 0 at tt (codes 1, 2), ss (code 3), ff (code 1); at 2 mV 0.054 at tt (code 1), 0 at ss and ff | about 1 min a ctle run, 4 min a characterisation |
| I6 | `signoff sim signoff/ebb_quad.toml ctle --corner tt,ss,ff --at res_scale=0.8,1.2 --at cap_scale=0.9,1.1 --at vdd=0.665,0.735 --at temp=0,105 -j 3 --out build/sim/I6_sweep` (CE13's sweep) | ctle v6, second cut | **not finished**: stopped after 10 minutes of wall once ctle v6 was set aside, 23 of 48 runs started: the 10 at 105 C that ended measured (tt's 8, ss at res_scale 0.8 with both supplies and at res_scale 1.2, 0.665 V, 0 C: 3), every run at 0 C with failed operating points (tt's 8, ss's 3) and no figures, ff not started; over the 11 measured: noise 2.27 .. 3.09 mV (above 3 at tt, res_scale 1.2, 105 C, 0.735 V: 3.09 and 3.02), peaking at the reset code 4.09 .. 7.65 dB, DC gain -0.53 .. +1.37 dB (below -0.5 at ss, res_scale 0.8, 105 C, 0.665 V), power 475 .. 1127 uW (above 1000 at res_scale 0.8, 105 C, 0.735 V) | 3 at once, about 10 min |

What holds the margin with the noise counted: a 1e-12 decision needs its sample about 7.0 sigma
from the threshold, 24 mV at ctle v6's 3.4 mV rms at the decision point (74 mV at ctle v4's 10.5
mV), while the model's smallest sub-eyes at the slicer input are 59 mV high on ctle v6 and 64 mV on
ctle v4 at tt (the lane bench's own sequence, I4b): half of either is at most a few mV beyond that
distance, so the 1e-12 contour closes to a sliver in time on the worst lane, with the 1.29 mV of
offset left after trim and the 2.58 mV threshold step on top. ctle v4's eye with ctle v6's noise
gives 0.067 .. 0.124 UI on seven of eight lanes and 0 on one (I4a): the quiet block would need ctle
v4's eye, or more. Every way tried to cut the noise here cut the eye: ctle v6's current gain of 4
(ctle v4: 8) with Rdeg 1500 ohm gives less shelf at the same DC gain; Rdeg 1800 ohm gives the shelf
back and loses the height (VA .. VC).

## The CI run at the end of the quiet front end's change (Z13)
| run | command | figures |
|---|---|---|
| Z13 | `d=$(mktemp -d) && git clone . $d/c && cd $d/c && /usr/bin/time -v bash .ci/run` (with an empty HOME) on commit afc3dff (the model's margins counting the equaliser's noise, the training on the slicers' 2 mV, the landing scan's tools, ctle v4), 2026-12-20 20:45 .. 21:02, the machine otherwise idle | exit 0, SIGNOFF OPEN: spec 35 of 40 items passed in 810 s (the misses: subeye_width at ss, margin at tt, ss and ff, the three rows of the routed layout), every miss on `signoff/pending`; faults 4 of 4 caught in 156 s; 854 tests passed in 126.1 s beside signoff; **wall 16:28, 5,654.3 CPU-s (user 5,560.0 + system 94.3): 94.2 CPU-minutes**, within the budget of 150 CPU-minutes and 25 minutes of wall |

Figures against Z11: every lane figure equal to its printed digits (0 errors of 144; subeye_height
74.33 / 58.22 / 83.53 mV, subeye_width 0.4527 / 0.2201 / 0.5333 UI, rlm_trained 0.9606 / 0.9884 /
0.9311, energy 0.9065 pJ/bit, agree_height 11.88 / 1.40 / 3.69 %, agree_width 7.31 / 5.80 / 3.05
%, landing_pi_open -0.96 / -1.54 / +0.54 codes, landing_threshold 3.93 / 5.50 / 2.97 codes; the
same trained codes); the training's figures equal (train_word_clocks 46,040 / 45,839 / 45,983,
train_pi 1, train_threshold 1 at every corner; at wire_wck_scale 2 the training's threshold
error 1 / 2 / 1, a stretch point's, no row); logic 9 of 9; the ctle bench equal (noise 10.357 /
9.718 / 12.570 mV). Changed, as this change means: **margin_ui 0 / 0 / 0 UI** (Z11: 0.0901 /
0.0269 / 0.1297), margin_wire2x 0 / 0 / 0, margin_linear_ui 0 / 0 / 0, read with the noise at the
decision point of 10.548 / 9.920 / 12.679 mV rms at the margin lane's peaking code (the
equaliser's 10.357 / 9.717 / 12.520 mV; the slicers' 2 mV).

Each bench's CPU in Z13 (the benches' own counts, as for Z11):
| bench | runs | CPU a run | in all |
|---|---|---|---|
| lane | tt, ss, ff | characterisation 122 .. 133 s, training 18 .. 19 s, the lane's one run 318 .. 383 s | 1,503 s (25.1 min) |
| model | tt, ss, ff at 1x and 2x | characterisation 110 .. 160 s, training 14 .. 21 s, the margins not counted by the bench | 879 s without the margins |
| mismatch | tt | 1,504 s (PI 67.0 CPU-s a seed, offsets 8.2) | 25.1 min |
| flow | once | 386.5 s | 6.4 min |
| pi | 6 | 113 .. 119 s of analysis time | at most 11.6 min |
| driver, ctle | 3 each | the driver 62 .. 75 s, the ctle 36 .. 50 s of analysis time | about 5.5 min |
| faults | 4 | - | 156 s of wall |
| pytest | 854 tests | one BLAS thread | 126.1 s of wall beside signoff |
The host ran faster than Z11's (the unchanged mismatch bench 1,504 against 2,167 CPU-s, as
Z12's 1,520): on Z11's host this run would come to about 130 to 135 CPU-minutes (an estimate).
The characterisation's new `.noise` at each code adds about 0.2 CPU-s a corner (NM runs).

### The CI run at the very end (Z14)
| run | command | figures |
|---|---|---|
| Z14 | `d=$(mktemp -d) && git clone . $d/c && cd $d/c && /usr/bin/time -v bash .ci/run` (with an empty HOME) on commit 4597acf (Z13's code with ctle v4's header holding its noise budget and the circuit fault's patch at the block's new line numbers), 2026-12-20 21:09 .. 21:27, the machine otherwise idle | exit 0, SIGNOFF OPEN: spec 35 of 40 items passed in 905 s (Z13's misses); faults 4 of 4 caught in 154 s; 854 tests passed in 157.8 s beside signoff; every figure of `values.csv` equal to Z13's; **wall 18:07, 6,419.6 CPU-s (user 6,320.1 + system 99.4): 107.0 CPU-minutes** (the mismatch bench 1,776 CPU-s against Z13's 1,504, the flow 427 against 387: the host slower than at Z13), within the budget |
After Z14: its record, and two commits: the project's own terms in this file, and the logic
bench's TRAIN_NOISE_V taken from model/rx.py's SLICER_NOISE_V instead of a copy of its value, with
an unused import and a dead assignment out of tools/lane_pi_scan.py (no figure moves).

### The CI run at the very end (Z15)
| run | command | figures |
|---|---|---|
| Z15 | `d=$(mktemp -d) && git clone . $d/c && cd $d/c && /usr/bin/time -v bash .ci/run` (with an empty HOME) on commit ad4d762, 2026-12-20 21:34 .. 21:54, the machine otherwise idle | exit 0, SIGNOFF OPEN: spec 35 of 40 items passed in 1,006 s (Z13's misses), faults 4 of 4 caught in 151 s, 854 tests passed in 173.0 s beside signoff; every figure of `values.csv` equal to Z13's; **wall 19:50, 7,295.3 CPU-s (user 7,186.0 + system 109.3): 121.6 CPU-minutes**, within the budget of 150 (the host slower again than at Z13: see the mismatch and flow benches' own counts in its folders) |
The only commit after Z15 is its record here and the README's naming of it.

## The register block while busy and the logic bench's checks of the training (2026-12-20)
Branch `regs`. Four changes: (1) the register block refuses a CTRL write with bit 1 (clear the
counts) or bit 2 (resync the checkers) set while the training is busy: the sticky error flag
rises and nothing changes, the PRBS bit included; a CTRL write with both at 0 is taken while busy
(it sets the PRBS bit alone, which the training does not read: the lanes send PRBS7 whenever it
is busy), as is the STATUS write that clears the flag (the register map in the header of
rtl/ebb_quad_top.sv, rtl/ebb_regs.sv's header). (2) Each training case (train_tt, train_ss,
train_ff, offsets_3sigma, skew, offsets_3sigma_neg) checks the registers read after the training
against their definitions and the model (rtl/tb/logic/bench.py check_registers): CYCLES equal to
the word clocks with busy high as the bench counts them (exactly; busy rises in the word clock in
which the bench drives the start, so this is also word_clocks); STATUS's done, busy, watchdog and
lock bits against train_done_o and the lanes' FLAGS; SUMMARY against the lanes' done and
time-out flags; FLAGS (done or exactly one time-out, active = no time-out, reserved bits 0);
OFFB (T0's lo + hi, 0..62 or 63) against the model's noiseless lo + hi at T0's PI code and the
start codes within 3 half-codes; T3's lo + hi (2 x the final threshold + the OFFA bit) against the
model's at the final codes within 2 half-codes; HEIGHT against the model's trim score of the
chosen combination at the trim's PI code within 3 codes (the reasons of each tolerance are at the
constants in bench.py). T0's and the trim's PI codes are read from the outputs (the codes as the
bench decodes them). closed_eye checks CYCLES, STATUS, SUMMARY and FLAGS of its stopped lanes.
(3) The trim's choice is judged (rtl/tb/logic/trim_score.py, whose docstring states the score
mirrored): the model's trim score (the smallest of the six slicers' runs of error-free threshold
codes, noiseless, with the lane's offsets and skew, the window 0..31 cutting a run) of the choice
against the best of the 18 combinations on the coordinate path that the choice implies, a miss
beyond 2 codes; the best over the 400 combinations that the trim can reach is reported. (4) New
cases at the end: writes_busy (CTRL writes while busy, two trainings from reset on train_tt's
model, one with the writes and one with reads in their place at the same word clocks) and
offsets_3sigma_neg (offsets_3sigma's draws negated). A second logic fault, fault_trim
(tests/faults/fault_trim.patch: at the trim's end every lane takes the reset combination).

| run | command | figures | CPU (user + system), wall, load |
|---|---|---|---|
| RG1 | `/usr/bin/time -v python3 rtl/tb/logic/run.py --cases train_tt --workdir build/logic/RG1` (the first form of the checks: every run tolerance 2) | PASS; CYCLES 46,040 = word_clocks 46,040 (busy rose in the start's word clock); SUMMARY 0x00FF as the flags; T0's lo + hi -2 .. +2 half-codes from the model's, T3's -2 .. +2, HEIGHT 0 .. +1 codes, the choice 0 .. 1 codes below its path's best | 21.1 s, 20 s, 2.9 |
| RG2 | the same, `--cases train_ss,train_ff,offsets_3sigma,skew --workdir build/logic/RG2` | train_ss and train_ff FAIL on the first form's OFFB tolerance of 2 half-codes: OFFB 20 against the model's 23 (ss lane 3, slicer 4), 20 against 17 (ss lane 6), 26 against 29 (ff lane 2, slicer 3); offsets_3sigma and skew PASS. T0 finds each end by halvings, one of whose probes one code inside the end, shut by chance, moves the end 2 codes in: the OFFB tolerance became 3 half-codes and HEIGHT's 3 codes (T3's ladders keep 2) | 87.5 s, 87 s, 4.2 |
| RG3 | `--cases registers,writes_busy --workdir build/logic/RG3` (RG3 and RG4 side by side) | PASS, PASS: 8 CTRL writes while busy (0x0002 at word clock 1000 of the training, 0x0004 at 4500, 0x0006 at 7000, 0x0003 at 15000, 0x0005 at 30000, 0x0007 at 42000, 0x0009 at 43000, the PRBS bit 0 then 1 at 44500), 7 refused with the flag, the counts (BITERR 802 .. 30080, not saturated), the lock bits and CTRL (0x0001) as in the run without them; 46,040 word clocks in both, the same codes, OFFB, HEIGHT and FLAGS | 41.1 s, 41 s, 3.8 |
| RG4 | `--cases offsets_3sigma_neg,train_ss,train_ff --workdir build/logic/RG4` | all PASS: offsets_3sigma_neg 45,884 word clocks, 8/8 done, PI error 1, threshold error 1, offsets before 30.97 mV; train_ss, train_ff as RG2 with the tolerances of 3 | 59.5 s, 60 s, 3.8 |
| RG5 | fault_trim's command on this tree (the bench before commit 4c6dce0: the same judges, the grid's error-free codes then found one call a slicer): `python3 rtl/tb/logic/run.py --cases train_tt --strict --workdir build/fault_trim` | PASS, exit 0 | 20.2 s, 20 s, 3.8 |
| RG6 | the same in a copy of the tree (`rsync` into build/copy_trim, `patch -p1 < tests/faults/fault_trim.patch`), side by side with RG5 | "case train_tt: FAIL", exit 1: the choice 2/3 de1 pk1 1 .. 5 codes below its path's best (7 lanes beyond 2: e.g. lane 3 19 against 24 codes for 2/3 de0 pk1), HEIGHT 25 .. 27 against the model's 19 .. 22 on 5 lanes; the PI and threshold errors 1 and 1 (the former judge passes it) | 55.0 s (build of its own included), 36 s |
| RG7 | writes_busy on the former register block (a copy of this tree with rtl/ebb_regs.sv of commit 996d02f), `--cases writes_busy --workdir build/logic_old` | FAIL, 29 misses: the error flag 0 after each write, CTRL's PRBS bit cleared by 0x0002, BITERR 15 .. 46 against 702 .. 1092 without the write (cleared), the lock bits low after each resync, T0's OFFB one half-code off on lanes 3 and 4; the training still ended done | 67.0 s (build included), 49 s, 3.1 |
| RG8 | `python3 -m pytest -q tests/test_logic_build.py tests/test_logic_bench.py tests/test_trim_score.py` | 52 passed | 8.4 s, 8.5 s |
| RG9 | `--cases closed_eye,registers --workdir build/logic/RG9` (closed_eye with its register checks) | PASS, PASS: 8/8 lanes with a lock time-out, SUMMARY 0xFF00 | 4.3 s, 4 s, 9.4 |
| RG10 | `/usr/bin/time -v python3 rtl/tb/logic/run.py --workdir build/logic/RG10` (commit 4c6dce0; the flow's check beside it) | failures = 0, cases = 11; the training cases' figures as before (train_tt 46,040, ss 45,839, ff 45,983 word clocks, PI error 1, threshold error 1 at every corner), the choice 0 .. 1 codes below its path's best on every lane | 168.8 s, 171 s, 9.5 |
| RG11 | `/usr/bin/time -v python3 flow/run.py --check-clocks --workdir build/clockcheck_RG11` (the flow's synthesis and one OpenSTA session on the changed RTL) | "clock check: clk_fast 0.5 ns, clk_word 1 ns: as the clock plan", exit 0; 17,499 cells after synthesis | 92.1 s, 94 s, 9.5 |
| RG12, RG13 | the whole bench on a copy of commit 996d02f (`git archive`, its own build) and on this tree, side by side | 9 of 9 and 11 of 11 pass | 143.6 s (build included), 121 s; 160.4 s, 160 s |
| RG14, RG15 | the same again, both on built binaries, side by side (the cost of this change) | before: 9 cases, 92.2 CPU-s; after: 11 cases, 141.9 CPU-s (cocotb's times a case: the training cases 16.4 .. 20.7 s against 16.2 .. 19.1 before, writes_busy 30.1 s, offsets_3sigma_neg 18.0 s) | 92.2 s, 92 s; 141.9 s, 142 s; 2.5 .. 4 |
| RG16, RG17 | fault_trim's command on this tree and in a patched copy (`git archive HEAD`, `patch -p1`), side by side | clean: failures = 0, exit 0; patched: "case train_tt: FAIL", exit 1 (the first try of the patched copy stopped after 0.5 s with "logic bench failed: FileNotFoundError(2, 'No such file or directory')", not seen again in RG17 or RG18) | 19.6 s, 19 s; 66.4 s (build included), 44 s; 5.3 |
| RG18 | the patched copy made again from `git archive HEAD` and run alone | "case train_tt: FAIL", exit 1 | 60.4 s (build included), 40 s |
| RG19 | RG8's pytest on the final tree | 52 passed | 8.4 s, 8.4 s |
| RG20 | `python3 rtl/tb/logic/run.py --train model/params/tt.json --json build/logic/RG20/train.json --workdir build/logic/RG20 --ideal` (the model and lane benches' training, through the changed bench.train) | 45,921 word clocks, lane 0 level 2/3, de-emphasis 0, peaking 1, PI 63 (the codes of today), no miss; the trim's PI 62 read from the outputs | 23.4 s, 23 s, 4 |
| RG21 | `/usr/bin/time -v python3 rtl/tb/logic/run.py --workdir build/logic/RG21` on commit 9d4f0dc (the whole bench at the end) | failures = 0, cases = 11, the figures of RG10 | 128.3 s, 128 s, 4.1 |

The model against the registers on the 48 lanes (288 slicers) of RG10's six training cases: T0's
lo + hi minus the model's -3 (2 slicers), -2 (14), -1 (70), 0 (132), +1 (57), +2 (12), +3 (1); T3's
-2 (8), -1 (87), 0 (128), +1 (58), +2 (7); HEIGHT minus the model's score of the choice -1 (1
lane), 0 (37), +1 (10); the choice's model score minus its path's best -1 (16 lanes), 0 (32), and
minus the whole grid's best -2 .. 0; no OFFB of 63. The judge's cost (check_registers and
judge_trim on a case's results, timed by a Python snippet with time.process_time on RG1's and
RG4's JSON): 0.03 .. 0.06 CPU-s and 1.25 .. 1.30 CPU-s a case, the 400 grid combinations nearly
all of it (the 18 of the path alone about 0.07 s); one slot_samples call a combination for the
eight lanes, the error-free codes of the 48 slicers in one step (the same figures as one call a
lane and slicer, compared on three cases' JSON).

offsets_3sigma_neg passes: no sub-eye was cut so far by the code range that the training missed
(RG4, RG10, RG13, RG15), so no pending row is needed for it. Not done: the 3-sigma offsets of the
other sign on ss and ff; the fault's catch by `signoff run` (the command was run by hand in a
patched copy; the signoff tool has no command for one fault).

## The model's eye centre on the margin's criterion, the margin over seeds and the linear flow's own centre (2026-12-20)
The change: the training is judged against the centre of each slicer's estimated 1e-12 window
over random data (model/centre.py, `Slice.ser_centre`; docs/logic_model.md, "The eye centre on
the margin's criterion"), at the training's own noise (the slicers' 2 mV, TRAIN_NOISE_V), with
the lanes' offsets and skews, compressed levels and real PI steps, instead of the noiseless
PRBS7's centre cut by the 32 threshold codes (`Slice.eye_centre`, now printed as a figure that
is not judged); the offsets as the specification means them, from the training's registers
(docs/logic_model.md, "The offsets that the training measured"); a linear model in the Slice's
bit-by-bit path (`Slice(linear=True)`, `rtl/tb/logic/run.py --train --linear`) on whose own
training margin_linear_ui is read; the model bench over 8 named seeds (benches/lane_model.py
MODEL_SEEDS) at wire_wck_scale 1. Runs on the committed parameter files (model/params/) unless
named; the scripts of the runs without a bench of their own are `tools/centre_runs.py`'s. CPU is
user + system of `/usr/bin/time -v`; the load is the machine's (other work ran beside).

| run | command | CPU | wall | load | figures |
|---|---|---|---|---|---|
| MC1, MC2, MC3 | `python3 rtl/tb/logic/run.py --train model/params/C.json --json build/runs/MCn.json --workdir build/logic/MCn` for C = tt, ss, ff (seed "slice", the judge in the training's process), side by side | 24.55 / 23.94 / 24.26 s | 25 / 24 / 24 s | 4.9 | the landed training against the new centre: train_pi **1 / 1 / 1**, train_threshold 5 / 4 / 6 codes (missed, limit 1); against the former centre 1 / 1 / 1 and 1 / 1 / 1; train_time 46,040 / 45,839 / 45,983 (unchanged); offset_before 21.29 / 20.07 / 20.83 mV (former reading 16.77 / 25.81 / 19.35), offset_after 11.61 / 9.81 / 14.90 mV (former 1.29 at each); every lane's 1e-12 windows open (level_k 12) |
| MC4 | the model bench's model part at tt (`tools/centre_runs.py model-part`'s first form, in a script without a main guard: its margin workers re-ran the trainings before they failed) | (851 s, not a figure) | 3:42 | 5 .. 8 | its 9 trainings' results, judged in their processes, are MC11's and MC6's input; no figure of its own |
| MC5 | `python3 tools/centre_runs.py grid model/params/tt.json build/runs/MC1.json` | 16.2 s | 16 s | 5 | the centre on a 2 ps grid (kernel 0.2 ps) against 0.5 ps (kernel 0.05 ps), lanes 0, 2, 3 at MC1's codes: the same PI and threshold centres in every lane; error rates within 0.027 decades between 1e-14 and 1e-2; 0 / 2 / 2 of 768 window ends at 1e-12 one code apart; 3.4 against 11.8 CPU-s |
| MC11 | `python3 tools/centre_runs.py judge model/params/tt.json build/runs/MC4` (benches/lane_model.py judge_trainings on MC4's 9 results in one process, one cache) | 26.4 s (judge_trainings 25.9; 23.2 in a first run of the same code at a load of 5, 44.2 before the codes past the range were found 8 at a time and P(v > theta) from the same series) | 26 s | 3.7 | every lane's centre (PI, runs, windows, half codes, thresholds) of the 72 equal to the in-process judge's of MC4 (all 96 codes found): 0 differ |
| MC6 | `python3 tools/centre_runs.py model-part model/params/tt.json build/runs/MC6` (9 trainings 3 at a time without their judge, judge_trainings, 9 margins) | 249.8 s: trainings and judge 192.4, margins 56.6 | 1:43 (trainings 82 s) | 5.4 | per seed (slice, slice-1 .. -7): margin_ui 0 at each (the equaliser's noise counted); train_word_clocks 46,040 / 46,031 / 46,040 / 46,079 / 45,914 / 45,953 / 46,029 / 45,913; train_pi 1 at each; train_threshold 5 / 6 / 4 / 7 / 6 / 6 / 8 / 4 (the former centre's 1 at each); offset_before 21.29 / 23.39 / 15.16 / 16.29 / 21.61 / 21.77 / 17.10 / 19.36 mV; offset_after 11.61 / 14.19 / 10.32 / 18.06 / 14.19 / 14.19 / 19.35 / 9.03 mV. The rows' figures (worst): margin_ui 0, margin_median_ui 0, margin_linear_ui 0 (the linear model's training: 45,905 word clocks, train_pi 1, train_threshold 7), train_word_clocks 46,079, train_pi 1, train_threshold 8, offset_before 23.39, offset_after 19.35 mV |
| MC6b | `python3 tools/centre_runs.py model-part model/params/tt.json build/runs/MC6 --reuse` (the margins alone, each worker's share with one cache) | 39.5 s (cpu_margin_s 36.6) | 15 s | 5.4 | the same figures as MC6; the margins 38.4 against 56.6 CPU-s |
| MC9 | `python3 tools/centre_runs.py model-part model/params/tt.json build/runs/MC9 --one --no-linear` (the seed "slice" alone, no linear model: the first plan of the bench's points at wire_wck_scale 2, which MC13 refused) | 33.8 s: training and judge 26.3, margin 6.9 | 34 s | 3.8 | margin_ui 0, train_word_clocks 46,040, train_pi 1, train_threshold 5, offsets 21.29, 11.61 mV; margin_linear_ui not printed |
| MB1 | the model part before the change (commit 996d02f's benches/lane_model.py model_figures after one `run.py --train`, from an export of that commit) at tt, beside MC9 | 34.8 s: training 20.0, the two margins 14.2 | 28 s | 3.8 | margin_ui 0, margin_linear_ui 0, train_pi 1, train_threshold 1, offsets 16.77, 1.29 mV |
| MC8 | `python3 rtl/tb/logic/run.py --workdir build/logic/MC8` (the logic bench, all cases) | 106.4 s | 1:47 | 5.1 | **failures = 5** of 9: train_tt, train_ss, train_ff, offsets_3sigma, skew miss on train_threshold (5 / 4 / 6 / 6 / 6 codes against the new centre; the former centre's 1 at each; PI within 1 at each); registers, tx_order, closed_eye, bit_error pass |
| MB2 | the same on the export of commit 996d02f | 94.0 s | 1:34 | 5.9 | failures = 0 of 9 (Z13's) |
| MC7 | `python3 rtl/tb/logic/run.py --train model/params/C.json --linear --json build/runs/MC7_linear_C.json ...` for C = ss, ff (tt's is MC6's), then `python3 tools/centre_runs.py margins-2mv C REAL LINEAR` with MC1 .. MC3 as REAL | trainings 20.8 / 23.3 s; margins 85.2 / 72.9 / 135.1 s at tt / ss / ff | | 5 | the linear model's training (seed "slice"): 45,905 / 45,984 / 46,037 word clocks, train_pi 1 / 1 / 2, train_threshold 7 / 5 / 6. At the slicers' 2 mV alone: margin 0.0901 / 0.0269 / 0.1297 UI (real levels and PI steps, at MC1 .. MC3's codes); margin_linear at the linear model's own trained codes 0.0992 / 0.0396 / 0.0747 UI (the linear flow claims +0.009 / +0.013 / -0.055 UI); the former reading, linear=True at the real training's codes, 0.0476 / 0.0024 / 0.0000 UI |
| MC12 | ser.margin(linear=True) with the equaliser's noise counted at the linear trainings' codes (a script of four lines, in MC12.log) | 16.1 s | 16 s | 4 | margin_linear_ui 0 at tt, ss and ff |
| MC10 | `make kit && make logic-bin`, then `/usr/bin/time -v signoff sim signoff/ebb_quad.toml model --corner tt --out build/sim/MC10 --at wire_wck_scale=1.0` | 303.9 s (cpu_char_s 117.4, cpu_train_s 150.1: 9 trainings and their judge, cpu_margin_s 33.3) | 2:03 | 3.8 | the bench's figures at tt 1x are MC6's to the digit: margin_ui 0 (median 0), margin_linear_ui 0, train_word_clocks 46,079, pi_code_error 1, threshold_code_error 8, offset_before_mv 23.3871, offset_after_mv 19.3545, lanes_done 8; each seed's line in the log; rows margin, margin_stretch, train_threshold missed, train_time, train_pi met |
| MC13 | the same at `--at wire_wck_scale=2.0`, the seed "slice" alone and no linear model | 170.4 s (cpu_char_s 137.3, cpu_train_s 25.3, cpu_margin_s 5.4) | 1:24 | 3.5 | margin_ui 0, train_word_clocks 45,911, train_pi 1, train_threshold 6, offsets 16.29, 14.19 mV; **row margin_linear not measured** (signoff reads every row of the bench at each of its points): so the 2x points train the linear model too (MC14) |
| MC14 | the same as MC13 with the linear model's training at 2x (benches/lane_model.py seeds_for) | 238.3 s (cpu_char_s 167.2, cpu_train_s 55.0, cpu_margin_s 13.0) | 1:45 | 3.2 | margin_ui 0, margin_linear_ui 0 (the linear model: 45,974 word clocks, train_pi 1, train_threshold 6), train_word_clocks 45,911, train_pi 1, train_threshold 6, offset_before 16.29, offset_after 14.19 mV; every row measured |

The cost in the CI (the model bench runs at 6 points: tt, ss, ff at wire_wck_scale 1 and 2, as
Z15's folders show, and signoff reads every one of its rows at each point): before, a point
trained once, 14.4 .. 20.7 CPU-s (Z15's cpu_train_s), and read two margins, 14.2 CPU-s (MB1);
after, a point at 1x trains the 8 seeds and the linear model and judges them, 150.1 CPU-s, and
reads 9 margins, 33.3 (MC10; MC6 at a load of 5: 192.4 and 38.4): +155 (+196) CPU-s; a point at
2x trains the seed "slice" and the linear model, 55.0, and reads 2 margins, 13.0 (MC14): +34
CPU-s. In all about 3 x 155 + 3 x 34 = 567 CPU-s, 9.5 CPU-minutes a CI run (11.5 at MC6's
load; at tt, ss and ff train as long: Z15's cpu_train_s). Eight seeds at the 2x points too would
add about 3 x 150 CPU-s more, about 17 minutes in all, past the budget of about 12: so the 2x
points, whose own row is margin_wire2x (reported), train the seed "slice" alone
(benches/lane_model.py SEEDS_AT_OTHER_WIRE), and margin_ui, train_time, train_pi,
train_threshold and the offsets there are that seed's. The logic bench's 5 judges add 12.4
CPU-s (MC8 against MB2).
Tests: `python3 -m pytest -q tests/` on the branch's last code: 884 passed in 100 s (one
process; tests/test_model_centre.py new, tests/test_logic_bench.py and tests/test_lane_deck.py
with the judge's, the offsets' and the seeds' new tests).

## The training's final pass, flags and trim (2026-12-20)
Each TR run of trainings is 15 trainings on the committed parameter files (ctle v4):
`python3 rtl/tb/logic/run.py --train model/params/C.json --json OUT --workdir DIR --seed S
[--ideal]` for C in tt, ss, ff and S in slice (the bench's seed), s1, s2, s3, and --ideal (seed
slice), three at once (`xargs -P3`), each on the shared binary of `make logic-bin`; judged by
the logic bench's judge() (the model's noiseless PRBS7 centre, reference()). "At the trained PI"
is the same comparison against the middle of the model's error-free runs at the trained PI code
itself (tools/train_eye_counts.py, err_here), which takes out the part of the judged error that
comes from a PI code one away from the reference's.

| run | what | CPU, wall, load | figures |
|---|---|---|---|
| TR1 | the 15 trainings on main's RTL (before) | 273.2 CPU-s (user 268.4 + system 4.7), 1:32 wall, load 1.0 at the start | word clocks tt 46,040 / ss 45,839 / ff 45,983 (slice); threshold error (judged) tt 1 1 1 1 / ss 1 **2 2** 1 / ff 1 1 1 1 (slice s1 s2 s3), ideal 1 / 1 / 1; PI error 1 everywhere; the 720 slicers: 498 at 0, 220 at 1, 2 at 2 codes (judged), at the trained PI 509 / 211 / 0; ideal lane 0: tt 2/3 de0 pk1 PI63 th 14 14 13 13 14 13, ss 2/4 de0 pk0 PI29 th 15 12 10 14 11 11, ff 2/3 de0 pk0 PI63 th 13 x 6 |
| TR2 | TF (a grid and halving at P1's code) before T3, ladders as before (2 codes out, 4 in) | 256.1 CPU-s, 1:23, load 2.6 | word clocks 47,700 / 47,499 / 47,643 (slice); judged threshold error tt 1 1 1 1 ideal **2** / ss 1 **2 2** 1 ideal **2** / ff **2** 1 1 1 ideal 1; slicers 488 / 227 / 5, at the trained PI 493 / 226 / 1 |
| TR3 | TF, ladders LadderReach 3 (3 out, 3 in: TF's edge is at the same code) | 302.0 CPU-s (user 296.9 + system 5.1), 1:41, load 4.1 | word clocks 47,700 / 47,499 / 47,643 (slice), 47,581 .. 47,769 over all 15; judged threshold error tt 1 1 1 1 ideal **2** / ss 1 1 **2 2** ideal 1 / ff 1 1 1 1 ideal 1; PI error 1 everywhere; slicers 492 / 225 / 3 (judged), **at the trained PI 506 / 214 / 0**; ideal lane 0: tt 2/3 de0 pk1 PI63 th 13 14 13 13 14 14, ss 2/4 de0 pk0 PI29 th 15 11 11 15 10 10, ff 2/3 de0 pk0 PI63 th 13 x 6 |
| TR4 | the logic bench on TR3's RTL: `python3 rtl/tb/logic/run.py --workdir build/logic/TR4`; `make reset` | 75.4 CPU-s, 1:15 wall; reset 0.3 s | 9 of 9 cases pass (train_tt / ss / ff: 47,700 / 47,499 / 47,643 word clocks, PI error 1, threshold error 1); reset: unknown_outputs = 0 of 667 output bits |

What TR1 .. TR3 show: with T3's ladders started from T2's edges (TR1) every threshold already
lay within 1 code of the middle of the model's runs at the trained PI code; the judged misses of
2 codes (ss s1 lane 4, ss s2 lane 7 in TR1; tt ideal lane 7, ss s2 lane 7, ss s3 lane 3 in TR3)
are all on lanes whose trained PI code is one from the reference's, where the runs that set the
reference's thresholds differ by 1 .. 2 codes (most runs are cut by the code range at one end, so
the middle follows the other end). Measuring at the final code (TF) keeps every slicer within 1
code at the trained PI and moves which seeds miss, not how many: the judged count of 2-code
misses over the 15 trainings is 2 before and 3 after, within the spread of the noise draws
(TR2 against TR3 differ by the ladders' reach alone: 5 and 3).
| TR5 | `python3 tools/train_eye_counts.py build/logic/TR3/*.json` (the model's noiseless runs at TR3's trained codes, 15 trainings) | about 20 CPU-s | cut runs (a slicer's error-free run at the trained PI code reaching code 0 or 31), bench's seed: **tt 43 of 48 slicers, ss 27, ff 35, on 8 of 8 lanes at each corner**; ideal lanes (zero offsets): 48 / 32 / 48 of 48; seeds s1 .. s3: tt 47 / 46 / 44, ss 32 / 26 / 29, ff 42 / 39 / 41. A cut sub-eye goes on beyond its 80 mV window by up to 23.6 / 22.1 / 23.6 mV (bench's seed) and 7.1 / 7.6 / 7.2 mV (ideal). Smallest eye (smallest of six runs, codes): bench's seed 22 / 17 / 22, ideal 28 / 21 / 27, seeds s1 .. s3 17 21 22 / 13 17 18 / 17 20 22 (tt / ss / ff); smallest PI run (all six open, codes): 19 / 14 / 21, ideal 20 / 15 / 21, seeds 19 19 19 / 15 14 14 / 21 20 20 |
| TR6 | the logic bench with the cut-run flag (FLAGS bit 6) and its case cut_run: `python3 rtl/tb/logic/run.py --workdir build/logic/TR6` | 130.2 CPU-s, 2:13 wall, load 7 .. 11 (other work on the machine) | 10 of 10 cases pass; the trainings' figures equal TR4's (train_tt / ss / ff 47,700 / 47,499 / 47,643 word clocks, PI and threshold errors 1); cut_run: lane 0's slicer 0 at +33 mV, 47,700 word clocks, cut-run flags 1 on 8 of 8 lanes (every lane has cut runs at the seed's own offsets, TR5), 8 lanes done |

The windows: at the trained codes the sub-eyes are taller than the threshold selector's 80 mV
windows or stand off their middles, so that nearly every run is cut by the code range even with
zero offsets (TR5), and by up to 24 mV with the seed's 11 mV offsets; the centre that the training
and the model's judge take is then the middle of the part of the sub-eye inside the window, not
the sub-eye's own. Holding a sub-eye with a 3 sigma (33 mV) offset inside its window would take
the windows (the ladder, vladder and vsel) about 2 x 33 mV + the 7 mV seen with zero offsets
wider, roughly 150 mV instead of 80 (an estimate from TR5's figures, not a design): a circuit
change, not made here.
| TR7 | the 15 trainings with the eye minimums (EyeHMinCodes = PiRunMinCodes = 8) | 305.6 CPU-s (user 300.6 + system 5.0), 1:43 wall, load 3.9 | every figure equal to TR3's (no lane near the minimums): word clocks 47,700 / 47,499 / 47,643 (slice), judged threshold error as TR3, ideal codes as TR3 |
| TR8 | the logic bench with the small-eye case: `python3 rtl/tb/logic/run.py --workdir build/logic/TR8`; `make reset`; `make rtl-lint`; `yosys -q -p "read_slang <rtl/sources.f>; synth -top ebb_quad_top -flatten; stat"`; `python3 -m pytest -q tests/test_logic_build.py tests/test_rtl_order.py tests/test_rtl_prbs.py tests/test_reset_bench.py` | logic 137 s wall; synth 17.0 CPU-s; pytest 8.3 CPU-s | 11 of 11 cases pass; small_eye (the model's levels 40 % of the way to their mean, Slice squeeze 0.4, at tt): 47,646 word clocks, no lock or trim time-out, the eye time-out on 5 of 8 lanes, 3 lanes done, train_done_o low; the model's smallest runs at the trained codes 8 6 9 5 7 11 9 7 codes and PI runs 16 15 17 14 16 19 18 15 (the lanes done: 2, 5, 6 at 9, 11, 9 codes); before the case, the model at squeeze 0.4 at level 2/3, de-emphasis 0, peaking 1: the smallest run at the best PI code 3 .. 9 codes, every sub-eye open; reset 0 unknown of 667 output bits; lint: no warning in Verilator -Wall, Icarus and yosys read_slang; synthesis without error; 32 tests pass |
| TR9 | `python3 tools/trim_score_rank.py --corner C --lanes .. --json build/tr/TR9/C_NN.json` for C in tt, ss, ff, lanes in three groups at once; then `--from-json` to rank (the RTL's score, rtl/tb/logic/trim_score.py, computed there) | 2,351.6 CPU-s (user 2,343.8 + system 7.8) for the 24 lanes' 384 margins (8 CPU-s a margin at tt), about 13 min wall in all, load 3 .. 6 | the margin (model.ser.lane_margin, 2 mV) at each de-emphasis x peaking combination's best codes (level 2/3) against the scores, summed over 8 lanes, **margin lost against each lane's best of 16 (UI)**: former coordinate search by the smallest run at the lane's code (de-emphasis at peaking 1, then peaking) **0.165 / 0.045 / 0.073** at tt / ss / ff (best chosen on 3 / 4 / 5 lanes); the same score searched jointly 0.165 / 0.058 / 0.073; **the RTL's new score (halving from T0's centres, the smaller smallest run at the lane's code +- 3, de-emphasis 0..1 joint) 0.141 / 0.051 / 0.015** (best on 3 / 3 / 6, Spearman with the margin 0.90 / 0.77 / 0.82 against 0.87 / 0.78 / 0.81); the full runs at +- d: d = 2 0.141 / 0.051 / 0.073, 3 0.141 / 0.051 / 0.015, 4 0.137 / 0.122 / 0.015, 5 0.116 / 0.181 / 0.015, 6 0.159 / 0.175 / 0.015; at the PI run's quarter points (4 .. 5 codes) 0.116 / 0.122 / 0.015. De-emphasis 2 and 3: margin 0 on 22 of 24 lanes at their best codes, 0.036 and 0.014 UI on tt lanes 4 and 6 (their best 0.137 and 0.148). tt lane 4 at level 2/3, PI 30: de-emphasis 0 with peaking 1 0.118 UI, with peaking 3 0.077 UI (the former score ranks peaking 2 first, 0.094 UI) |
| TR10 | `/usr/bin/time -v signoff sim signoff/ebb_quad.toml lane --corner tt --out build/sim/TR10` on the RTL of TR7 (items up to the eye minimums, before the trim's change) | 616.5 CPU-s (user 611.0 + system 5.6), 8:44 wall, load 1.3 .. 3 | training 47,581 word clocks, codes level 2/3, de-emphasis 0, PI 63, peaking 1, thresholds 13 14 13 13 14 14 (main: 14 14 13 13 14 13); 0 errors of 144 symbols, subeye_height 74.32 mV (main 74.33), **subeye_width 0.4339 UI (main 0.4527)**, rlm_trained 0.9606, energy 0.9064 pJ/bit, agree_height 11.89 %, agree_width 7.38 % |
| TR11, TR12 | TR11: one training at tt on the trim's new form (joint de-emphasis 0..1 x peaking, width-aware score, halving from T0's centres); TR12: the 15 trainings on it, two at once (`P=2`, beside TR10's ngspice run) | TR12 757.6 CPU-s (user 707.4 + system 50.1), 4:52 wall, load 3 .. 5 | word clocks **tt 45,786 / ss 45,633 / ff 45,768** (slice; 45,633 .. 45,900 over all 15, against 47,499 .. 47,769 in TR7); done on every training; PI error 1 everywhere; judged threshold error tt 1 1 1 1 ideal 1 / ss 1 **2** 1 **2** ideal 1 / ff 1 1 1 1 ideal 1; the 720 slicers 491 / 227 / 2 (judged), at the trained PI 496 / 224 / 0; ideal lane 0: **tt 3/3 de0 pk1 PI63 th 14 14 15 14 14 14; ss 2/3 de0 pk0 PI30 th 14 11 10 15 11 10; ff 1/3 de0 pk0 PI63 th 13 12 12 13 12 13** (the codes moved at every corner) |
| TR13 | the logic bench on TR12's RTL: `python3 rtl/tb/logic/run.py --workdir build/logic/TR13`; `make reset`; `make rtl-lint`; yosys synth as TR8; `python3 -m pytest -q tests/test_trim_score.py tests/test_logic_build.py tests/test_rtl_order.py tests/test_rtl_prbs.py tests/test_reset_bench.py tests/test_logic_bench.py` | logic 152 s of cases, 30 s build (its own binary); synth 22.7 CPU-s | 11 of 11 cases pass (train_tt / ss / ff 45,786 / 45,633 / 45,768 word clocks, PI and threshold errors 1; offsets_3sigma 45,942; skew 45,717; small_eye: 4 lanes in the eye time-out after lock and trim, 1 in the trim time-out (the model's eye at its codes 0), 3 done with the model's smallest runs 8 .. 11 codes); reset 0 unknown of 667 output bits; lint without warnings; synthesis without error; 56 tests pass |
| TR15 | `python3 tools/train_eye_counts.py build/logic/TR12/*.json` (the model's runs at TR12's codes) | 3.4 CPU-s | cut runs, bench's seed: **tt 42 / ss 27 / ff 41 of 48** slicers, on 8 of 8 lanes at each corner (ideal 48 / 32 / 48; seeds s1 .. s3 27 .. 43); a cut sub-eye goes on beyond its window by up to 23.6 / 22.6 / 23.5 mV (bench's seed), 36.9 mV at the most (ff, seed s1); smallest eye 23 / 15 / 22 codes (bench's seed), 12 at the least (ss, seed s1); smallest PI run 19 / 14 / 21 codes, 14 at the least: above the minimums of 8 by 4 and 6 codes |
| TR14 | `signoff sim signoff/ebb_quad.toml lane --corner tt --out build/sim/TR14` on the trim's new form (commit 3deff3f) | 601.9 CPU-s (user 596.0 + system 5.9), 8:10 wall, load 1.7 .. 3 | training 45,685 word clocks, codes **level 3/3**, de-emphasis 0, PI 63, peaking 1, thresholds 14 14 15 14 14 14; 0 errors of 144, subeye_height 74.37 mV, subeye_width 0.4449 UI, **rlm_trained 0.9468 (main 0.9606): rlm_trained_stretch (0.95) missed**, energy 0.9194 pJ/bit, agree_height 11.51 %, agree_width 8.23 % |
| TR16 | the same at ss (`--corner ss --out build/sim/TR16`) | 548.8 CPU-s, 7:37 wall | training 45,672 word clocks, level 2/3, de-emphasis 0, PI 30, peaking 0, thresholds 14 11 10 15 11 10; 0 errors, subeye_height 58.08 mV, **subeye_width 0.1823 UI (main 0.2201; a row on signoff/pending)**, rlm_trained 0.9822, energy 0.6581 pJ/bit, agree_height 3.22 %, agree_width 7.06 % |
| TR17 | a variant of the trim, not kept: MSB and LSB searched from their reset codes up (2, 3, 4, 0, 1 and 3, 4, 0, 1, 2), a level code kept only if it gains 2 codes; the 15 trainings two at once; and `tools/trim_score_rank.py --corner C --levels DE PK --ideal` at tt (0, 1), ss (0, 0), ff (0, 0) | 397.2 CPU-s, 3:03 wall; the level sweeps 2.2 CPU-s a corner | the model's level scores (RTL's score, zero offsets, 8 lanes alike): tt MSB 0..4 21 26 28 28 27, LSB 25 27 28 28 28; ss MSB 14 21 21 21 20, LSB 17 19 20 21 21; ff MSB 21 24 24 24 24, LSB 20 23 24 24 25: flat about the reset codes. The trainings: ideal codes back at main's levels (tt 2/3, ss 2/4, ff 2/3), but **ff on the bench's seed: threshold error 2** (lane 1, slicer 2, whose run at level 2/3 reaches code 31: trained 16 against 18), a judged miss of the logic bench's train_ff; withdrawn, the RTL back at 3deff3f |
| TR18 | `signoff sim signoff/ebb_quad.toml lane --corner ss --out build/sim/TR18` in a temporary detached worktree at commit 9ad30d1 (the final pass, flags and minimums, before the trim's change; `make kit`, `make logic-bin` there), the worktree removed after the run (its folder with it; the figures from the bench's printed log) | 551.8 CPU-s, 7:43 wall, load 3 (about a minute beside TR19's characterisation: 4 cores) | training 47,568 word clocks, main's codes level 2/4, de-emphasis 0, PI 29, peaking 0 with thresholds 15 11 11 15 10 10 (main 15 12 10 14 11 11); 0 errors, subeye_height 58.21 mV, **subeye_width 0.1779 UI (main 0.2201)**, rlm_trained 0.9884, agree_height 1.40 %, agree_width 5.77 %: the thresholds alone, a code on five slicers, move the width at ss by 0.04 UI |
| TR19 | the trim's new form at ff (`--corner ff --out build/sim/TR19`) | 645.0 CPU-s, 9:09 wall | training 45,774 word clocks, level **1/3**, de-emphasis 0, PI 63, peaking 0, thresholds 13 12 12 13 12 13; 0 errors, subeye_height 82.22 mV (main 83.53), subeye_width 0.5238 UI (main 0.5333), rlm_trained 0.9293 (main 0.9311; the stretch row missed on main too), energy 1.2244 pJ/bit, agree_height 5.63 %, agree_width 2.59 % |

The lane bench at the trained codes, against main (Z13: tt 0 errors, 74.33 mV, 0.4527 UI, RLM
0.9606; ss 58.22 mV, 0.2201 UI, 0.9884; ff 83.53 mV, 0.5333 UI, 0.9311): with the final pass
measured at the final PI code (TR10 at tt, TR18 at ss; ff's codes unchanged) the width fell to
0.4339 and 0.1779 UI, the thresholds a code from main's on three and five slicers; with the trim's
new form on top (TR14, TR16, TR19) the widths are 0.4449 / 0.1823 / 0.5238 UI, the heights
74.37 / 58.08 / 82.22 mV, RLM 0.9468 / 0.9822 / 0.9293, 0 errors at every corner. Every row met
on main stays met but rlm_trained_stretch at tt (0.9468 against 0.95, TR14: the trim moved the
MSB level to 3 on a tie of the model's scores, TR17); subeye_width at ss, on signoff/pending,
moves from 0.2201 to 0.1823 UI. The lane's single training is one draw of the slicers' noise:
a code of threshold moves the width by up to 0.04 UI at ss (TR18), so these figures rank draws as
much as designs.

| run | what | CPU, wall | figures |
|---|---|---|---|
| TR20 | `python3 -m pytest -q -x tests/` on commit 221a2f7, beside nothing else of this section's | 108.0 CPU-s (user 99.4 + system 8.7), 1:49 wall | 863 passed (854 on main, the 9 new: the squeeze option, the trim's score) |

Not done in this section: the training's pattern (a PRBS15 mode of the generator for the
training) and the final pass placing edges by the counts themselves; both wait on the items
above.

## The centre of a threshold run cut by the code range (2026-12-21)
The change: the final pass (T3, OpTCentre at ArgT3) centres a run that reaches code 0 but not
31 at 2 hi + 1 - H half-codes, one that reaches 31 but not 0 at 2 lo - 1 + H, with H the run of
the partner slicer ((k + 3) mod 6, the same sub-eye on the other clock) where that run is cut at
neither end, else a height a sub-eye (ebb_pkg CutRunH0 .. CutRunH2 = 27 / 30 / 25 codes) capped
at CutWholeMargin = 3 codes above the lane's tallest whole run and held at least at the
partner's run; H is held at least at the slicer's own run. Runs cut at neither end (or at both)
keep lo + hi. The threshold is the centre // 2 and OFFA the centre mod 2. Combinational in the
shared datapath; the schedule is unchanged (the same word clocks). The logic bench's register
check states the same rule (`rtl/tb/logic/bench.py` t3_centre_half_codes) and compares it with
the model's runs (4 half-codes' tolerance on a cut run, 2 elsewhere). Runs on the committed
parameter files, the shared binary of `make logic-bin` for each tree; "before" is main's RTL
(commit 3c203a6), "first form" the partner or the constant without the cap, "after" the change
as committed. CPU is user + system of `/usr/bin/time -v`; load is `uptime`'s at the start (other
work on the machine ran beside). The trainings are deterministic (fixed seeds): their figures, not the
CPU, are what compares.

| run | command | CPU, wall, load | figures |
|---|---|---|---|
| CC1 | before: `python3 rtl/tb/logic/run.py --cases train_tt,train_ss,train_ff --workdir build/logic/CC1` | 70.6 s, 1:11, 1.1 | train_tt / ss / ff: 47,700 / 47,499 / 47,643 word clocks, PI error 1 / 1 / 1, **threshold error 6 / 4 / 5**; slicers by error (144): 51 at 0, 49 at 1, 20 at 2, 18 at 3, 3 at 4, 2 at 5, 1 at 6 |
| CC2 | before: `python3 rtl/tb/logic/run.py --train model/params/C.json --json build/runs/CC2/C_S.json --workdir build/logic/CC2_C_S --seed S` for C in tt, ss, ff and S in s1, s2, s3, two at once (beside CC1) | 222.7 s, 2:01, 1.1 | threshold error tt 7 5 6, ss 5 4 4, ff 8 5 6 (s1 s2 s3); PI error 1 but ss s2 2; word clocks 47,565 .. 47,769; done on all; slicers by error (432): 110 / 161 / 66 / 42 / 35 / 11 / 5 / 1 / 1 at 0 .. 8 |
| CC3 | before: the same for S in s4, s5, s6 (held out: not used to choose the constants) | 176.3 s, 1:33, 0.9 | threshold error tt 8 4 5, ss 5 3 3, ff 8 4 5; PI error 1 but ff s4 0, ss s5 2; word clocks 47,499 .. 47,819; slicers (432): 136 / 147 / 81 / 44 / 16 / 6 / 0 / 0 / 2 at 0 .. 8 |
| CC4 | first form: as CC1 | 71.6 s, 1:11, 1.1 | threshold error **2 / 4 / 2**, every other figure as CC1 (word clocks, PI, registers checked); slicers (144): 61 / 61 / 19 / 1 / 2 |
| CC5 | first form: as CC2 (beside CC4) | 269.6 s, 2:07, 1.2 | threshold error tt 3 3 3, ss 4 4 3, ff 3 3 3; word clocks and PI as CC2; slicers (432): 119 / 194 / 92 / 24 / 3 |
| CC6 | after: as CC1 | 60.2 s, 1:00, 1.6 | train_tt / ss / ff: 47,700 / 47,499 / 47,643 word clocks (unchanged), PI error 1 / 1 / 1, **threshold error 2 / 2 / 2**, offset_after 3.87 / 4.90 / 5.42 mV (CC1: 14.19 / 9.81 / 12.19), registers checked; slicers (144): 63 / 64 / 17 at 0 / 1 / 2 |
| CC7 | after: as CC2 (beside CC6 and a yosys synthesis) | 453.0 s (user 423.5 + system 29.5), 3:03, 1.6 | **threshold error tt 3 3 3, ss 3 3 3, ff 3 3 3**; word clocks and PI as CC2; slicers (432): 132 / 204 / 76 / 20 at 0 .. 3 |
| CC8 | after: as CC3 (a first start of it, which built binaries of its own after a comment changed, was stopped and its folders removed) | 211.9 s, 1:50, 2.9 | threshold error tt 3 2 3, ss 3 4 3, ff 3 2 3 (CC3: 8 4 5, 5 3 3, 8 4 5); word clocks and PI as CC3; slicers (432): 175 / 171 / 72 / 13 / 1 |
| CC10 | `make reset` on the change | 0.3 s | unknown_outputs = 0 of 667 output bits |
| CC11 | `python3 tools/cut_centre_emulate.py FILES [--draws 100] [--margin none\|2\|4] [--heights-of-cut] [--search ...]` on CC1 and CC2's results (12 trainings) and on CC3's (9) | 2.2 .. 11 s a call, load 2 | the final pass emulated on the model at the trained codes (each probe clean with the model's probability under the 2 mV noise; the ladders' expected edges, or 100 draws of every probe): medians of the continued runs of the cut slicers 28 / 30 / 26 codes (tt 29 / 30.5 / 28, ss 21 / 27 / 22, ff 28 / 30 / 26); mean of each training's largest error over the draws, 12 trainings / 9 held out: **middle of the run 5.40 / 4.78 codes, first form 2.77 / 2.83, after 2.49 / 2.68** (margin 2: 2.60, 4: 2.50 on the 12); share of slicers more than a code off 0.324 / 0.310, 0.168 / 0.186, 0.133 / 0.158; after, by how a run is centred: whole runs 0.047 / 0.044, from the partner 0.082 / 0.083, from the constant 0.207 / 0.247 (half the slicers); search of the heights by the expected edges: without the cap 26 .. 27 / 30 / 25 at the best (sum of the largest errors 28), with it (24 .. 31, margins 2 .. 4) 25 at the best, which 27 / 30 / 25 with 3 reaches |
| CC12 | yosys `read_slang <rtl/sources.f>; synth -top ebb_quad_top -flatten; tee -o FILE stat` on main's sources (a copy under build/synth_before) and on the change | 13.6 / 20.8 s | 20,490 / 21,772 cells (+1,282, the one shared datapath), flip-flops unchanged (3,024); no error |
| CC9b | before: `python3 rtl/tb/logic/run.py --workdir build/logic/CC9b` in an export of commit 3c203a6 under build/main_export (its own binary) | 282.2 s (with the build), 4:18, 0.5 | failures = 7 of 13: train_tt / ss / ff (threshold error 6 / 4 / 5), offsets_3sigma 5, skew 5, offsets_3sigma_neg 8, writes_busy (the thresholds against the model's); registers, tx_order, closed_eye, bit_error, cut_run, small_eye pass |
| CC9 | after (the change before its last edit, below): `python3 rtl/tb/logic/run.py --workdir build/logic/CC9` | 185.6 s, 3:05, 2.0 | failures = 7 of 13, the same cases: train_tt / ss / ff **2 / 2 / 2**, offsets_3sigma 5, skew 3, offsets_3sigma_neg 2, writes_busy (thresholds); every word clock count as CC9b (47,700 / 47,499 / 47,643, 47,850, 47,631, 47,544, 3,953, 47,646); no register check missed (the OFFA check on the new centre included); the same 6 cases pass |
| CC13 | after, as committed (the partner's run bounds the height only where the partner has one; OFFA 0 for a slicer with no run): as CC9 | 219.3 s, 3:40, 1.9 | every case's figures as CC9 |
| CC14 | `python3 -m pytest -q tests/test_logic_bench.py tests/test_logic_build.py tests/test_reset_bench.py tests/test_trim_score.py tests/test_rtl_cut_centre.py tests/test_cut_centre_emulate.py tests/test_rtl_order.py tests/test_rtl_prbs.py`; `make reset`; `make rtl-lint` | 12.2 s; reset 0.3 s | 89 passed (tests/test_rtl_cut_centre.py: the datapath in Icarus equal to the bench's rule on 306 sets of runs; tests/test_cut_centre_emulate.py; tests/test_trim_score.py's register tests, which failed on main because their lanes had no cut_run field, now with it and a cut slicer's check); reset: unknown_outputs = 0 of 667; lint: no warning from Verilator -Wall, Icarus or yosys read_slang |
| CC15 | `python3 -m pytest -q -x tests/` on commit ba201c1 | 125.3 s, 2:07, 0.5 | 923 passed |
| CC16 | `make kit && make logic-bin`, then `signoff sim signoff/ebb_quad.toml model --corner tt --out build/sim/CC16 --at wire_wck_scale=1.0` on commit ba201c1 | 354.5 s, 2:24, 0.1 | train_threshold **4 codes** (the worst of 8 seeds; slice 2, slice-1 .. -7 2 2 3 3 3 4 2; the linear model's training 2), against 8 in MC6 and MC10 (an older RTL; not run on main's here); train_pi 1, train_time 47,739, offset_before 23.3871 mV, offset_after 9.0325 mV (MC10: 19.3545); margin_ui 0 as before (margin and margin_stretch missed, signoff/pending) |

What the runs show: the middle of a cut run followed the window; from the edge that the run
shows the thresholds land 2 / 2 / 2 codes from the model's centre on the bench's seed (6 / 4 / 5
before) and 2 .. 4 on seeds s1 .. s6 (3 .. 8 before), with the same word clocks. The emulation
(CC11) agrees with the trainings (before 4 .. 8, after 2 .. 4) and says where the rest comes
from: half the slicers are cut on both clocks, and there the constant a sub-eye misses by more
than a code on a fifth of them (the cut sub-eyes' heights spread by 5 codes within a corner, and
by 6 between ss and tt or ff); whole runs and runs centred from their partner still land more than
a code off on 4 .. 8 % (the 1e-12 window's centre is not the middle of the run where a probe is
clean half the time, and the ladders' noise). Over 48 slicers a training's largest error stays at
2 .. 4: **train_threshold (limit 1 code) is not met**. The cap on the constant (the lane's tallest
whole run + 3) is the one estimate beyond the partner and the constant that is kept: it gained
2.77 to 2.49 codes (mostly at ss, CC11); CC4 .. CC5 against CC6 .. CC7 show the same on the RTL
(ss 4 4 3 to 3 3 3, train_ss 4 to 2).

## The training's pattern: PRBS15 while training (2026-12-20; branch prbs, not landed)
Recorded from branch prbs (commits 5ce5e2c, 7e499e5, 5b50c49), which is not merged: the change did
not move the thresholds and lost rlm_trained at ff (below; docs/failures.md, "The training on the
margin's criterion, merged"). Files and tools named here are the branch's, not the product's.
The change: while the training is busy the shared generator sends PRBS15 (x^15 + x^14 + 1, from
15'h7FFF at each training's start; rtl/ebb_prbs_gen.sv), the PRBS7 held meanwhile and resumed
after it; each checker follows the mode (rtl/ebb_prbs_chk.sv: a 15-MSB load over two words, no
load for 16 word clocks after a mode change); the logic bench tracks what the lanes send and
checks PRBS7 before the training, PRBS15 from its seed for exactly the word clocks of busy, and
PRBS7 resumed after it (rtl/tb/logic/bench.py PatternTracker, pattern_checks), and every done
lane's checker relocked on PRBS7 64 word clocks after the training. Runs on the committed
parameter files; "before" is an export of main (commit 96aa139) under build/, each with its own
shared binary. CPU is user + system of `/usr/bin/time -v`; the load is the machine's.

| run | command | CPU | wall | load | figures |
|---|---|---|---|---|---|
| PB1 | `python3 rtl/tb/logic/run.py --train model/params/C.json --json OUT --workdir DIR [--seed S] [--ideal]` on main's export, C = tt, ss, ff, S = slice, s1, s2, s3 and --ideal: 15 trainings, 3 at a time | 413.5 s (26.1 .. 30.7 each) | 2:19 | 5.7 | below (the table's first column) |
| PB2 | the same 15 on the branch | 418.2 s (25.8 .. 29.7 each) | 2:20 | 2.9 | below; every training's pattern check passed (PRBS7, PRBS15 for exactly busy's word clocks, PRBS7 resumed; the lines 2 word clocks behind busy at both ends) |
| PB3 | `python3 tools/prbs_lock.py` | 11.6 s | 0:11 | 1.2 | the trial (64 MSBs, at most 12 errors): random decisions lock with a chance of 2.3e-7 a trial; a load on the other pattern errs on at least 23 of 64 (PRBS7 sent, PRBS15 mode) and 10 (PRBS15 sent, PRBS7 mode); across a change of pattern a false load errs on as few as 10 (the start) and 8 (the end): hence no load for 16 word clocks after a mode change |
| PB4 | `python3 tools/cut_runs.py PB2/C_S.json model/params/C.json` for PB2's 15 results | 81.7 s | 1:22 | about 4 (PB6, PB7 beside it) | at the training's contour (ln 2 / 128 = 5.4e-3 a decision) each slicer's window over random data is 25 .. 30 codes high; of the slicers more than a code from the 1e-12 centre, 87 of 88 / 46 of 49 / 78 of 81 at tt / ss / ff have that window cut at code 0 or 31, and every trained threshold lies within 2 codes of the middle of the cut window (T3's lo + hi within 2 half-codes of its lo + hi on 432 of the 438 slicers whose trained PI is the reference's) |
| PB5 | PB2's 15 trainings with `ebb_train_ctrl #(.WinCycles(40))` in ebb_quad_top.sv (an export of the branch, not committed) | 416.2 s | 2:19 | 1.9 | below (third column); word clocks 48,620 .. 48,902 (the schedule's worst case 47,282 + 342 windows x 8 = 50,018, 18 past the watchdog: 39 is the most within 50,000); `tools/cut_runs.py --win-words 40` on tt "slice": 31 of 48 slicers still cut, 14 of its 15 misses cut |
| PB6 | `python3 rtl/tb/logic/run.py --workdir build/logic/PB6` (the logic bench, 11 cases) | 200.9 s | 3:21 | 4.6 | failures = 7 of 11: train_tt, train_ss, train_ff, offsets_3sigma, skew, writes_busy, offsets_3sigma_neg miss on train_threshold (5 / 5 / 6 / 5 / 5 / - / 9 codes, writes_busy on 8 lanes' thresholds; PI within 2), and 14 register checks in 5 of them (OFFB's and T3's lo + hi against the model's noiseless PRBS7 runs, 3 to 5 half-codes off); registers, tx_order, closed_eye, bit_error pass; no pattern or relock miss |
| PB7 | the same on main's export, beside PB6 | 189.2 s | 3:09 | 4.6 | failures = 7 of 11, the same cases, on train_threshold alone (5 / 4 / 6 / 6 / 6 / - / 8 codes, writes_busy on 7 lanes' thresholds) |
| PB13 | `make rtl-cells` on the branch and on main's export, side by side (yosys synthesis mapped to ASAP7, a count for sizing) | 21.6 s, 21.6 s | 0:20, 0:20 | 1.7 | 16,464 cells against 15,459 (+1,005, 6.5 %), 3,192 flip-flops against 3,016 (+176: the generator's PRBS15 state, and a lane's checker its mode, the word before's MSBs, the turn count and 8 more reference bits); the flow (layout, timing) not run |
| PB12 | `python3 tools/slicer_sweep.py PB2/tt_slice.json model/params/tt.json --lane 0 --words 508 --pattern prbs7 --noiseless`, then the same with `--words 2000` (random symbols, the training's 2 mV) | 2.4 s, 4.5 s | 0:02, 0:05 | 1.3 | the bit-by-bit model's error counts against each threshold code at PB2's codes, every slicer of lane 0 at the code at once: noiseless on PRBS7 the error-free runs' middles are Slice.eye_centre's (11, 12, 16, 14, 15, 13), so the sweep counts as the former centre does; over random data slicer 1 is error-free on 0 .. 20 of 8000 decisions and within 1e-2 up to 23, where its 1e-12 window ends at 15 and starts at -2 (model/centre.py): the training's run [0, 23] (T3's lo + hi 23) is the shallow contour cut at code 0 |

The trainings (threshold error / PI error / word clocks, and in brackets the errors against the
former centre, the noiseless PRBS7's, not judged); the limits: 1 threshold code, 2 PI codes,
50,000 word clocks:

| corner | seed | PB1: main (PRBS7) | PB2: PRBS15 | PB5: PRBS15, WinCycles 40 |
|---|---|---|---|---|
| tt | slice | 5 / 1 / 46,040 (1 / 1) | 5 / 1 / 46,145 (2 / 1) | 5 / 1 / 48,830 (1 / 1) |
| tt | s1 | 7 / 1 / 45,914 (1 / 1) | 6 / 1 / 46,007 (2 / 1) | 7 / 1 / 48,731 (1 / 1) |
| tt | s2 | 6 / 1 / 45,905 (1 / 1) | 5 / 1 / 45,974 (1 / 1) | 6 / 1 / 48,695 (2 / 2) |
| tt | s3 | 6 / 1 / 46,013 (1 / 1) | 6 / 2 / 46,055 (1 / 2) | 6 / 1 / 48,761 (2 / 1) |
| tt | --ideal | 3 / 1 / 45,921 (1 / 1) | 3 / 1 / 45,947 (1 / 1) | 3 / 1 / 48,695 (2 / 1) |
| ss | slice | 4 / 1 / 45,839 (1 / 1) | 5 / 1 / 46,145 (1 / 1) | 3 / 1 / 48,902 (2 / 1) |
| ss | s1 | 5 / 1 / 46,109 (2 / 1) | 6 / 1 / 46,046 (1 / 1) | 6 / 1 / 48,869 (2 / 1) |
| ss | s2 | 5 / 2 / 46,034 (2 / 1) | 4 / 1 / 46,046 (2 / 1) | 3 / 1 / 48,764 (2 / 1) |
| ss | s3 | 5 / 1 / 45,911 (1 / 1) | 4 / 2 / 46,115 (1 / 1) | 4 / 1 / 48,749 (1 / 1) |
| ss | --ideal | 2 / 1 / 45,908 (1 / 1) | 2 / 1 / 46,046 (1 / 1) | 2 / 4 / 48,725 (2 / 4) |
| ff | slice | 6 / 1 / 45,983 (1 / 1) | 6 / 1 / 46,019 (1 / 1) | 4 / 1 / 48,761 (2 / 0) |
| ff | s1 | 8 / 1 / 46,031 (1 / 1) | 6 / 1 / 45,998 (1 / 1) | 6 / 1 / 48,695 (2 / 1) |
| ff | s2 | 6 / 1 / 46,058 (1 / 1) | 5 / 1 / 45,974 (2 / 1) | 4 / 2 / 48,740 (2 / 1) |
| ff | s3 | 6 / 1 / 45,983 (1 / 1) | 5 / 1 / 45,998 (2 / 1) | 4 / 1 / 48,740 (2 / 1) |
| ff | --ideal | 2 / 1 / 45,971 (1 / 1) | 2 / 1 / 45,908 (1 / 1) | 2 / 1 / 48,620 (2 / 1) |

The lane bench (`make kit`, `make logic-bin`, then `signoff sim signoff/ebb_quad.toml lane
--corner C --out build/sim/PBn`): its own training (lanes of zero offset and skew, as --ideal)
chose other codes at every corner (PB1 against PB2's --ideal rows: tt thresholds [14, 14, 13, 13,
14, 13] to [13, 13, 14, 13, 13, 13]; ss level 2/4 and PI 29 to 2/3 and PI 63, thresholds [15, 12,
10, 14, 11, 11] to [14, 11, 10, 14, 11, 10]; ff level 2/3 and PI 63 to 4/3 and PI 0, thresholds
[13, 13, 13, 13, 13, 13] to [12, 13, 15, 12, 13, 15]; de-emphasis 0 and peaking 1 / 0 / 0
unchanged), the same codes as each lane bench printed, so each corner's lane ran once. Before:
CI run Z15's figures.

| run | corner | CPU | wall | load | errors | subeye_height | subeye_width | rlm_trained (rlm_0db) | energy | agree height / width | landing PI / threshold codes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Z15 | tt | | | | 0 of 144 | 74.33 mV | 0.4527 UI | 0.9606 (0.9609) | 0.906 pJ/bit | 11.88 / 7.31 % | -2.18 / 3.93 |
| PB8 | tt | 600.6 s | 8:24 | 1.8 | 0 of 144 | 74.30 mV | 0.4339 UI | 0.9606 (0.9609) | 0.906 pJ/bit | 11.92 / 7.39 % | -2.18 / 3.79 |
| Z15 | ss | | | | 0 of 144 | 58.22 mV | 0.2201 UI (missed, 0.3) | 0.9884 (0.9886) | 0.662 pJ/bit | 1.40 / 5.80 % | -3.19 / 5.50 |
| PB9 | ss | 502.9 s | 6:55 | 2.2 | 0 of 144 | 58.55 mV | **0.1832 UI** (missed) | 0.9822 (0.9824) | 0.658 pJ/bit | 3.99 / 7.35 % | -4.13 / 6.21 |
| Z15 | ff | | | | 0 of 144 | 83.53 mV | 0.5333 UI | 0.9311 (0.9313) | 1.252 pJ/bit | 3.69 / 3.05 % | -4.05 / 2.97 |
| PB10 | ff | 686.2 s | 9:33 | 0.2 | 0 of 144 | 82.20 mV | 0.5042 UI | **0.9072 (0.9074): rlm_trained and rlm_0db missed** (at least 0.92) | 1.279 pJ/bit | 4.89 / 4.64 % | -4.84 / 1.75 |

At ff the level trim chose the MSB level 4 on 7 of the 8 lanes (PB2's --ideal run; 2 on all 8
on PRBS7, PB1), and the lane bench takes lane 0's codes: the trim's best smallest sub-eye is 26 ..
28 codes on every lane either way (HEIGHT), so the combinations score within a code or two of one
another and the choice falls to the windows' chance outcomes; on PRBS15 at the training's shallow
contour the runs reach the code range's ends (PB4), which flattens the scores further.

What moved (the rows as these runs read them; the README's rows come from the model bench and
CI, which were not run): train_threshold stays missed (worst of the 4 seeds 6 / 6 / 6 codes at
tt / ss / ff on PRBS15 against 7 / 5 / 8 on PRBS7; "slice" 5 / 5 / 6 against 5 / 4 / 6);
train_pi stays met (at most 2); train_time stays met and grows by up to 306 word clocks on
"slice" (46,145 / 46,145 / 46,019 against 46,040 / 45,839 / 45,983: more lock waits on PRBS15;
the schedule's worst case, 47,282, is unchanged); logic_failures 7 of 11 either way, with 14
register checks more missed (PB6); the lane bench: rlm_trained and rlm_0db at ff from met to
missed (PB10), subeye_width at ss further below its limit (PB9), tt's rows met as before (PB8).
Tests: PB11, `python3 -m pytest -q tests` (one process): 933 passed in 92 s (CPU 91.9 s, load
1.3); new: tests/test_rtl_prbs.py's PRBS15 tests (the reference on known bits, its period, the
15-bit masks, the generator and a checker in Icarus through both modes, the lock figures),
tests/test_logic_bench.py's pattern tracker and judge tests, tests/test_prbs_readings.py.

## The training on the margin's criterion, merged (2026-12-21)
What the change landed, from four branches merged by hand into main, and what it set aside:
- **Landed:** branch regs (the register block refuses CTRL writes that clear or resync while
  busy; the logic bench's checks of the registers and of the trim's choice; fault_trim; runs
  RG1 .. RG21); branch centre (the model's eye centre on the margin's criterion, model/centre.py,
  and the judge against it; the linear model's own training; the model bench over 8 named seeds;
  the offsets from the registers as the specification means them; MC1 .. MC16); branch train
  without its trim change (the final pass TF at the final PI code, the cut-run flag FLAGS bit 6,
  the minimum eye EyeHMinCodes / PiRunMinCodes, cases cut_run and small_eye; TR1 .. TR8); branch
  cutc (the centre of a run cut by the code range from its visible edge; CC1 .. CC16).
- **Not landed:** the trim's joint, width-aware score (branch train, commit 3deff3f; TR9 .. TR19):
  the lane bench on it lost rlm_trained's stretch row at tt (0.9468) and width at ss (0.1823 UI);
  the RTL keeps the coordinate search (commit ce17cc5). PRBS15 as the training's pattern (branch
  prbs; section "The training's pattern: PRBS15 while training (2026-12-20; branch prbs, not
  landed)" below): the thresholds did not move (5 / 5 / 6 codes, PB2) and rlm_trained at ff fell
  to 0.9072 (PB10). docs/failures.md, "The training on the margin's criterion, merged".

Runs on main between the merges (one process each, load 1 .. 4):
| run | what | command | figures | CPU (user + sys), wall |
|---|---|---|---|---|
| M1 | logic bench after regs and centre (commit 96aa139) | `python3 rtl/tb/logic/run.py --workdir build/logic/M1` | 7 of 11 cases fail, each on train_threshold against the new centre (train_tt 5, train_ss 4, train_ff 6, skew 6, offsets_3sigma 6, offsets_3sigma_neg 8 codes, writes_busy as train_tt) | 178.9 s, 2:58 |
| M2 | the same after branch train without its trim (commit eae6de1) | `... --workdir build/logic/M2` | 7 of 13 fail: train_threshold (6 / 4 / 5 at tt / ss / ff) and the register check's FLAGS mask, which took the new cut-run bit for a reserved one (mended, commit 3c203a6) | 175.7 s, 2:55 |
| M4 | pytest after the FLAGS mend | `python3 -m pytest -q -p no:cacheprovider tests` | 910 passed | 1:47 wall |
| CT1 | the model's windows at shallower contours, at run MC10's training at tt (seed "slice", 8 lanes, 2 mV) | `python3 tools/centre_contours.py model/params/tt.json MC10/.../train_slice.json --ks 12,8,6,5,4,3,2` | below | 7.2 s, 6.8 s |

CT1: the middles of the windows at 1e-3 and 1e-2 lie within 0.5 code of the 1e-12 window's on 47
of 48 slicers, on threshold codes continued past 0 .. 31; but the windows that a probe can measure
are taller than the code range leaves them (heights in codes, and windows that reach past code 0
or 31, of 48):
| contour | height min / median / max | past 0 or 31 |
|---|---|---|
| 1e-12 | 11 / 14 / 18 | 1 |
| 1e-8 | 15 / 18 / 22 | 3 |
| 1e-6 | 17 / 20 / 25 | 8 |
| 1e-5 | 19 / 22 / 26 | 14 |
| 1e-4 | 21 / 24 / 28 | 15 |
| 1e-3 | 24 / 27 / 31 | 21 |
| 1e-2 | 28 / 30 / 34 | 34 |
A 32-word probe is clean half the time at about 5e-3 (PB4), so the training sees one edge of most
runs: the analysis behind train_threshold's pending row. What the landed centre of a cut run
leaves: 2 / 2 / 2 codes at tt / ss / ff on the seed "slice" (CC6), 2 .. 4 on six more seeds
(CC7, CC8).

### CI run Z16 (commit a5bafc3, 2026-12-21), stopped
`.ci/run` on a clean clone with an empty HOME under `/usr/bin/time -v`, started 00:37 UTC; stopped
by hand at 01:07 in the flow bench's clock-tree step, before the faults, after 30 minutes of wall:
the cut run's centre (merge of branch cutc) made the training's shared datapath 96 gates deep by
yosys's longest topological path (`read_slang rtl/ebb_pkg.sv rtl/ebb_train_alu.sv`, `synth
-flatten`, `abc -g AND,OR,XOR,MUX`, `ltp -noff`), against 61 before it (commit eae6de1) and 57 at
Z15 (commit 996d02f), and the clock-tree step's timing repair started at -328 ps worst setup slack
on 309 endpoints (u_lanes.codes_o, the 1 GHz word clock; -30 ps on 16 at Z15) and ran 1,081
iterations without gain (-307.6 ps). Its other benches had ended; their figures, which the
change that splits that logic (section "The cut run's centre in two passes of the datapath") must
leave as they are:
| bench, point | figures | CPU-s |
|---|---|---|
| lane tt | 0 errors, height 74.31 mV, width 0.4339 UI, rlm_trained 0.9606, rlm_0db 0.9609, agree 11.91 / 7.38 % | char 184.1, train 23.0, run 477.0 |
| lane ss | 0 errors, 58.21 mV, **0.1332 UI**, 0.9884, 0.9886, 1.39 / 5.76 % | 175.6, 27.0, 420.5 |
| lane ff | 0 errors, 83.52 mV, 0.5263 UI, 0.9311, 0.9313, 3.71 / 3.06 % | 179.1, 24.2, 504.5 |
| model tt, ss, ff (8 seeds) | margin 0 / 0 / 0 (median 0), margin_linear 0, train_time 47,739 / 47,691 / 47,739, train_pi 1 / 2 / 2, train_threshold 4 / 3 / 5, offset_before 23.4 / 31.1 / 27.1 mV, offset_after 9.0 / 7.4 / 12.2 mV | char 191.9 / 189.1 / 195.9, train 236.8 / 230.8 / 239.1, margin 42.5 / 53.2 / 45.7 |
| model at wire_wck_scale 2 (seed "slice") | train_pi 1 / 1 / 1, train_threshold 2 / 2 / 2 | char 187.5 / 175.4 / 158.6, train 52.4 / 49.2 / 59.5 |
| logic | 7 failures of 13 cases (train_threshold) | |
| mismatch | | 2,032.6 |
The lane's width at ss fell from 0.2201 UI (Z15) to 0.1332 on the new thresholds (its row was
already on signoff/pending; its best figure stays AL2's 0.274).

## Failure narratives moved from docs/failures.md (2026-12-21)

docs/failures.md keeps a short note of each failure (what failed, its cause, its fix or that it
is open, its runs); the notes' narratives, figures and reasoning as they stood there on
2026-12-21 (commit afd2e97) are here, word for word, under the title of the block they
stood in ("Failures: TITLE"). Their "above", "below" and "the next entry" point within
this section. The block "Model" stood twice, word for word the same; it is here once.

### Failures: Channel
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

### Failures: Receiver (ladder, selector, slicer)
- **Kickback moved the threshold.** With a 100 fF hold capacitor at the selector's output, vth
  moved 4.6-6.4 mV peak to peak and up to 2.8 mV at the decision. Cause: the StrongARM kicks about
  0.4-0.6 fC onto inn each evaluation, mostly common mode. Fix: 500 fF; about 1 mV peak to peak
  and under 0.07 mV at the decision instant (benches/slicer_tran.sp at tt).
- **A bench line was read as a redirection.** `let errs = errs + (q < half)` in the control
  language wrote a stray file and error lines. Fix: the `lt`/`gt` operators.
- **A measure that finds nothing voided the run.** A clock-to-q measure on a slicer whose q did not
  toggle printed an error line. Fix: it runs only where q toggled, so a wrong decision is counted
  as a decision error instead.

### Failures: Measurements and runner
- **Eye widths one grid step short** (0.7903 UI measured against 0.792 UI by hand, in the test of
  a synthetic eye). Cause: the folding grid stopped one step short of 1 UI. Fix: the grid holds
  both 0 and 1 UI, joined with a zero-length step.
- **`linearize` hid an early stop.** A run that stopped at 1.2 ns of 2 ns gave a linearized file
  ending at 2 ns, padded. Fix: the runner takes the end time only from files written before the
  first `linearize`.
- **A `.spiceinit` in the deck's folder shadowed signoff's.** ngspice reads the deck folder's file
  first. Fix: the runner refuses two different start-up files.

### Failures: Lane and its benches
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

### Failures: Driver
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

### Failures: Serialiser and s2d (block benches)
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

### Failures: Logic (RTL, its benches)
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

### Failures: Model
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

### Failures: Characterisation for the model (model/characterise/)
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

### Failures: Model bench and its fault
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

### Failures: Receive equaliser (analog/ctle.sp, benches/ctle.sp)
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

#### Failures: The peaking code (ctle v3, pk0 pk1)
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

### Failures: Receive stage of the model (the CTLE)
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

### Failures: Cost of CI, third cut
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

### Failures: The logic's layout (flow/)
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

### Failures: Mismatch (benches/mismatch.py)
- **The pi bench's dwells read the settling under mismatch.** With 2-period dwells the settling
  check refused seeds s01 and s02 (M28 .. M32), and s02's DNL read 0.58 LSB against 0.31 on
  settled dwells: a unit's switching kicks ck's phase by up to 0.98 LSB under mismatch (0.12 at
  nominal devices), decaying about 3x a period. Fix: 4-period dwells (M35); 3-period dwells
  still failed the check at s03 (M36).
- **Open: the bench's cost.** 53 CPU-minutes at tt (140 CPU-s a seed's PI run), against the 8
  it was meant to cost; a larger step (6 ps: 0.112 LSB off the pi bench) or shorter dwells did
  not hold the agreement or the settling check.

### Failures: The WCK path's decks
- **A capacitor alone is no slicer clock input.** Each slicer's ck input as its measured
  0.711 fF put every PI delay 0.81 .. 0.83 ps late and moved dnl_lsb by 0.0055 LSB (Q27). Fix:
  each slicer's own clock inverter, ckn on its wire and on the measured load of the tail and
  reset gates (delays within 0.014 ps, steps within 0.0006 LSB at every corner, Q21 .. Q26).
- **Found and not fixed: a whole slicer decided against its inputs.** In the former pi deck
  (inp 160 mV, inn 140 mV behind 1 kohm, no hold capacitor) the slicers decided q = 0 at tt and
  ff and q = 1 at ss (Q30), where the slicer's header says q = 1 when inp > inn; kickback onto
  the unheld inn is the likely cause, not checked. The decks that read decisions hold inn on the
  selector's 500 fF.

### Failures: De-emphasis into the reference load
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

### Failures: Cheaper PI runs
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

### Failures: Cheaper characterisation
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

### Failures: The receive equaliser for the slow corner (ctle v4, 2026-12-20)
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

### Failures: The receive stage at each level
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

### Failures: Found while closing the slow corner's equaliser (2026-12-20), not fixed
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

### Failures: The receive equaliser v5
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

### Failures: The margin with the equaliser's noise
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

### Failures: The noise of ctle v4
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

### Failures: ctle v6 in the lane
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

### Failures: The register block and the bench's checks of the training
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

### Failures: The training's final pass, flags and trim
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

### Failures: The centre of a threshold run cut by the code range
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

### Failures: The training on the margin's criterion, merged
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

### Failures: The cut run's centre in two passes of the datapath
- **The cut run's centre made the training's datapath miss the word clock.** Cause: the centre
  of a run cut by the code range (height of each run, the lane's tallest whole run by a chain of
  six comparisons, the cap, the partner's height, the centre, the threshold) was one pass of the
  shared datapath ebb_train_alu, 96 gates on its longest topological path against 61 before
  (PP3), and in CI's flow bench the logic missed the 1 GHz word clock (u_lanes.codes_o). Fix: a new step OpTCutH computes each slicer's height into record fields
  that only the acquisition uses (agrid, acq_best) and OpTCentre finishes the centre from it;
  the tallest whole run and the trim's smallest height as trees of pairs: 55 gates, every lane
  of the logic bench's six training cases the same (PP1, PP4), 8 word clocks more. The flow's
  timing of it is not run.

## The cut run's centre in two passes of the datapath (2026-12-21)

The final pass's centre of a run cut by the code range (commit ba201c1) made the shared datapath
ebb_train_alu 96 gates deep (longest topological path), 61 before it (commit eae6de1) and 57 in
the last design that the flow timed (commit 996d02f); the path runs lo / hi -> each run's height
-> the tallest whole run (a chain of six comparisons) -> the cap -> the height H -> the centre ->
the threshold. The split: OpTCutH, a new step of PhT3 after the ladders (an apply burst alone:
no code changes, no wait, no window), computes each slicer's H less one code (0 .. 31: a cut run
is at least one code, and H at least the run) into agrid and acq_best[5:0]; OpTCentre at ArgT3
then takes 2 hi - (H - 1) or 2 lo + (H - 1) (the same values as 2 hi + 1 - H and 2 lo - 1 + H)
and holds them to 0 .. 62. agrid and acq_best are read only in the acquisition: OpAcqEval
compares against acq_best and writes both, OpAcqEnd reads agrid only where acq is set, which only
OpAcqEval sets after writing agrid, and OpStart clears acq and acq_best before the next
acquisition; neither is read back (the read-back is OFFB, OFFA, HEIGHT). No record bit added
(rec_t stays 186 bits a lane: 0 flip-flops). The tallest whole run and the trim's smallest
height (the trim's height -> hmin -> HEIGHT path, the longest before the cut runs' centre) are
taken as trees of pairs, the same values as the chains. The training's word clocks grow by the
burst, 8: 47,708 at tt (47,700 before), the schedule's worst case 48,950 (48,942).

Depth by `bash /work/wt/pipe_depth.sh DIR` (yosys read_slang; synth -flatten; abc -g
AND,OR,XOR,MUX; ltp -noff; cells as synth and as abc count them):
| run | design | longest path | cells | CPU (user + sys), wall, load |
|---|---|---|---|---|
| PP3 | main (c06118f, the centre in one pass) | 96 | 7227 / 7814 | 5.7 s, 5.4 s, 1.1 |
| PP3 | commit eae6de1 (before the cut runs' centre) | 61 | 6010 / 6300 | 5.8 s, 5.6 s, 1.4 |
| PP3 | commit 996d02f (the last design the flow timed) | 57 | 5650 / 5966 | 4.9 s, 4.7 s, 1.5 |
| PP3 | branch pipe, commit 083255a (two passes, trees) | **55** | 7359 / 7758 | 7.5 s, 7.3 s, 1.3 |
| PP3 | variant: two passes, the tallest whole run still a chain (not kept) | 70 | | |
| PP3 | variant: one pass, both trees (not kept) | 65 | | |
| PP3 | variant: two passes, tallest run as a tree, the trim's smallest height a chain (not kept) | 62 .. 63 (the trim's path) | | |
The longest path of commit 083255a runs from a record bit of hi through OpTCutH's height to
acq_best; OpTCentre's path from the stored height is shorter.

The logic bench before (main) and after (branch pipe), six cases, one process each:
| run | tree | command | CPU (user + sys), wall, load at start |
|---|---|---|---|
| PP1 | main (c06118f) | `python3 rtl/tb/logic/run.py --cases train_tt,train_ss,train_ff,skew,offsets_3sigma,offsets_3sigma_neg --workdir build/logic/PP1` | 153.8 s, 2:34, 1.7 |
| PP2 | pipe, the two passes before their comments were final | `... --workdir build/logic/PP2` | 152.5 s, 2:33, 2.4 |
| PP4 | pipe, commit 083255a | `... --workdir build/logic/PP4` | 148.2 s, 2:28, 1.3 |

Compared key by key over each case's JSON (every key of every lane, and the case's own keys):
every lane field (thresholds, PI, levels, de-emphasis, peaking, OFFA and the
offsets after trim, OFFB, HEIGHT, FLAGS, done, cut run, time-outs, the references and errors
judged against them) is the same in PP2 and PP4 as in PP1; the cases' word clocks and CYCLES
are 8 more: train_tt 47,700 -> 47,708, train_ss 47,499 -> 47,507, train_ff 47,643 -> 47,651,
skew 47,631 -> 47,639, offsets_3sigma 47,850 -> 47,858, offsets_3sigma_neg 47,544 -> 47,552.
Every case fails as on main, on train_threshold alone (threshold error 2 / 2 / 2 codes at
tt / ss / ff, 3 skew, 5 offsets_3sigma, 2 offsets_3sigma_neg: the pending row), unchanged.

Tests on commit 083255a: tests/test_rtl_cut_centre.py (the testbench now drives OpTCutH, checks
that it leaves codes and flags alone, and hands its record to OpTCentre; with OpTCutH's write of
agrid removed in a copy the test fails), test_logic_bench.py, test_logic_build.py,
test_trim_score.py, test_rtl_order.py, test_rtl_prbs.py, test_reset_bench.py,
test_cut_centre_emulate.py, test_flow.py, test_model_report.py: 139 passed (`python3 -m pytest
-q -p no:cacheprovider` on the ten files, 13.6 s CPU, 13.8 s wall); `make reset`: 0 unknown of 667 output bits; `make rtl-lint` (Verilator
-Wall, Icarus, yosys): no warning; every patch of tests/faults/ applies (`patch -p1 --dry-run`),
fault_trim's hunk renumbered to its new line (498), context unchanged. Not run: the flow and CI
(the timing of the two-pass datapath is not measured), the whole pytest suite.

### The flow on the two-pass datapath (FP1, 2026-12-21)
`python3 flow/run.py --through grt --workdir build/flow_FP1` on commit aa6a39a (as the CI's flow
bench, one thread, alone on the machine): the clock-tree step's timing repair started at -37.3 ps
on 42 endpoints (u_lanes.ring_q; -30 ps on 16 at Z15, -328 ps on 309 at Z16) and took 70.8 CPU-s
(39.1 at Z15); at the global route, with placement parasitics: setup slack +12.0 ps at the slow
corner and +218.7 ps at the fast one, hold +14.5 ps (slow) and +8.8 ps (fast) (Z15: +10.9, +243.7,
+9.3, +7.9); 19,402 cells after synthesis, 3,024 flip-flops; 513.2 CPU-s and 8 min 34 s of wall
in all (386.5 CPU-s at Z15).

### CI run Z17 (commit aa6a39a, 2026-12-21): FAIL on the fault fault_trim
`.ci/run` on a clean clone with an empty HOME under `/usr/bin/time -v`: exit 2, **SIGNOFF FAIL**:
every [[spec]] row that misses is on signoff/pending (subeye_width at ss, margin at tt / ss / ff,
train_threshold, logic_failures and the three routed-layout rows), pytest 926 passed, but the
faults were 4 of 5: fault_trim's command (`run.py --cases train_tt --strict`) failed on the clean
copy too, since its train_tt case now misses train_threshold (pending), so no fault could be told
from the clean tree. Mended (commit 5448e0d): the fault's own test is the judge of the trim's
choice alone (`--strict-trim`: exit 1 when it misses on some lane or can't be read), which passes
on a clean copy (FT1: exit 0, trim_misses 0, 26.5 CPU-s) and fails on the patched one (FT2: exit
1, misses on lanes 0, 1, 3, 4, 5, .., e.g. "lane 0: the trim chose 2/3 de1 pk1 (model score 19
codes at PI 61), the best on its path is 2/3 de0 pk1 (22 codes)"; 52.7 CPU-s with its own build).
Wall 21 min 7 s; 6,983.9 CPU-s (116.4 CPU-minutes; user 6,878.5, system 105.4). Its figures, the
same as Z16's but the training's word clocks (8 more: the cut run's centre in two passes):
| bench, point | figures | CPU-s |
|---|---|---|
| lane tt | 0 errors, 74.31 mV, 0.4339 UI, rlm_trained 0.9606, agree 11.91 / 7.38 % | char 140.8, train 19.1, run 387.1 |
| lane ss | 0 errors, 58.21 mV, 0.1332 UI, 0.9884, 1.39 / 5.76 % | 138.4, 21.9, 349.1 |
| lane ff | 0 errors, 83.52 mV, 0.5263 UI, 0.9311, 3.71 / 3.06 % | 139.8, 19.7, 414.1 |
| model tt, ss, ff (8 seeds) | margin 0 / 0 / 0, train_time 47,747 / 47,699 / 47,747, train_pi 1 / 2 / 2, train_threshold 4 / 3 / 5, offset_before 23.4 / 31.1 / 27.1 mV, offset_after 9.0 / 7.4 / 12.2 mV | char 132.3 / 127.3 / 137.2, train 200.7 / 196.8 / 192.1, margin 31.7 / 39.7 / 42.9 |
| model, wire_wck_scale 2 (seed "slice") | margin 0, train_time 47,579 / 47,576 / 47,681, train_pi 1, train_threshold 2 | char 138.4 / 121.9 / 158.1, train 47.1 / 60.2 / 60.6, margin 11.5 / 17.3 / 15.2 |
| logic | 7 failures of 13 cases (train_threshold alone) | |
| flow (to the global route) | setup +12.0 ps (slow), +218.7 ps (fast); hold +14.5 ps (slow), +8.8 ps (fast) | 490.4 |
| mismatch | | 1,671 |

### CI run Z18 at the end of the training's change (2026-12-21)
`.ci/run` on a clean clone of commit 5448e0d with an empty HOME under `/usr/bin/time -v` (started
01:49 UTC, nothing else running): exit 0, **SIGNOFF OPEN**, 33 of 40 spec items (misses, each on
signoff/pending: subeye_width at ss, margin at tt / ss / ff, train_threshold, logic_failures,
flow_violations, flow_setup, flow_hold); faults 5 of 5 caught in 162 s (fault_trim on its
`--strict-trim` test); pytest 927 passed; **19 min 50 s of wall, 6,964.1 CPU-s = 116.1
CPU-minutes** (user 6,854.5, system 109.7). Figures: those of Z17 above, digit for digit (lane,
model, logic, flow; values.csv), and of Z13 on the benches that this change left alone (pi,
driver, ctle, channel, mismatch, reset; the datasheet's rows, regenerated from Z18 by
`python3 tools/datasheet_rows.py .../spec --run Z18`, changed only on the lane's, the model's and
the logic's rows). Each bench's CPU (from its command.log's cpu_* figures, ngspice's "Total
analysis time" for pi, driver and ctle):
| bench | points | CPU-s |
|---|---|---|
| lane | tt, ss, ff: characterisation 168.1 / 164.2 / 169.2, training 22.9 / 24.9 / 22.0, the transistor run 357.7 / 320.9 / 400.3 | 1,650 |
| model | tt, ss, ff at wire 1: characterisation 157.4 / 150.9 / 156.2, 9 trainings 191.9 / 189.7 / 196.6, margins 34.7 / 43.5 / 39.0; at wire 2: 151.9 / 128.2 / 131.8, 2 trainings 48.6 / 49.9 / 42.7, margins 11.6 / 14.6 / 11.4 | 1,751 |
| mismatch | 20 seeds | 1,574 |
| pi | six points (ngspice) | 829 |
| flow | through the global route, one thread | 403 |
| driver | three corners (ngspice) | 187 |
| ctle | three corners (ngspice) | 107 |
| faults | five | about 160 (162 s of wall) |
| pytest | beside signoff | about 160 (158 s of wall) |
The rest (setup, the logic bench, the reset and channel benches, signoff's own checks, the
shared Verilator build) makes up the remainder.

### CI run Z19, the last (commit 442e270, 2026-12-21)
`.ci/run` on a clean clone of commit 442e270 (Z18's code and one mend after the change's last
reading: model/centre.py takes PCHIP's end slopes from ser._pchip_end_slope instead of a second
copy; the centres of Z18's training at tt came out identical before and after) with an empty HOME
under `/usr/bin/time -v`, nothing else running: exit 0, **SIGNOFF OPEN**, 33 of 40 spec items
(the same misses as Z18, each on signoff/pending), faults 5 of 5 in 128 s, pytest 927 passed;
**19 min 40 s of wall, 6,790.8 CPU-s = 113.2 CPU-minutes** (user 6,682.8, system 108.0), under
the budget of 150. values.csv is identical to Z18's, byte for byte, so every figure of the README
and the datasheet that cites Z18 is also Z19's.

## The margin's account (2026-12-21)

The specification's margin row reads 0 at every corner on ctle v4 with the receive equaliser's
noise counted. model/account.py takes one lane from an ideal receiver to the row's reading, one
physical change a step (its docstring defines each step; `make margin-account`,
tools/margin_account.py; the model bench prints the steps as account_N_NAME_ui): 1 ideal (the
pad's levels made linear, the channel's own step from channel/rlgc.py at the corner's scales,
an ideal equaliser of one zero and two poles at 16 and 32 GHz whose zero is the best of a
sweep, the slicers' 2 mV, the eye's own centre with both clocks at one phase), 2 the driver's
real levels and step, 3 the real equaliser's response (RxStage at the lane's peaking code),
4 the real clock (the PI's measured phases, the aperture, the PI and threshold code grids) at
the best codes of a lane of zero offset and skew, 5 the seed's offsets and skew at the best
codes, 6 the model's centre (the training's judge) in place of the best codes, 7 the trained
codes, 8 the equaliser's noise counted (the margin row's reading). Steps 1 to 7 are at the
slicers' 2 mV, the training's noise; the noise comes last, since it closes every lane.
Every step keeps the neighbour's crosstalk at the Slice's alignment (0), not its worst.

Runs (one process each unless said; the machine's load 4 .. 6 throughout, other helpers' jobs):
| run | what | command | figures | CPU (user + sys), wall |
|---|---|---|---|---|
| MA1 | the ideal equaliser's landscape: the search's margin (own_centre_margin, estimate_only) on the lane's codes 4/3 de 0, zeros 0.9 .. 3.6 GHz, poles (12, 24), (16, 32), (25, 50) GHz, ideal and driver levels, tt / ss / ff | scratch script over model/account.py before its commit (build/acc/proto/sweep2.py, not committed) | below | not timed (about 1.2 CPU-s a point) |
| MA2 | the search against the reading at tt, ideal levels, zero 1.899 GHz, before the guard | scratch (build/acc/proto/dbg2.py) | search 0.2703 UI, reading 0.1338 UI: an ISI bump of sub-eye 2 at 10^-11.99 (margin's grid) and 10^-12.01 (search's) 17 ps early; with GUARD_DECADES = 0.05 the search picks a threshold 0.5 mV higher: search 0.2685, reading 0.2689 | a few CPU-s |
| MA3 | `make margin-account CORNER=tt` (8 trainings, 2 at a time; the account of that run's tree, equal to commit add0d5e in every file the figures depend on); then `python3 tools/margin_account.py model/params/tt.json --corner tt --jobs 1 --trainings build/account/tt` on commit add0d5e (the same trainings) | see the left | the table below; margin_ui 0 (median 0), the row's lane: seed slice, lane 0 | trainings 330.4 CPU-s, margins 36.0, account 56.5 (4:51 wall, 469.0 + 10.5 in all); the rerun: margins 23.8, account 47.8 (69.0 + 3.3, 1:12) |
| MA3 | `make margin-account CORNER=ss ACCOUNT_JOBS=1` on commit add0d5e | | the table below; margin_ui 0, seed slice, lane 0 | trainings 353.2, margins 34.0, account 48.5 (496.4 + 10.8, 7:56) |
| MA3 | `python3 tools/margin_account.py model/params/ff.json --corner ff --jobs 1 --workdir build/account/ff` on commit add0d5e | | the table below; margin_ui 0, seed slice, lane 0 | trainings 333.0, margins 37.3, account 64.3 (429.3 + 5.9, 7:16) |
| MA4 | the account on the lane of the smallest margin at 2 mV at the trained codes (`--lane worst-2mv`, MA3's trainings), tt, ss and ff, commit add0d5e's account with the tool's --lane option (committed after) | `python3 tools/margin_account.py model/params/C.json --corner C --jobs 1 --trainings build/account/C --lane worst-2mv` | below | tt 191.7 + 1.0 (3:13), ss 230.6 + 1.0 (3:52), ff 292.0 + 1.3 (4:53) |
| MA5 | pytest with the account (commit add0d5e) | `/usr/bin/time -v python3 -m pytest -q -p no:cacheprovider tests -x` | 982 passed (927 before; tests/test_model_account.py 38, tests/test_margin_account_tool.py 17) | 220.5 CPU-s user, 3:56 wall, beside MA3 |
| MA6 | the account's cost by part at ff (seed slice, lane 0), the machine less loaded | scratch (build/acc/proto/prof5.py) | 50.7 CPU-s: the two sweeps 17.2 and 16.0 (22 searches of about 1.2 CPU-s, 2 readings of 3.2 .. 3.3), step 3 13.7 (the level-following distributions at 2 mV, which steps 4 .. 7 then share), steps 4 .. 8 3.2 | 50.7 |

The account at the margin row's lane (MA3; seed slice, lane 0 at each corner; its trained codes
tt 4/3 de 0 peaking 1, ss 4/4 de 0 pk 1, ff 3/3 de 0 pk 0), margin per side at 1e-12 (UI), the
change from the step before in brackets:
| step | tt | ss | ff |
|---|---|---|---|
| 1 ideal (zero of the ideal equaliser) | 0.2689 (1.93 GHz) | 0.2592 (1.88 GHz) | 0.2796 (1.93 GHz) |
| 2 driver (zero swept again) | 0.2274 (-0.0414; 2.16 GHz) | 0.2129 (-0.0463; 2.04 GHz) | 0.2756 (-0.0040; 2.04 GHz) |
| 3 equaliser | 0.1927 (-0.0347) | 0.1189 (-0.0940) | 0.2156 (-0.0600) |
| 4 clock (best codes) | 0.1803 (-0.0124) | 0.1146 (-0.0043) | 0.2130 (-0.0026) |
| 5 offsets (best codes) | 0.1869 (+0.0066) | 0.1098 (-0.0049) | 0.2109 (-0.0021) |
| 6 centre | 0.1291 (-0.0579) | 0.0967 (-0.0131) | 0.1425 (-0.0684) |
| 7 trained (2 mV) | 0.1515 (+0.0224) | 0.1023 (+0.0056) | 0.1602 (+0.0177) |
| 8 noise (10.55 / 9.92 / 12.68 mV at the decision) | 0 (closed) | 0 (closed) | 0 (closed) |
Step 8 is the margin row's figure at each corner (0; the bench's check that the two are equal
to the last bit held). The row's lane is its first of 64 lanes at 0, so the table is one lane's.

The account on the lane of the smallest 2 mV margin (MA4), the 2 mV margins of the eight seeds
at the trained codes first:
| | tt: seed slice-4, lane 4 (2/3 de 0 pk 1) | ss: seed slice-2, lane 1 (4/3 de 0 pk 0) | ff: seed slice-4, lane 0 (4/3 de 1 pk 1) |
|---|---|---|---|
| the seeds' 2 mV margins | 0.1114, 0.1034, 0.1145, 0.1221, 0.0947, 0.1326, 0.1095, 0.1213 | 0.0356, 0.0506, 0.0182, 0.0393, 0.0440, 0.0197, 0.0442, 0.0555 | 0.1291, 0.0769, 0.1090, 0.1302, 0.0655, 0.1129, 0.1122, 0.0866 |
| 1 ideal | 0.2682 | 0.2589 | 0.2586 (zero 2.48 GHz) |
| 2 driver | 0.2439 (-0.0243) | 0.2023 (-0.0566) | 0.2401 (-0.0185) |
| 3 equaliser | 0.1973 (-0.0466) | 0.0841 (-0.1182) | 0.1947 (-0.0454) |
| 4 clock | 0.1840 (-0.0133) | 0.0774 (-0.0067) | 0.1814 (-0.0133) |
| 5 offsets | 0.1803 (-0.0037) | 0.0786 (+0.0012) | 0.1851 (+0.0037) |
| 6 centre | 0.1485 (-0.0318) | 0.0471 (-0.0315) | 0.1036 (-0.0815) |
| 7 trained | 0.0947 (-0.0538) | 0.0182 (-0.0289) | 0.0655 (-0.0381) |
| 8 noise | 0 | 0 | 0 |

MA1, the search's margin (UI) against the ideal equaliser's zero (GHz) at poles 16 and 32 GHz:
| | 1.1 | 1.3 | 1.5 | 1.7 | 1.9 | 2.1 | 2.4 | 2.7 |
|---|---|---|---|---|---|---|---|---|
| tt ideal | 0.026 | 0.076 | 0.113 | 0.150 | 0.270 | 0.264 | 0.205 | 0 |
| tt driver | 0.012 | 0.060 | 0.091 | 0.122 | 0.144 | 0.230 | 0 | 0 |
| ss ideal | 0.005 | 0.063 | 0.110 | 0.186 | 0.259 | 0.249 | 0.126 | 0 |
| ss driver | 0 | 0.018 | 0.060 | 0.103 | 0.153 | 0.199 | 0 | 0 |
| ff ideal | 0.009 | 0.050 | 0.083 | 0.119 | 0.279 | 0.278 | 0.254 | 0.044 |
| ff driver | 0 | 0.032 | 0.063 | 0.093 | 0.131 | 0.271 | 0.067 | 0 |
At tt the best of each row at poles (12, 24) / (16, 32) / (25, 50) GHz: 0.266 / 0.270 / 0.271
(ideal), 0.231 / 0.230 / 0.148 (driver, whose best at 25 and 50 GHz lies between the grid's
2.1 and 2.4 GHz). The margin falls off a cliff on both sides of its best zero (an ISI bump of
an over-equalised eye reaches 1e-12 and cuts the window); hence the sweep's refinement and the
readings of the next zeros when a reading falls short of its search (equalised_step).

Where the 0.16 UI goes (at 2 mV, the training's noise; the review's ideal receiver gave 0.199 /
0.187 / 0.200 UI with the neighbour at its worst alignment and its own equaliser sweep, this
ideal step 0.26 .. 0.28 with the neighbour at alignment 0, the 25 ps source edge and poles at
16 and 32 GHz; not the same ideal, and the steps' differences are what this account gives):
- **The receive equaliser's response is the largest single loss**, at ss above all: -0.094 UI on
  the row's lane and -0.118 on the worst 2 mV lane (ideal equaliser, its zero swept, against
  RxStage at the trained peaking code); -0.035 .. -0.047 at tt, -0.045 .. -0.060 at ff.
- **The driver** costs 0.024 .. 0.057 UI at tt and ss (its levels and its slower step, with the
  ideal equaliser's zero swept again for it), 0.004 .. 0.019 at ff.
- **The centre that the training is judged against** costs 0.013 .. 0.082 UI against the best
  codes of the same lane (tt -0.058, ff -0.068 .. -0.082): the middle of each threshold's
  1e-12 window at the middle of the run of good PI codes is not where the timing margin is
  largest (the codes of each are in the tables' logs, build/runs/MA3_C.log, MA4_C.log, not
  committed). The training then lands +0.006 .. +0.022 better than that centre on the row's
  lanes, and 0.029 .. 0.054 worse on the worst 2 mV lanes.
- **The real clock, the code grids and the offsets after an ideal trim** cost little: -0.003 ..
  -0.013 UI and -0.005 .. +0.007 UI.
- At ss on its worst 2 mV lane the 0.24 UI from ideal (0.259) to the product (0.018) is 0.057
  driver, 0.118 equaliser, 0.007 clock, -0.001 offsets, 0.032 centre, 0.029 training; at tt's
  (0.268 to 0.095) 0.024, 0.047, 0.013, 0.004, 0.032, 0.054; at ff's (0.259 to 0.066) 0.019,
  0.045, 0.013, -0.004, 0.082, 0.038.
- **The equaliser's noise** (9.9 .. 12.7 mV at the decision) then closes every lane at every
  corner (step 8): the margin row's 0.
Not run: the model bench with the account (a signoff run of it takes 3 ngspice jobs and 3
trainings at a time, more cores than this change had); its figures there are the names of
MA3's account_N_NAME_ui lines, from the same function (benches/lane_model.py
account_figures).

## The slicers' kickback in the model (2026-12-21)
The six slicers' kickback onto slin measured at each corner by a part of the characterisation of
its own (model/characterise/kick.py, part 9; the parameter file's `kick` entry, format 4) and
carried by the model at every decision (model/README.md, "Kickback"; docs/logic_model.md, "The
model"), so that the training's thresholds would move by it; and the lane bench before and
after. Branch `kick`, commits 7090652 .. the one that adds this section. Lane runs are `/usr/bin/time -v
signoff sim signoff/ebb_quad.toml lane --corner C --out build/sim/ID` under `taskset -c 0,1`
(two cores of the 8, at most two runs at once), the "before" runs in an export of commit afd2e97
(`git archive afd2e97`, build/old of the worktree, its own build/kit copied in); CPU is user +
system of the whole command, children included.

### The method
Two runs of one pad waveform through the DRAM end as rx has it (the line's 50 ohm into the pad's
200 fF, rx's termination, the ctle at the reset code 1, slin's wire load): the six slicers on
slin clocked by ckdrv as in the lane (its inputs the PI's output level and swing behind the
PI's 2 kohm loads, as the slicer part's aperture deck; each inn at its ladder window's nominal
threshold behind 20 kohm with 500 fF; q, qb into kit cells), and the same slicers held in reset
(the ctle part's load, in which the model's stage is characterised). The pad holds the DC
table's four held levels at the nominal codes (2/3, de-emphasis 0) in turn. At each rising
crossing of ck and of ckb in the last settled WCK period of each level, the disturbance
slin_clocked - slin_reset at 0 .. 40 ps after the crossing (1 ps grid); slicer k's row is the mean
of its clock's disturbance at the two levels about its sub-eye, a half each (the sub-eye's
centre is the middle of its two sides). Positive: slin stands higher at that instant than the
undisturbed slin. The model takes each row at the slicers' aperture and decides
v + kick_k > threshold + offset.

Why held levels and not a data pattern: without the channel a data pattern leaves slin far from
its levels at the instants (the ctle's boost; KBS1, KBS2); through the channel (KBS4) it costs
4.4 times the CPU and gave shifts within 0.6 mV of the held levels' at tt.

### Scratch runs (build/kt of the worktree, scripts not committed)
| run | what | CPU | result |
|---|---|---|---|
| KBS1 | tt, a de Bruijn pattern of symbol pairs (34 symbols, each pair at both clocks' slots) from the pad source behind 50 ohm, 25 ps edges, no channel | 32.4 + 19.8 CPU-s (ngspice, clocked and reset) | refused by the part's own check: the undisturbed slin of symbol 1 at the instants lay at 21 .. 227 mV; slin peaked at 524 mV after a pad step to 281 mV (its level about 390 mV); ckdrv's first edges from t = 0 came 331, 280, 257, 252 ps apart |
| KBS2 | KBS1 with 100 ps source edges | about the same | refused: 60 .. 227 mV |
| KBS3 | tt, the held levels (the part as committed, with KLU) | 21.3 CPU-s (clocked 17.9, reset 3.4) | at the aperture (14.11 ps) 12.52 / 5.32 / 0.31 mV on ck's low / middle / high slicers, 14.09 / 6.62 / 1.38 on ckb's |
| KBS4 | tt, the same de Bruijn pattern (10 symbols of lead) through the channel (channel/channel.sp) from a Thevenin source behind 50 ohm, placed so that the instants sit at the eye's centre at slin (opening 86.5 mV there) | 93.6 CPU-s (probe 3.2, reset 23.5, clocked 66.9) | at the aperture 12.79 / 5.77 / 0.00 and 14.27 / 7.17 / 1.39 mV: within 0.6 mV of KBS3. Over the previous symbol at one level the disturbance spreads by about 3 mV (ck at level 0: 15.1, 15.8, 16.9, 18.1 mV after previous symbols 0 .. 3) |
| KBS5 | ff, KB5's reset deck: without KLU; with `.option rshunt=1e12`; without `noopiter` | 13.9 CPU-s (the clocked deck without KLU, against 13.9 with it) | the operating point passed without KLU (1,537 iterations) and with the shunts, failed without noopiter |
| KBS6 | tt, KB2's transistor slin less the model's noiseless slin (eye.lane_eye) on the lane's symbols after each crossing | under a minute | not done: the two waveforms did not align (138 mV rms at the best shift over +-1 ns); left |
| KBS7 | tt, the clocked deck with the pad held where the undisturbed slin sits at the low threshold (119.9 mV; the pad from the parameter file's ctle curve, the undisturbed slin read from the reset deck), ck's low slicer's inn a staircase of 2 mV steps (-4 .. +30 mV about the undisturbed slin) behind 100 ohm, one step a WCK period, its q read 200 ps after each edge | 23.9 CPU-s | the slicer decides 1 up to +8 mV and 0 from +10 mV: it decides as if slin stood about +9 mV higher, where slin at the aperture stands +11.6 mV higher (the disturbance at this level) |
| KBS8 | KBS7 for ck's high slicer, slin at the high threshold (318.6 mV), steps -10 .. +24 mV | 25.5 CPU-s | decides 1 down to -6 mV and 0 from -4 mV: as if slin stood about -5 mV lower, where slin at the aperture stands within 0.1 mV of the undisturbed |

### Runs
| run | command | CPU, wall | figures |
|---|---|---|---|
| KB1 | lane, tt, before (commit afd2e97) | 854.5 CPU-s, 11:54 | trained 2/3, de-emphasis 0, PI 63, peaking 1, thresholds 13 13 13 / 12 13 14; 0 errors; subeye 74.31 mV, 0.4339 UI; agree 11.91 / 7.38 %; **landing_threshold 10.07 mV (3.90 codes)**, landing_pi_open -3.75 ps (-0.96 codes), landing_pi -8.52 ps; each slicer's sub-eye centre less its threshold 6.75 5.98 10.07 / 9.41 8.29 7.17 mV; cpu_char_s 231.5 |
| KB2 | lane, tt, after (commit d9b8f63: the part with KLU, whose table lies within 0.1 uV of KB8's) | 868.5 CPU-s, 13:03 (beside KB3 on the same two cores) | trained 2/3, 0, **PI 31** (one UI from 63), peaking 1, thresholds **18 15 14 / 17 15 14**; 0 errors; 74.36 mV, 0.4027 UI; agree 11.83 / 7.11 %; **landing_threshold 7.57 mV (2.93 codes)**, landing_pi_open -3.75 ps (-0.96 codes), landing_pi -8.52 ps; each slicer -5.90 3.30 7.18 / -3.44 0.97 7.57 mV; cpu_char_s 235.7 |
| KB3 | `make characterise CORNER=tt` (commit d9b8f63) | 222.9 CPU-s, 5:10 | cpu_kick_s 20.0; every entry but kick equal to the committed file's |
| KB4 | `make characterise CORNER=ss` | 193.3 CPU-s, 3:14 | cpu_kick_s 16.8 |
| KB5 | `make characterise CORNER=ff` | 232.3 CPU-s, 3:53 | **failed**: the kick part's reset deck, "Transient op failed" (node pad) under KLU (docs/failures.md) |
| KB6 | `make characterise CORNER=ff` (commit b3a1341: the decks without KLU) | 222.4 CPU-s, 4:58 | cpu_kick_s 18.8; committed as model/params/ff.json |
| KB7 | lane, ss, before (afd2e97) | 805.8 CPU-s, 13:09 | trained 2/4, 0, PI 29, peaking 0, thresholds 15 10 10 / 15 9 9; 0 errors; 58.21 mV, **0.1332 UI (missed, as in Z19)**; agree 1.39 / 5.76 %; **landing_threshold 18.33 mV (7.47 codes)**, landing_pi_open -6.00 ps (-1.54 codes), landing_pi -12.46 ps; each slicer 3.51 13.72 6.99 / 2.90 10.12 18.33 mV |
| KB8 | `make characterise CORNER=tt` (b3a1341) | 242.8 CPU-s, 4:05 | cpu_kick_s 16.0; the kick table within 0.1 uV of KB3's; committed |
| KB9 | `make characterise CORNER=ss` (b3a1341) | 221.9 CPU-s, 4:18 | cpu_kick_s 20.3; within 0.9 uV of KB4's; committed |
| KB10 | lane, ss, after (b3a1341's code) | 682.0 CPU-s, 11:00 | trained **2/3**, 0, **PI 62**, peaking 0, thresholds **17 10 10 / 18 12 10**; 0 errors; 58.08 mV, **0.1823 UI (missed)**; agree 3.23 / 5.60 %; **landing_threshold 15.39 mV (6.27 codes)**, **landing_pi_open -8.63 ps (-2.21 codes)**, landing_pi -14.41 ps; each slicer -3.35 7.17 15.39 / -5.08 9.49 6.20 mV |
| KB11 | lane, ff, after | 740.0 CPU-s, 11:56 | trained 2/3, 0, PI 63, peaking 0, thresholds 17 15 13 / 18 15 14; 0 errors; 83.47 mV, 0.4998 UI; agree 3.77 / 3.07 %; **landing_threshold -10.20 mV (-3.76 codes)**, landing_pi_open +2.13 ps (+0.54 codes), landing_pi -15.82 ps; each slicer -9.20 -3.65 6.68 / -10.20 -0.98 5.41 mV |
| KB12 | lane, ff, before (afd2e97) | 797.2 CPU-s, 11:22 | trained 2/3, 0, PI 63, peaking 0, thresholds 13 11 13 / 13 12 13; 0 errors; 83.52 mV, 0.5263 UI; agree 3.71 / 3.06 %; **landing_threshold 8.02 mV (2.96 codes)**, landing_pi_open +2.13 ps (+0.54 codes), landing_pi -15.82 ps; each slicer 1.44 6.98 6.61 / 3.17 6.94 8.02 mV |
| KB13 | `python3 -m pytest -q -x tests` (b3a1341 with KB8's tt file and KB4's ss file; two cores shared with two runs) | 248 s of wall | 964 passed |
| KB14 | `python3 -m pytest -q tests` on the three committed files (KB8, KB9, KB6), beside KB12 | 192.2 s of wall, 189.6 CPU-s | 964 passed |

### The shifts (mV; the parameter files' rows at the aperture, figures kick_shift_kK_mv)
| corner (run) | aperture | ck low | ck middle | ck high | ckb low | ckb middle | ckb high | pp of the disturbance |
|---|---|---|---|---|---|---|---|---|
| tt (KB8) | 14.11 ps | +12.52 | +5.33 | +0.31 | +14.09 | +6.62 | +1.38 | 26.3 |
| ss (KB9) | 20.13 ps | +5.17 | +0.74 | -2.26 | +9.69 | +4.37 | +0.61 | 18.4 |
| ff (KB6) | 10.35 ps | +17.05 | +8.17 | +1.96 | +17.52 | +8.66 | +2.33 | 33.2 |
The disturbance is a pulse of 6 to 8 ps at half height that peaks near the aperture at each
corner (14, 20 and 10 to 12 ps after the crossing at tt, ss, ff) and dips by 3 to 9 mV 8 to 16
ps later; it falls with the level (at tt, ck: +16.2, +9.4, +2.2, -2.2 mV at levels 0 .. 3 at
the aperture, KBS4), so the low sub-eyes take the largest shift. At ss the figures at 20 ps
(+7.6 / +2.7 / -1.1 / -3.2 mV on ck, +12.7 / +6.8 / +2.2 / -0.7 on ckb, levels 0 .. 3) agree within
0.5 mV with the prototype deck of "The trained codes against the transistor eye (2026-12-20)".
On the lane's own 4 ps output grid (linearize), on which the landing figures read slin, the
pulse at the aperture reads 0.1 to 3.0 mV lower (ff's low slicers: 14.8 for 17.1 mV).

### Landing, before and after
| corner | landing_threshold before | after | landing_pi_open before | after |
|---|---|---|---|---|
| tt | 10.07 mV, 3.90 codes (KB1) | 7.57 mV, 2.93 codes (KB2) | -0.96 codes | -0.96 codes |
| ss | 18.33 mV, 7.47 codes (KB7) | 15.39 mV, 6.27 codes (KB10) | -1.54 codes | -2.21 codes |
| ff | 8.02 mV, 2.96 codes (KB12) | -10.20 mV, -3.76 codes (KB11) | +0.54 codes | +0.54 codes |
**Not met**: the aim of 1 threshold code and 2 PI codes at every corner. The training moved
each threshold by its shift (tt, ck's low slicer: code 13 to 18, 12.7 mV, for a shift of 12.5
mV), but the transistor sub-eyes' centres do not follow the shift's pattern over the levels:
after it the low sub-eyes' thresholds stand 3.4 to 10.2 mV above their transistor centres
(tt -5.90 / -3.44, ss -3.35 / -5.08, ff -9.20 / -10.20 mV on ck / ckb) and the high ones 5.4 to
15.4 mV below (7.18 / 7.57, 15.39 / 6.20, 6.68 / 5.41). Before it, at tt, every slicer's
threshold stood 6.0 to 10.1 mV below its centre, about as much at every level, and at ff 1.4 to
8.0 mV, the low sub-eyes least (1.44 / 3.17 mV); the kickback's
mean over the three sub-eyes (6.1 mV on ck, 7.4 on ckb at tt) is of that size, its fall over the
levels (12.2 mV on ck from the low sub-eye to the high) is not in the transistor lane's misses.
Why not is not found here: the lane's own slin against the model's at the lane's instants
(KBS6) would show the pulse's height at each level in the lane, and did not align. The decision
point (KBS7, KBS8, two slicers at tt) says the slicers do not decide on slin at the aperture
alone: ck's low slicer decided as if slin stood +9 mV higher (slin at the aperture: +11.6 mV),
its high one as if -5 mV lower (slin at the aperture: +0.0 mV), as if each took in the pulse's
dip 8 to 16 ps after it. So a shift by the decision point (of the decks with and without the
kick) would fall over the levels more steeply still (about +9 to -5 mV at tt against +12.5 to
+0.3), and the landing figures, which read slin at the instant, would not show a threshold
centred by decisions as centred: the model carries the shift at the instant, the landing
figures' own reading; which of the two the training should follow is not settled here (the
decision point's reference without the kick, a stiff slin, was not run). At ss the training took level codes 2/3 where it took 2/4
before and moved the PI a UI (29 to 62), and landing_pi_open went from -1.54 to -2.21 codes.

### Cost
The kick part: 16.0 .. 20.3 CPU-s a corner (cpu_kick_s: tt 16.0 / 20.0, ss 16.8 / 20.3, ff
18.8; the two decks about 14 and 3 to 6 CPU-s of ngspice), about 110 CPU-s over CI's six
characterisations (the model and lane benches at three corners). In the lane bench (jobs 3) it
runs in the worker that starts after the DC table, beside the step part; in `make
characterise` (jobs 1) after the ctle part. The characterisation's wall in the lane bench:
1:58 in KB1, 2:44 in KB2 (KB2 beside another characterisation on the same two cores: no clean
measure of the wall it adds).

## ctle v7, a quiet and wide receive equaliser (2026-12-21)
ctle v7 (analog/ctle.sp, its header) replaces ctle v4 as the product: ctle v4's signal path five
times wider (fins and currents x 5, resistors / 5, capacitors x 5), its sink, reference tail and
standing sink on gates behind 2 Mohm (1, 2 and 3 pF), pre-charged by split capacitors and bypassed
by a start-up timer, the bias at ten times its current, a compensated reference string at 1/11 of
v4's resistance, the main cascodes' gate behind 2 kohm and 1 pF, vpc at 0.40 of vdd. Cause:
ctle v4's own noise, 10.36 / 9.72 / 12.57 mV rms at tt / ss / ff, 79 % of it the 1/16 replica's
through the loop (docs/failures.md, "The noise of ctle v4"). ctle v4, retired here, is the same
topology at 1/5 of the width with every gate unfiltered (its header and its figures are in
docs/failures.md and the sections above, CE13 .. CE15). Worktree `ctle7` (from commit afd2e97),
at most three ngspice runs at once; the machine shared with other worktrees (load 2 .. 6).
CPU: user + system (`/usr/bin/time`).

### How the candidates were run (scratch, build/v7, not committed)
- **V7H (harness)**: build/v7/h.py CAND CORNER MODE writes the ctle bench's circuit of run V7-0
  (its run.sp and cells.spice, the corner's parameter lines after .endc kept) with a candidate
  ctle: `bench` (the bench's own control section, the pad source's and tran lines changed to the
  new deck's, then benches/ctle_post.py), `noise` (`noise v(slin) Vsrc dec 20 10meg 35g 1`, each
  device's integrated onoise), `doublet` (an AC from 100 Hz: |H| at 10 MHz against 100 Hz, and
  the small-signal step of the AC from 10 MHz up at 0.3 .. 1 ns, ebbquad/ctle_measure.py ac_step,
  times that ratio: a proxy of the characterisation's fitted step end, 0.986 against its 0.985 on
  V7H-i2, 1.003 against 1.004 .. 1.008 on v4), `couple` (each inner node's AC per volt of pad),
  `start` (the pad at 150 mV, the clocks low, `tran 10p 8n 0 10p uic`: every node at 0 V, the
  supplies at vdd from t = 0; slin against its operating point at 4, 5, 6, 8 ns), `ramp` (the same
  with both supplies ramped from 0 V over 200 ps) and `optran` (`optran 0 0 0 10p 5n 0` as
  benches/lane_deck.py writes it, then slin at the transient's t = 0 against the operating point).
  build/v7/mk.py writes each candidate from a dictionary of sizes (tags c1 .. v6b below). A
  harness bench run takes 35 .. 45 CPU-s, noise 4, doublet 3, start 25 .. 30.
- **V7H-spl**: build/v7/splice.py runs the characterisation's ctle part (model/characterise/ctle.py
  ctle_stage, in a copy of a full characterisation's run folder, 34 CPU-s at tt) on a candidate,
  splices it into a copy of the corner's parameter file and prints model/eye.py linear_ceiling at
  each code; on the cut of V7-P2 it gave that run's ceilings to the digits printed.

### Runs
| run | what | figures | CPU-s |
|---|---|---|---|
| V7-0 | `signoff sim signoff/ebb_quad.toml ctle --corner C --out build/sim/V7-0_C` at tt, ss, ff on ctle v4 (commit afd2e97, the deck before the large steps) | CE15's figures again: noise 10.357 / 9.718 / 12.570 mV, bw_l0 12.40 / 10.91 / 15.62 GHz, RLM 0.959 / 0.920 / 0.975, 668 / 582 / 904 uW, kick 13.5 / 11.1 / 16.6 mV | 62.9 / 59.1 / 61.7 |
| V7-L4 | `python3 model/report.py model/params/C.json --corner C` on the committed parameter files (ctle v4), and build/v7/ceil.py (linear_ceiling at each code) | linear ceiling at the reset code 77.27 mV 0.442 UI (tt), 57.93 / 0.330 (ss), 80.34 / 0.498 (ff); codes 0 .. 3: tt 69.0/0.409, 77.3/0.442, 79.1/0.445, 71.1/0.422; ss 51.2/0.250, 57.9/0.330, 60.2/0.337, 62.8/0.332; ff 76.0/0.522, 80.3/0.498, 71.0/0.453, 67.2/0.465 | about 7 each |
| V7-0b | V7H bench on ctle v4 with the new deck (the large fall and rise) | fall / rise slew 9.75 / 22.10 (tt), 7.28 / 15.85 (ss), 12.48 / 30.06 mV/ps (ff): ratio 0.44 / 0.46 / 0.42; the other figures as V7-0 | about 40 each |
| V7H-c1 | v4 x 5 (fins, currents, 1/R, C), the sink 40 fins of v4's 48 before the x 5, Nmn_ks 3 x v4's, 2 Mohm / 1 pF on the main sink's, reference tail's and standing sink's gates (the in-side tail on vbp), bias x 5, replica 1/40, OTA and Ccm x 4, a compensated string (v4's resistors, 2 ns), timer Rtm 86 kohm | noise 1.75 / 1.75 / 1.76 mV; bw_l0 17.7 / 14.1 / 22.9 GHz; peaking 5.91 / 6.41 / 4.58 dB; 3726 / 3317 / 4976 uW; kick 3.51 / 2.80 / 4.52 mV; RLM ss 0.902, top level at ss -2.28 dB; the AC 5.5 % below DC at 100 MHz (doublet; v4 +0.5 %); start at tt 11 mV from its end at 5 ns | about 40 a corner |
| V7H-c2, c3 | c1 with Nmn_ks 2 x / 1.5 x v4's, 40 fF of load | c2: ss bw_l0 12.73 GHz, ff 4555 uW, kick 4.14 mV; c3 ff 4344 uW | about 40 each |
| V7H-d1 .. d4, e1 .. e10 | doublet hunts on c1: each filtered gate back on its own node, Cf_bn 3 pF, Rf 200 kohm, the string at 1/4 and 1/10, tau 0.2 / 4 ns, Nmp_t1 filtered, 2 pF on vbp, 20 pF on vpc / vt / vref | the main sink's filter (d3) and the string's resistance (e3, e8: 0.980, 0.988 at 100 MHz) hold the 100 MHz dip; the filters' own coupling about 0.9 % below 1 MHz; Cf_bn x 3 and Rf / 10 change nothing above 1 MHz | 3 each |
| V7H-e8 | c1 with the string at 1/10 | start at tt within 2 mV at 5 ns, ss 7.5 mV (the bias and the loop still moving when the gates opened); noise 1.89 mV | about 30 |
| V7-c8 | the characterisation's ctle part (build/v7/char.toml, `--parts ctle`) at tt on e8 | accepted, fitted steps end 0.985 (k0), 0.985 (k1) | about 60 |
| V7H-f1 | e8 with the reference tail and the standing sink back on vbp and nb | noise 2.82 mV (the bias 2.1 mV of it) | 4 |
| V7H-f2, f3, h1 .. h3 | start-up at ss: filters 400 fF; bias x 10; Rtm 86 .. 140 kohm | f2 doublet 0.982 at 10 MHz; h1 .. h3 8.1 / 10.3 / 5.7 mV at 5 ns (vbp kicked to vdd by its decoupling, the bias crawling) | 25 each |
| V7H-i1, i2 | bias x 10, Rtm 120 kohm, the bias's and the loop's decoupling split at their nodes' ratio of vdd (i2: ratios tuned) | start at ss 3.29 (i1), 2.78 mV (i2) at 5 ns; i2: noise 1.81 / 1.77 / 1.86 mV, peaking 6.93 / 7.09 / 5.73 dB, bw_l0 16.9 / 13.55 / 21.9 GHz, 3885 / 3461 / 5145 uW, kick 2.99 / 2.38 / 3.86 mV, RLM ss 0.902 | about 40 a corner |
| V7-ch1 | `signoff sim benches/characterise.toml characterise --corner C --out build/sim/V7-ch1_C` on i2 | tt: refused by ngspice ("Timestep too small" at 0.109 ns in the ctle part's homotopy run, its slicers' latches at their metastable point; the same deck passes with a 2 ps step or rshunt, scratch); ss, ff written: steps end 0.986 / 0.982; linear ceiling at code 1 56.1 / 0.332 (ss), 69.2 / 0.535 (ff) | 167.4 (tt, failed) / 235.3 / 214.6 |
| V7H-k1, k3 | i2 with cascodes on the reference tail (gate vt), the offset sink and the standing sink (new string taps), tau 0.5 ns; k3 Rdeg 680 ohm | DC gain +0.6 dB, bw_l0 at ss 11.5 GHz, RLM ss 0.883; the doublet at 10 MHz 0.999 but a dip at 200 MHz: the characterisation's step 0.986 (V7-c3) | about 40 a corner |
| V7H-i3, i4 | i2 with the standing sink's cascode alone (i3); with 50 fF of load (i4) | i3 bw_l0 at ss 12.82 GHz; i4: bw_l0 at ss 13.03, kick 2.15 (ss) / 3.51 mV (ff) | about 40 each |
| V7-P | `make characterise CORNER=C` on i4 (the tree with uncommitted changes; the files were not kept) | accepted; linear ceiling at code 1 71.0 / 0.500 (tt), 56.2 / 0.332 (ss), 69.3 / 0.527 (ff); the steps end 0.985 .. 0.990; the level steps divided by their end (scratch): +3.5 mV (tt) and +4 .. 5 mV (ff) of sub-eye | 226.8 / 210.2 / 226.4 |
| V7H-i5, i6 | i4 with vpcx (2 kohm, 1 pF) and the reference tail's and standing sink's filters at 2 and 3 pF (i5), then 40 fF of load (i6) | doublet proxy 0.991, flat from 0.3 to 1 ns; start at 5 ns 2.49 / 2.44 / 1.88 mV (i5); i5 bw_l0 at ss 12.92 GHz; i6 13.44 GHz | about 40 each |
| V7H-q1 | i4 with vpcx and all three filters at 3 pF | start at ss 12.3 mV from its end at 5 ns (the loop slow with 3 pF on vbn_f) | 30 |
| V7H-v2, v3, v4b .. v6b | i6 with a current gain of 6 (v2: Nmn_mir 1:3, Rdeg 460 ohm, Nmn_ks 2 x v4's); vpc at 0.40, 0.44, 0.48, 0.52 of vdd (v3, v4b .. v6b) | v2: DC gain 0.27 dB, peaking 5.27 dB, bw_l0 12.27 GHz at ss, noise 1.41 mV; at ss the DC gain at 150 mV / the top level / RLM: i6 0.99 / -2.21 / 0.902, v3 1.22 / -2.08 / 0.905, v4b 1.53 / -2.13 / 0.894, v5b 1.89 / -2.44 / 0.862, v6b 2.16 / -3.20 / 0.803 | about 40 each |
| V7H-spl w1 .. w6 | v3 with 50 fF of load, Rdeg 680 ohm, Cf_bn 2 pF, Cdeg 170 / 130 fF, Nmn_ks 72 fins (x 5) | the reset code's ceiling at tt 74.2 mV on v3; w2 68.1, w3 74.6 (Cf_bn 2 pF, start-up slower: not taken), w4 70.9, w6 72.1; w1 and w5 refused by ngspice as V7-ch1 at tt | 34 each |
| V7-P2 | `make characterise CORNER=C` on v3 (uncommitted tree; superseded by V7-P3) | accepted; the ceilings of V7-P3 below | 217.7 / 213.5 / 223.3 |
| V7-N_tt | V7H noise on v3 at tt | 1.856 mV: the main path 97.4 % of the power (Nmn_off 26.7 %, Nmn_dio 19.4, Nmp_t2 16.9, Nmp_ref 7.4, Nmn_mir 6.8, Nmp_pd 5.2), the bias 1.2 %, the slicers and source 1.4 %, replica, loop, string and filters 0.15 % | 4 |
| V7-S_optran, V7-S_start, V7-S_ramp | V7H optran, start and ramp on v3 at tt, ss, ff | optran: slin 1.62 / 1.36 / 0.21 mV from its operating point at the end of the 5 ns transient operating point; start: 1.62 / 1.36 / 0.21 mV at 5 ns, -0.56 / 1.92 / -0.46 mV at 8 ns, en falling at 4.72 / 6.17 / 3.42 ns; ramp: 2.00 / 1.37 / 0.18 mV at 5 ns, -0.64 / 1.84 / -0.53 at 8 ns | about 25 each |
| V7-1 | `signoff sim signoff/ebb_quad.toml ctle --corner C --out build/sim/V7-1_C` on v3 (commit 893fbe1's netlist: the filters at 2 Mohm; the new deck) | DC gain 1.93 / 1.22 / 2.06 dB, peaking 7.06 / 7.17 / 5.87 dB, RLM 0.960 / 0.905 / 0.978, 3892 / 3466 / 5158 uW (ctle_power missed at ff), kick 2.98 / 2.39 / 3.85 mV, noise 1.87 / 1.83 / 1.91 mV, bw_l0 16.98 / 13.46 / 22.06 GHz, fall / rise 13.07 / 23.47, 9.68 / 16.83, 16.91 / 31.55 mV/ps (0.557 / 0.575 / 0.536), the top level's DC gain 0.20 / -2.08 / 1.02 dB; every other ctle row met | 38.5 / 37.6 / 41.6 |
| V7-P3 | `make characterise CORNER=C` on commit 893fbe1 (clean, the filters at 2 Mohm), three at once: model/params/C.json of commit c88c2f2, superseded by V7-P4 | accepted at every code; fitted steps end 0.9926 .. 0.9920 (tt), 0.9939 .. 0.9933 (ss), 0.9898 .. 0.9891 (ff) over codes 0 .. 3; noise 1.8654 .. 1.8674 / 1.8221 .. 1.8330 / 1.9133 .. 1.9136 mV; the same files as V7-P2's to the digits read | 193.6 / 198.6 / 193.1 |
| V7-L6 | `python3 model/report.py model/params/C.json --corner C` and build/v7/ceil.py on V7-P3's files (2 Mohm) | linear ceiling at the reset code 74.21 / 0.511 (tt), 58.95 / 0.345 (ss), 73.08 / 0.553 (ff) (v4 77.27 / 0.442, 57.93 / 0.330, 80.34 / 0.498); codes 0 .. 3: tt 68.8/0.448, 74.2/0.511, 73.4/0.519, 72.6/0.501; ss 50.8/0.257, 59.0/0.345, 60.9/0.392, 63.3/0.387; ff 74.5/0.584, 73.1/0.553, 73.2/0.527, 61.9/0.482; margin_ui 0 at every corner as on v4, noise at the decision 2.74 / 2.71 / 2.77 mV (v4 10.55 at tt); lane_subeye 61.25 mV / 0 UI (tt), 47.99 / 0.186 (ss), 67.61 / 0.507 (ff) (v4 63.72 / 0.409, 48.57 / 0.229, 69.56 / 0.461) | 12.7 / 13.1 / 15.0 |
| V7-L6e | build/v7/laneeye.py on V7-P3's tt file: the report's lane eye per sub-eye, and ck's low threshold code swept | the eye centre (PI 29, thresholds 13 13 15 13 13 15; v4 30, 15 12 12 15 12 12) puts ck's low threshold at code 13, where that sub-eye is 0 UI wide at +-15 mV; at codes 14 .. 17 it is 0.488 .. 0.554 UI (v4 0.436 at its code 15), 61.3 mV high: the width of 0 is the model's centre's choice of code, not the block's eye; not followed further here (the model is another worktree's) | a few |
| V7-sweep | `signoff sim signoff/ebb_quad.toml ctle --corner tt,ss,ff --at res_scale=0.8,1.2 --at cap_scale=0.9,1.1 --at vdd=0.665,0.735 --at temp=0,105 -j 3 --out build/sim/V7-sweep` (CE13's sweep) on commit c88c2f2 (the filters at 2 Mohm) | 46 of 48 measured; 2 voided: ss, res_scale 0.8, 0 C, 0.665 V at both cap_scales, the operating point of the code-2 ac after code 1's DC sweep ("Transient op failed", gmin and source stepping failed); over the 46 (build/v7/sweep_sum.py): noise 1.53 .. 2.45 mV (above 2 at 13, none above 3); the largest AC gain over DC at any code or level 10.47 dB at 5.8 GHz (code 0; ff, res_scale 1.2, cap_scale 1.1, 0 C, 0.735 V), a broad shelf, and slin's noise density at most 1.54 times its 200 MHz value: no resonance; peaking at the reset code 4.76 .. 9.12 dB (outside 3 .. 8 at 9 runs), code 0 5.49 .. 9.96, code 3 3.80 .. 7.96; DC gain 0.15 .. 2.49 dB; the levels' DC gain down to -4.91 dB (top) and -0.22 (bottom), some level below 0 dB at 28 runs; RLM 0.800 .. 0.985; power 2781 .. 6560 uW (above 4000 at 28); kick 2.21 .. 4.04 mV (above 4 at one: ff, res_scale 1.2, cap_scale 0.9, 0 C, 0.735 V); the bottom level 13.46 .. 22.06 GHz; fall over rise 0.38 .. 0.84 | 2,520.6 (3 at once, 14:22 of wall, load about 5) |
| V7H-vd | the first voided deck of V7-sweep run by hand (build/v7/vd_a) and with the three filters at 200 kohm (vd_b) | vd_a: the same failure at the 6th analysis (stopped by hand after it); vd_b: all 14 analyses, 54 CPU-s | about 160 / 54 |
| V7-2 | `signoff sim signoff/ebb_quad.toml ctle --corner C --out build/sim/V7-2_C` on commit 5c84623's netlist (the filters at 200 kohm) | analog/ctle.sp's Results: DC gain 1.93 / 1.22 / 2.06 dB, peaking 7.06 / 7.18 / 5.87 dB (codes 0 .. 3 at tt 7.84 / 7.06 / 6.57 / 6.00), levels 40.1 .. 403.4 / 53.4 .. 377.6 / 38.2 .. 411.7 mV, RLM 0.960 / 0.901 / 0.978, 3897 / 3479 / 5160 uW (**ctle_power missed at ff**), kick 2.98 / 2.38 / 3.85 mV, noise 1.87 / 1.83 / 1.92 mV, bw_l0 17.06 / 13.60 / 22.10 GHz, fall / rise 13.11 / 23.45, 9.74 / 16.78, 16.93 / 31.54 mV/ps (0.559 / 0.581 / 0.537), the top level's DC gain 0.18 / -2.16 / 1.02 dB, the bottom's 1.16 / 0.36 / 1.34; every other ctle row met | 71.7 / 58.8 / 72.0 (load about 6) |
| V7-N_tt | V7H noise on the committed cut at tt | 1.862 mV: the main path 96.9 % of the power (Nmn_off 26.5 %, Nmn_dio 19.3, Nmp_t2 16.8, Nmp_ref 7.4, Nmn_mir 6.8, Nmp_pd 5.2, Nmp_in 3.3, Nmp_t1 3.0, Nmp_out 2.8, Rdeg 2.7), the slicers and source 1.4 %, the bias 1.2 %, the filters' resistors 0.5 %, replica, loop and string 0.12 % | 4 |
| V7-S2 (optran, start, ramp) | V7H optran, start and ramp on the committed cut at tt, ss, ff | optran: slin 0.89 / -0.77 / 0.10 mV from its operating point at the end of the lane's 5 ns transient operating point; start: 0.89 / -0.77 / 0.11 mV at 5 ns, -1.14 / -0.21 / -0.16 at 8 ns, en falling at 4.72 / 6.17 / 3.42 ns; ramp (200 ps): 1.26 / -0.76 / 0.07 mV at 5 ns, -1.21 / -0.29 / -0.21 at 8 ns | about 25 each |
| V7-op | the operating point of the bench's circuit (build/v7/opx.py) on the committed cut | the header's inner-node table | a few |
| V7-F2 | V7-F again on commit 9659684's netlist (the committed cut; the patch made again for its line numbers, and once more for the header's last lines, the same hunk) | the patch applies; ctle_peaking missed: 1.49 dB at tt; every other ctle row met | 41.0 |
| V7-sweep2 | V7-sweep's command on commit 0521e7c (the committed cut, filters at 200 kohm), `--out build/sim/V7-sweep2` | **48 of 48 measured** (ctle v4: 48 of 48, CE13); over the 48 (build/v7/sweep_sum.py): noise 1.49 .. 2.47 mV (above 2 at 15, none above 3; the highest at ff, res_scale 1.2, cap_scale 0.9, 105 C, 0.735 V); the largest AC gain over DC at any code or level 10.46 dB at 5.8 GHz (code 0; ff, res_scale 1.2, cap_scale 1.1, 0 C, 0.735 V), a broad shelf; slin's noise density highest at the sweep's 10 MHz end, at most 3.7 times its 200 MHz value (the filters' 800 kHz corner's tail, falling as 1/f^2: 74 / 31 / 21 nV/rtHz at 10 / 30 / 100 MHz at the worst run); at every run the density falls with frequency from 10 MHz to 35 GHz and never rises above a value at a lower frequency: no resonance; peaking at the reset code 4.76 .. 9.12 dB (above 8 at 9 runs, all at res_scale 1.2, 8 of them with cap_scale 1.1), codes 0 / 3 5.49 .. 9.96 / 3.80 .. 7.96; DC gain 0.13 .. 2.49 dB; the levels' DC gain down to -4.98 dB (top) and -0.20 (bottom), some level below 0 dB at 30 runs; RLM 0.797 .. 0.985; power 2785 .. 6576 uW (above 4000 at 30); kick 2.14 .. 4.04 mV (above 4 at one run, ff, res_scale 1.2, cap_scale 0.9, 0 C, 0.735 V); the bottom level 13.60 .. 22.10 GHz; fall over rise 0.38 .. 0.88; slin at 150 mV 222.2 .. 229.2 mV | 2,780.7 (3 at once, 15:47 of wall, load 6 .. 10) |
| V7-T | `python3 -m pytest -q tests -x` in the worktree (the change's files as committed, the header's last comment lines not yet) | 931 passed | 146.8 (2:29 of wall) |
| V7-D | `duplicates --change --base main` | no duplicates that the change adds (138 files read) | a few |
| V7-F | tests/faults/fault_circuit.patch (made again for ctle v7: Cdeg 15 fF for 150 fF) applied to a copy of commit c88c2f2 (build/v7/wtf), `signoff sim signoff/ebb_quad.toml ctle --corner tt --out build/sim/V7-F_tt` there | the patch applies; ctle_peaking missed: 1.49 dB at tt (3 .. 8): fault_circuit is caught; every other ctle row met at tt | 50.8 |
| V7-P4 | `make characterise CORNER=C` on commit 5c84623 (clean, the committed cut), three at once: model/params/C.json of commit 0521e7c | accepted at every code; fitted steps end 0.9925 .. 0.9918 (tt), 0.9935 .. 0.9929 (ss), 0.9897 .. 0.9890 (ff) over codes 0 .. 3; noise 1.8710 .. 1.8731 / 1.8277 .. 1.8387 / 1.9209 .. 1.9213 mV | 199.7 / 191.4 / 215.5 (load about 6) |
| V7-L7 | `python3 model/report.py model/params/C.json --corner C` and build/v7/ceil.py on V7-P4's files | linear ceiling at the reset code 74.32 / 0.512 (tt), 59.14 / 0.345 (ss), 73.04 / 0.553 (ff) (v4 77.27 / 0.442, 57.93 / 0.330, 80.34 / 0.498); codes 0 .. 3: tt 68.8/0.452, 74.3/0.512, 73.5/0.519, 72.5/0.502; ss 50.9/0.261, 59.1/0.345, 61.0/0.394, 63.4/0.388; ff 74.6/0.584, 73.0/0.553, 73.1/0.527, 61.9/0.483; margin_ui 0 at every corner (as on v4), noise at the decision 2.74 / 2.71 / 2.77 mV (v4 10.55 at tt); lane_subeye 61.37 mV / 0.421 UI (tt), 48.22 / 0.202 (ss), 67.65 / 0.510 (ff) (v4 63.72 / 0.409, 48.57 / 0.229, 69.56 / 0.461) | 12 .. 15 each |

### What holds, what doesn't
Against the aims of this change (the committed cut, V7-2 and V7-P4 unless said):
- **Noise: met.** 1.87 / 1.83 / 1.92 mV rms at tt / ss / ff at the reset code, 1.83 .. 1.92 at
  every code (V7-P4), against the 2 mV aim; the 3 mV bound added as ctle_noise. The replica's
  and the bias's share fell from 86 % of v4's power to 1.2 %; what is left is the main path's
  own current noise at d2 (Nmn_off, Nmn_dio, Nmp_t2: 63 %).
- **Bandwidth: met, the fall not.** The bottom level 13.6 GHz at ss (v4 10.9; 17.1 / 22.1 at tt
  / ff); the bench now prints the large fall and rise: the fall slews at 0.56 / 0.58 / 0.54 of
  the rise (v4 0.44 / 0.46 / 0.42), still slew-limited by Rload alone.
- **Eye: not met at tt and ff.** The model's linear ceiling is wider than v4's at every code and
  corner (0.512 against 0.442 UI at tt at the reset code) and higher at ss, but 3.0 mV lower at
  tt and 7.3 mV lower at ff at the reset code (V7-L7). The characterisation accepts the block at
  every code and corner (steps 0.989 .. 0.993 of DC).
- **Kickback: met.** 2.98 / 2.38 / 3.85 mV peak to peak (v4 13.5 / 11.1 / 16.6); bound
  ctle_kick (4 mV) added.
- **DC: partly.** DC gain at 150 mV 1.93 / 1.22 / 2.06 dB; the levels' gain at or above 0 dB at
  every level at tt and ff, at ss the top level -2.16 dB; RLM at ss 0.901 (aim 0.92, v4 0.920),
  so ctle_rlm's bound (0.85) stays. The ladder's nominal thresholds would move by -3.0 / -0.8 /
  +1.9 mV at tt to stay at the midpoints (analog/ctle.sp, Results); analog/vladder.sp not changed.
- **Start-up: met.** slin within 0.89 / 0.77 / 0.10 mV of its operating point at the end of the
  lane's 5 ns transient operating point (V7-S2, optran as the lane runs it).
- **Power: met at tt and ss, not at ff.** 3.90 / 3.48 / 5.16 mW (0.24 / 0.22 / 0.32 pJ/bit at 16
  Gb/s); ctle_power's bound at 4 mW misses at ff (signoff/pending). lane_energy_bound (1.2
  pJ/bit at tt) added; the lane was not run here: with ctle v4's 0.668 mW replaced by 3.90 mW at
  tt, the lane's 0.906 pJ/bit of CI run Z19 would become about 1.11 pJ/bit if the receiver's
  supply carries only this difference (3.23 mW over 16 Gb/s: 0.20 pJ/bit; reasoned, not run).
- **The skewed runs: all 48 measured** (V7-sweep2, on the committed cut; at 2 Mohm two operating
  points had failed, V7-sweep): noise 1.49 .. 2.47 mV, none above 3; no resonance (the largest AC
  peak 10.46 dB on the shelf at 5.8 GHz; slin's noise density falls with frequency at every run);
  the power above 4 mW at 30 of the 48, some level's DC gain below 0 dB at 30, the reset code's
  peaking above 8 dB at 9 (res_scale 1.2).
- **The slicer's noise:** an estimate in analog/slicer.sp's header (2 to 2.5 mV at tt, 2.3 to 3
  mV at ss); the model keeps 2 mV.
- Not run here: the lane bench and CI (not this change's to run), the model bench, the logic
  bench, the mismatch bench.

### Failure notes of ctle v7 as first written (moved from docs/failures.md)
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
  added noise and a tail to the step: docs/runs.md, "The receive equaliser v5 for the slow corner's width (2026-12-20)").
- **Not met: the model's sub-eyes at tt and ff.** The linear ceiling is wider at every code and
  corner and higher at ss at codes 1 .. 3 (0.3 mV lower at code 0), but lower at tt (3.0 mV at
  the reset code) and at ff (7.3 mV at the reset code, 5.8 mV between the best codes) (V7-L7
  against V7-L4). Attempts: the load, Rdeg, Cdeg, Cf_bn, Nmn_ks (V7H-spl w1 .. w6): none higher at tt.

## ctle v7 and the kickback in the lane: the integration runs (2026-12-21)

ctle v7 (docs/runs.md, "ctle v7, a quiet and wide receive equaliser (2026-12-21)"), the slicers'
kickback in the characterisation and the model ("The slicers' kickback in the model
(2026-12-21)") and the margin's account ("The margin's account (2026-12-21)") merged on one
branch and run together, one bench at one corner a run folder (build/sim/IN*), on a shared
8-core machine (load 4 to 16; the CPU figures below are under that load).

| run | what | result |
|---|---|---|
| IN1 | `signoff sim signoff/ebb_quad.toml lane --corner C --out build/sim/IN1_lane_C`, C = tt, ss, ff, on ctle v7's first cut (2 Mohm filters, commit 893fbe1) | voided: at ss the kick part's reset deck stopped ("Timestep too small" at 40 ps, node pad); the same deck on the 200 kohm cut ran to its end (scratch, by hand); tt and ff stopped by hand for the final cut |
| IN2 | the same on the final cut (commit bd39a28: ctle v7 with 200 kohm filters and the kick part) | 0 errors of 144 at tt, ss, ff; trained codes level 2/3, de-emphasis 0, peaking 2, PI 30 (tt); 4/3, 0, 1, PI 28 (ss); 2/3, 0, 1, PI 31 (ff); subeye_height 76.75 / 58.96 / 77.51 mV; subeye_width 0.493 / **0.231** / 0.540 UI (ss missed: ckb's high sub-eye; ckb's low 0.265); rlm_0db 0.9609 / 0.9568 / 0.9313, rlm_trained 0.9606 / 0.9566 / 0.9311; energy 1.108 / 0.853 / 1.526 pJ/bit (the project's bound of 1.2 at tt met); agree_height 2.06 / 2.55 / 3.51 %, agree_width 3.63 / 6.84 / 2.37 %; landing_threshold_codes -3.12 / +4.09 / -4.59, landing_pi_open_codes -1.50 / -2.62 / -0.48; kick at the aperture 0.1 .. 3.2 / -0.5 .. 2.2 / 0.5 .. 4.1 mV; CPU: characterisation 248 / 238 / 255 s (the kick part 23 s at tt), training 115 / 114 / 116 s (with its own Verilator build), the transistor run 540 / 504 / 585 s |
| IN3 | `make characterise CORNER=C` at tt, ss, ff on commit 86b3cdc (the committed model/params/C.json, format 4) | written; the ctle's noise 1.87 / 1.83 / 1.92 mV at the reset code |
| IN4 | `signoff sim signoff/ebb_quad.toml model --corner C --out build/sim/IN4_model_C` on commit 86b3cdc and IN3's code | margin 0.0337 (median 0.1117) / 0 (0) / 0 (0) UI with 2.74 / 2.71 / 2.77 mV at the decision; margin_wire2x 0.097 / 0 / 0; margin_linear 0.128 / 0.042 / 0; train_time 47,858 / 47,770 / 47,852; train_pi 1 / **3** / 1 (ss: seed slice-2, lane 4, whose 1e-12 window at the centre is 2 PI codes wide; the noiseless PRBS7 centre's error 0); train_threshold 3 / 5 / 3; offset_before 27.9 / 33.6 / 32.7 mV, offset_after 7.7 / 12.3 / 8.1 mV; the account (below); CPU: characterisation 228 / 221 / 238 s, trainings 1,111 / 1,095 / 1,098 s, margins 373 / 285 / 362 s, account 62 / 48 / 69 s (load 10 to 16) |
| IN5 | `python3 -m pytest -q tests` on IN3's commit | 1,082 passed in 607 s (load 10 to 16) |
| IN6 | `make lane-pi-scan CORNER=ss PI_SCAN_FROM=build/sim/IN2_lane_ss/spec/lane/ss PI_STEPS="-3 -1 1" PI_SCAN_JOBS=3`: the transistor lane at ss on PI 25, 27, 29, the other codes IN2's, thresholds those nearest IN2's sub-eye centres [17, 14, 14, 17, 14, 14] | 0 errors at each; smallest width at +-15 mV 0.164 / 0.179 / 0.175 UI (ckb's low sub-eye); each sub-eye's widest over its 32 taps: ck 0.431, 0.551, 0.434 / 0.429, 0.551, 0.428 / 0.428, 0.551, 0.426; ckb **0.270**, 0.427, 0.308 / **0.275**, 0.429, 0.317 / **0.273**, 0.428, 0.317 UI: no threshold code gives ckb's low sub-eye 0.30 UI at these codes; landing_pi_open_codes +0.45 / -1.76 / -3.30; 470 / 449 / 472 CPU-s |
| IN7 | IN4 at ss with the kickback left out of the model (a scratch worktree of commit a9d1369 with Slice's kick default False; not the product) | margin 0, margin_linear 0.019, train_time 47,794, train_pi **3** (so the miss at ss is not the kickback's), train_threshold 4, offset_before 29.4 mV, offset_after 11.0 mV |
| IN8 | `signoff sim signoff/ebb_quad.toml logic --corner tt --out build/sim/IN8_logic` on IN3's parameter files (commit a9d1369) | 7 of 13 cases fail: the seven that missed on ctle v4 (train_tt, train_ss, train_ff, offsets_3sigma, skew, writes_busy, offsets_3sigma_neg) on train_threshold, and train_ss and train_ff also on register checks: OFFB 4 half-codes above the model's T0 runs on the low slicers at ff (44 against 40, 42 against 38, 39 against 35) and at ss. Cause: the bench's model runs (rtl/tb/logic/trim_score.py) took the offsets without the slicers' kickback, while the model's decisions have it; the kick at ff is +4.0 mV on the low slicers, 1.6 codes (docs/failures.md) |
| IN9 | IN8 in the scratch worktree without the kickback | stopped once IN8's cause was found |
| IN10 | IN8 on commit 478b778 (trim_score, the account's best codes and two tools on the decision offsets, offsets less the kick) | 7 of 13 fail, the same seven on train_threshold (2 .. 5 codes); the OFFB misses are gone; train_ff also misses one register check: lane 5's slicer 0's final run flagged cut by the RTL (OFFA bit 1, centre 27 half-codes) where the model's run is (2, 28) (centre 30) |
| IN11 | one training (`rtl/tb/logic/run.py --train model/params/tt.json`) on the shared binary, on afd2e97 (ctle v4's files) and on commit 478b778 side by side, load 2 | 52.2 and 51.6 s of wall, 52.4 and 51.8 CPU-s: the kickback costs the training nothing measurable; Z18's trainings took about 21 CPU-s each on its host (this host is about 2.5 times slower) |
| LA1 | the landing error split into its parts (scratch scripts under build/ana/, not committed; lane 0 of IN2's three runs, the project's model, lane_landing and lane_analysis code): the training against the model's centre, the model's noiseless fold against the transistor sub-eye at the same instant, with the kickback and without, the threshold path, the pattern | the model's own waveform is the largest part at every corner: its low sub-eyes stand 5 .. 10 mV above the transistor's and its high ones 3 .. 6 mV below at the slicers' instant (the transistor's levels 1 and 2 spread further than the model's), so its sub-eyes are up to 10 mV taller; the kickback adds 1.1 .. 1.5 codes of that on the low slicers (its shift there +2.9 .. +4.1 mV at tt and ff); the threshold path (the lane's taps and hold below the characterised ones) +0.75 .. +1.03 codes on the high slicers; the training against the model's noiseless fold centre -0.25 .. +1.33 codes. Worst slicers (codes): tt ckb low: training -0.73, the 1e-12 centre against the fold +1.07, pattern -0.44, model -2.99, threshold path -0.03 (-3.12 in all); ss ckb high: -0.17, +0.64, +0.19, +2.40, +1.02 (+4.09); ff ckb low: -1.57, +1.82, -1.01, -3.75, -0.08 (-4.59). The PI: the model's open run about the trained phase is -1.95 / -2.50 / -1.60 codes from the transistor's (the transistor's run closes 7.5 .. 12.25 ps earlier on its late side); the trained PI is the model's margin's-criterion PI at each corner. About 21 CPU-s |

### The margin's account on ctle v7 (IN4, the row's lane: the worst seed's worst lane)

Each step adds one real part to the one before (model/account.py); steps 1 .. 7 at the slicers'
2 mV, step 8 with the equaliser's noise at the decision (the margin row's reading). UI per side
at an estimated 1e-12.

| step | tt | ss | ff |
|---|---|---|---|
| 1 ideal levels, edges and equaliser | 0.2682 | 0.2589 | 0.2788 |
| 2 the driver's real levels and step | 0.2437 | 0.2034 | 0.2784 |
| 3 the real equaliser (ctle v7) | 0.1816 | 0.0653 | 0.2265 |
| 4 the PI's real phases, the aperture, the code grids | 0.1684 | 0.0512 | 0.2118 |
| 5 the seed's offsets and skew (the best codes) | 0.1686 | 0.0508 | 0.2141 |
| 6 the model's centre in place of the best codes | 0.1164 | 0.0378 | 0.1911 |
| 7 the trained codes | 0.1433 | 0.0297 | 0.1879 |
| 8 the equaliser's noise counted (2.74 / 2.71 / 2.77 mV) | 0.0337 | 0 | 0 |

On ctle v4 (MA3, its row's lane) the same steps read 0.269 .. 0.193 .. 0.152 .. 0 at tt and
0.259 .. 0.119 .. 0.102 .. 0 at ss. So on v7: the equaliser's response is the largest loss at
every corner (0.062 / 0.138 / 0.052 UI), the driver's second at ss (0.056); the centre and the
trained codes cost 0.025 / 0.021 / 0.026 UI; and the noise, now 2.7 mV at the decision against
10 .. 13 mV, still closes ss and ff on the row's lanes, whose trained thresholds stand 3 .. 5
codes from the centre (train_threshold): at 2.7 mV a 1e-12 decision wants its sample about 19
mV from its threshold, 14 mV at 2 mV.

## CI run Z20 (2026-12-21)
`.ci/run` on a clean clone of commit 78e029b (ctle v7, the slicers' kickback in the model, the
margin's account, the repairs of this change) with an empty HOME under `/usr/bin/time -v`, the
machine otherwise idle: **exit 2, SIGNOFF FAIL** on the faults phase: fault_circuit_model, judged
on train_pi, which now misses at ss without the fault ("spec:train_pi fails without the fault too,
so it can catch nothing"); mended in the next commit (the fault judged on train_time, met at every
corner without it). The spec phase: OPEN, 34 of 43 items passed in 2,280 s (the specification's 35
rows and the project's 8 own bounds: ctle_peaking, ctle_dc_gain, ctle_rlm, ctle_power, ctle_noise,
ctle_kick, ctle_level_spread, lane_energy_bound); the misses, each on signoff/pending:
subeye_width at ss (0.231 UI), margin (0.0337 / 0 / 0 UI), train_pi at ss (3 codes), train_threshold
(3 / 5 / 3), logic_failures (7), flow_violations, flow_setup, flow_hold (not measured), ctle_power
at ff (5,160 uW). Faults 4 of 5 in 260 s; pytest 1,083 passed in 404 s. **43 min 48 s of wall,
14,654.1 CPU-s = 244.2 CPU-minutes** (user 14,494.7, system 159.4). Every lane and model figure
equals the integration runs' (IN2, IN4) to the digits printed but the account's steps 4 and 5 at
ss (0.0528 and 0.0594 UI against 0.0512 and 0.0508: the account's best codes now on the decision
offsets, commit 478b778).

This host ran slower than Z18's: the unchanged mismatch bench took 2,954 CPU-s (Z18 1,574: 1.88
times) and the flow 773 (Z18 403: 1.92 times). At Z18's speed the run is about 130 CPU-minutes
(Z19: 113.2); by this host's count it is over the budget of 150 CPU-minutes, and a 2-core machine
of this speed would need about 2 hours. Each bench's CPU (command.log's cpu_* figures; ngspice's
"Total analysis time" for pi, driver and ctle):
| bench | points | CPU-s |
|---|---|---|
| lane | tt, ss, ff: characterisation 273.8 / 271.9 / 280.7 (the kick part about 23 of each), training 53.7 / 53.6 / 56.1, the transistor run 608.5 / 543.9 / 664.8 | 2,807 |
| model | tt, ss, ff at wire 1: characterisation 286.6 / 282.2 / 302.3, 9 trainings 527.8 / 527.6 / 512.5, margins 393.3 / 291.7 / 369.9, the account 64.3 / 53.6 / 71.5; at wire 2: 284.8 / 245.7 / 237.6, 2 trainings 130.1 / 114.5 / 106.7, margins 149.1 / 72.0 / 109.0 | 5,133 |
| mismatch | 20 seeds | 2,954 |
| pi | six points (ngspice) | 1,406 |
| flow | through the global route, one thread | 773 |
| driver | three corners (ngspice) | 383 |
| ctle | three corners (ngspice) | 256 |
| faults | five | about 260 s of wall |
| pytest | beside signoff | about 404 s of wall |
What grew beyond the host's factor of about 1.9: the model bench's margins, 1,386 CPU-s against
Z18's 155 (9 times): with ctle v4's 10 .. 13 mV at the decision every window closed at once,
while with ctle v7's 2.7 mV the statistical eye opens and ser.margin's search reads every phase
block; the account (189 CPU-s) and the kick part (about 140 over six characterisations) are new.
The margins' cost is the lever left for CI's budget (the issue of the logic routed inside CI,
which makes room in CI for the detailed route, takes it up).

## CI run Z21 (2026-12-21)
`.ci/run` on a clean clone of commit 4767a49 (Z20's code with fault_circuit_model judged on
train_time, and the README and datasheet on Z20's figures) with an empty HOME under
`/usr/bin/time -v`, the machine otherwise idle but for the plots of commit 26ddefb (about 6
CPU-minutes of the logic bench and the bathtub in its first ten minutes): **exit 0, SIGNOFF
OPEN**, 34 of 43 spec items in 2,441 s (Z20's misses, each on signoff/pending), **faults 5 of 5**
in 266 s (fault_circuit_model now on train_time), pytest 1,083 passed in 434 s; **46 min 1 s of
wall, 15,148.4 CPU-s = 252.5 CPU-minutes** (user 14,978.7, system 169.7). values.csv is identical
to Z20's, byte for byte. The unchanged mismatch bench took 3,016 CPU-s (Z18: 1,574, 1.92 times)
and the flow 864 (Z18: 403, 2.14 times): about 131 CPU-minutes at Z18's speed; by this host's
count over the budget of 150 (Z20 above for each bench's CPU and what grew). The commits after
it change only docs/runs.md, the README and the note of this work.

## After CI run Z21: one definition of the judged centre (2026-12-21)
Commit 474ffec moves the judged centre (the middle of the run of good PI codes nearest the
trained code), which rtl/tb/logic/bench.py's reference and model/account.py's model_centre each
wrote out, into model.centre.judged_centre; no figure changes by construction (the same
expression, one place). Run by hand after it: `python3 -m pytest -q tests`, 1,083 passed in 245 s.
Not run after it: a whole `.ci/run` on a clean clone: it takes about 46 minutes of wall on this
host (Z21), more than was left of this session; Z21 (commit 4767a49, its code identical to
474ffec's but for this move and docs) is the last whole run. The CPU budget: Z21 counted 252.5
CPU-minutes against the 150 of the developers' rules, on a host about 1.9 times slower than
Z18's (about 131 at Z18's speed): not met by this host's count; the largest growth is the model
bench's margins (CI run Z20 above).

## The receive equaliser under mismatch (2026-12-21)
The mismatch bench draws the receive equaliser too (benches/mismatch.py, "Equaliser"): every
device of analog/ctle.sp at delvtrand = N(0, 15 mV/sqrt(nfin)), drawn after the 786 devices that
the bench drew before, so that their values and the offset and PI figures are unchanged. One DC
sweep a seed; the row ctle_mismatch_unsplit counts the seeds on which some sub-eye's two levels
have no tap of its window between them. The equaliser part alone ran through a scratch
configuration (build/mmc/mmc.toml, not committed: the bench's cells and the command
`python3 benches/mismatch.py --part ctle --workers 6`), `signoff sim build/mmc/mmc.toml mctle
--corner tt --out build/sim/MC_N`, at tt.

- **MC1** (ctle v7, the committed equaliser of commit cebf36f): ctle_unsplit_seeds 11 of 20; the
  smallest margin -165.1 mV (seed s01, whose levels are 314.3, 427.5, 499.6, 535.4 mV: the whole
  eye above the high window); the median of each seed's smallest margin -6.5 mV; the nominal
  copy 40.1, 161.9, 287.2, 403.4 mV (the ctle bench's levels to the digit) and 57.7 mV of
  margin; the levels' sigma 84.9, 108.3, 108.9, 91.3 mV; the largest move of a level 274 mV;
  0.5 .. 0.9 CPU-s a seed, 3 s of wall on six workers.
- **MC2** (the first stacked cut: every replica device but the cascodes 4 high, the OTA's pair
  and mirror 2 high, Rload_r 6.72 kohm): 0 of 20; the smallest margin 28.3 mV (s01); the levels'
  sigma 17.8, 19.3, 19.5, 16.8 mV; its ctle bench at ff found no operating point (V8-1, MS7).
- **MC3** (the stacks without the replica's pair and in-side tail, Rload_r 6.82 kohm): 0 of 20,
  but the smallest margin 13.9 mV (s09) and the levels' sigma 30.1 .. 36.4 mV.
- **MC4** (the stacked cut "v8": MC2's stacks with Rload_r 6.7 kohm; not kept, V8-sweep below): 0 of 20; the
  smallest margin 27.7 mV (seed s01), the median of each seed's smallest 55.9 mV, the nominal
  copy 41.4, 163.3, 288.6, 404.6 mV and 57.1 mV; the levels' sigma 17.8, 19.3, 19.5, 16.8 mV; the
  largest move of a level 43.5 mV; 0.8 .. 1.5 CPU-s a seed.

Scratch runs (build/scratch/mm/, not committed: ctle_mm.py, the equaliser alone at DC with the
pad's levels on its gate and N copies side by side, each with its own draw of every device,
numpy's default_rng of the bench's seed numbers over the equaliser's devices alone; sens.py, one
copy a device with that device at +1 sigma; stack.py and stack2.py, which write copies of
analog/ctle.sp with chosen devices as stacks; opchk.sh, the failing DC sweep's operating point
of V8-1 at ff with another equaliser in its cells):
| run | what | result |
|---|---|---|
| MS1 | sens.py on ctle v7 at tt, the pad at 150 mV | slin's shift for one device at +1 sigma, root sum of squares: the replica and OTA 103.8 mV, the rest 16.5 mV; largest Nmp_t2_r -56.4, Nmn_dio_r +56.0, Nmn_off_r +52.7, Nmn_mir_r -28.8, Nmp_pd_r +18.9, Nmp_out_r -13.9, Nmn_ks_r +11.2 mV; the main path's largest Nmn_off -8.9, Nmp_t2 +8.8, Nmn_dio -8.6 mV |
| MS1b | ctle_mm.py on ctle v7 at tt (its own draws) | 9 of 20 unsplit, the levels' sigma 81 .. 109 mV |
| OL1 | ctle v7 with Nmn_off on nb_f (no loop on the main path), ctle_mm.py and sens.py | the mid level -9.4 / +45.0 / 0 mV from v7's at tt / ss / ff; under mismatch 1 of 20 unsplit, sigma 34 .. 41 mV, the bias's Nmn_bm +25.4 and Nmp_bref -19.8 mV a sigma: the bias is then a replica too; not kept |
| MS3 | every replica device 4 high and the OTA's 2 high, Rload_r 5.6 kohm (stack.py) | the mid level +37.7 / +29.3 / +49.8 mV from v7's at tt / ss / ff; under mismatch (ctle_mm.py) 0 of 20, sigma 17.6 .. 18.9 mV (k = 4) and 2 of 20, 17.7 .. 22.7 mV (k = 8) |
| MS4 | one group at a time 4 high | the mid level at tt / ss / ff against v7: tails +64.9 / +48.1 / +79.8, pair -9.3 / -11.5 / -8.8, d2 diode and mirror +17.4 / +16.8 / +20.6, offset sink -28.5 / -20.2 / -33.3, PMOS mirror +9.6 / +11.8 / +9.5, standing sink -16.3 / -13.2 / -19.0, OTA -0.9 / -2.0 / -1.0 mV: the tails' stack carries the least current and spreads most over corners |
| MS5 | the tails 2, 3 high, the offset sink 6 high | tt / ss / ff: tails 2 +20.0 / +18.0 / +27.3 mV (but the levels' sigma 32 .. 38 mV under mismatch), tails 3 +32.3 / +26.2 / +42.8, sink 6 +34.8 / +27.0 / +46.5 |
| MS6 | MS3's stacks, Rload_r 6.6, 6.72 kohm; the tails' fins 26, 28, 30 | Rload_r 6.6 kohm: +4.2 / +0.9 / +13.9 mV; 6.72 kohm: +0.8 / -2.0 / +10.3 mV, under mismatch 0 of 20, worst margin 34.9 mV, sigma 17.1 .. 20.0 mV; the tails' fins moved ss against tt (26 fins: -15.2 / -34.7 / -3.2): not used |
| MS2 | sens.py on MC2's cut, the replica's devices | the four devices of a stack at +1 sigma each: Nmn_dio_r 9.6, 7.1, 5.4, 4.5 mV (drain side first), Nmp_t2_r 9.5, 7.1, 5.4, 4.5, Nmn_off_r 8.3, 7.2, 5.9, 5.1: each stack about a quarter of its single device (MS1) |
| MS7 | opchk.sh: ctle v7, MC2's cut, the cut without the pair's and in-side tail's stacks, each alone, Rload_r 6.66 .. 6.76 kohm | v7 converged (1.6 s); MC2's cut (6.72 kohm) failed gmin, source stepping and the transient op, and so did the same cut without the OTA's stacks; every other cut converged in 2.4 .. 4.7 s, 6.7 kohm in 2.6 s |

Benches on the cuts:
| run | command | result |
|---|---|---|
| V8-1 | `signoff sim signoff/ebb_quad.toml ctle --corner C --out build/sim/V8_C` on MC2's cut | tt, ss: every bound of the ctle bench met, the figures within 0.02 dB, 0.8 mV and 20 uW of ctle v7's; ff: no figure, the code-3 DC sweep's operating point failed (MS7) |
| V8-2 | `signoff sim signoff/ebb_quad.toml ctle --corner C --out build/sim/V8c_C` on MC4's stacked cut | every bound met at tt, ss, ff but ctle_power at ff (5251 uW); levels 41.4, 163.3, 288.6, 404.6 / 51.9, 163.7, 278.7, 376.4 / 48.4, 173.5, 301.0, 421.8 mV; RLM 0.958 / 0.904 / 0.971; noise 1.87 / 1.83 / 1.93 mV; kick 2.98 / 2.39 / 3.81 mV; power 3896 / 3462 / 5251 uW; the bottom level 17.2 / 13.5 / 23.7 GHz; ngspice's elapsed time 54.8 / 51.9 / 62.2 s |
| V8-op | V8-2's deck at each corner with an `op` and prints in place of its analyses (build/sim/V8c_C/spec/ctle/C/op.sp) | the inner nodes of analog/ctle.sp's header |
| V8-L | model/eye.py linear_ceiling on the parameter files that `make characterise` wrote on MC4's cut (not committed), codes 0 .. 3 | tt 69.1/0.439, 74.5/0.512, 73.7/0.519, 72.4/0.502; ss 50.8/0.257, 59.0/0.345, 60.9/0.394, 63.3/0.388; ff 76.3/0.588, 73.1/0.557, 73.4/0.530, 62.1/0.492 (mV / UI) |
| V8-sweep | `signoff sim signoff/ebb_quad.toml ctle --corner tt,ss,ff --at res_scale=0.8,1.2 --at cap_scale=0.9,1.1 --at vdd=0.665,0.735 --at temp=0,105 -j 6 --out build/sim/V8-sweep` (CE13's and V7-sweep2's 48 runs) on MC4's cut | **44 of 48 measured**: no operating point at tt and ff with res_scale 1.2, 0 C, 0.735 V (both cap_scales; "Transient op failed"); over the 44 (build/scratch/mm/sweep_sum.py, not committed): slin at the pad's 150 mV **184.2 .. 311.0 mV** (ctle v7 222.2 .. 229.2, V7-sweep2), high at 105 C, 0.735 V and res_scale 1.2 (ff 311.0, tt 280.6), low at ss, 105 C, 0.665 V, res_scale 0.8 (184.2); noise 1.52 .. 2.50 mV, peaking 4.80 .. 8.92 dB, RLM 0.866 .. 0.977, power 2683 .. 6976 uW, kick 2.19 .. 3.81 mV, the bottom level 12.2 .. 24.9 GHz |
| MS8 | ctle_mm.py at ff / 0.735 V / 105 C / res_scale 1.2, ss / 0.665 V / 105 C / 0.8 and ff / 0.735 V / 0 C / 1.2, slin at the pad's 100 mV | ctle v7 167.0, 169.9, 159.4 mV (161.9 at tt); MC4's cut 248.4, 131.2, 188.0; one group 4 high at a time, against v7: tails +121, +18, +99 (+65 at tt), d2 diode and mirror +36, +9, +28, PMOS mirror +26, +3, +10, offset sink -26, -16, -41, standing sink -21, -10, -22, pair -10, -15, -8, OTA -2, -2, -1: a stack's current tracks a single device's over temperature, supply and res_scale only within tens of mV of slin, most of all in the tails |
| MC5 | the replica at 1/20 of single devices (every replica device at twice ctle v7's fins, Rdeg_r 12.4 kohm, Rload_r 2.8 kohm; the OTA as v7's), the mismatch bench's equaliser part | 5 of 20 unsplit; the smallest margin -102.7 mV (s01), the median 21.0 mV; the levels' sigma 64.9, 83.6, 82.1, 68.0 mV (v7's at 1/40: 84.9 .. 108.9, about the square root of 2 more); its DC levels those of ctle v7 within 0.1 mV at tt, ss, ff (ctle_mm.py); 122 uA more from the supply at tt, 3983 uW against the 4 mW bound (the ctle bench at tt on this cut, `--out build/sim/R20_tt`) |

What these runs show. The loop holds the replica's output at vt, so the replica's own offset,
referred to its output, lands on slin one for one whatever the loop's gain (MS1: 104 mV rms by
one device at a time at 1/40, against the main path's own 16.5 mV). At the same current
density a replica's offset falls only as the square root of its current (MC5: 1/20 gives 84 mV),
so a replica of single devices near the main path's own spread would draw about as much as the
main path; the 4 mW bound left 17 uW at tt at 1/20 (MC5). Stacks give the area without the current
(MC4: 0 of 20, 19.5 mV rms) but no longer track the main path's single devices over the skewed
corners (V8-sweep, MS8), which ctle v7's replica of single devices does within 3.5 mV. Without a
loop (OL1) the bias is a replica of its own and the slow corner stands 45 mV off. ctle v7 stays
the committed equaliser; signoff/pending holds ctle_mismatch_unsplit with these attempts.

## CI run Z22 (2026-12-21)
`.ci/run` on a clean clone of commit 2504811 (the mismatch bench drawing the receive equaliser,
ctle v7 kept, the documents' forms of RLM and de-emphasis) with an empty HOME under
`/usr/bin/time -v` (`env -i` with PATH, PDK_ROOT, FLOW_HOME, PYTHON_EXE, RUSTUP_HOME and a new
HOME), the machine otherwise idle: **exit 0, SIGNOFF OPEN**: spec 34 of 44 items passed in
2,080 s (the specification's 35 rows and the project's 9 own bounds, ctle_mismatch_unsplit the
new one), the misses subeye_width at ss (0.231 UI), margin (0.0337 / 0 / 0 UI), train_pi at ss
(3 codes), train_threshold (3 / 5 / 3), logic_failures (7), flow_violations, flow_setup,
flow_hold (not measured), ctle_power at ff (5,160 uW) and ctle_mismatch_unsplit (11 of 20 seeds),
each on signoff/pending; faults 5 of 5 in 274 s; pytest 1,088 passed in 348 s. **39 min 59 s of
wall, 13,530.3 CPU-s = 225.5 CPU-minutes** (user 13,384.1, system 146.2). Every figure of
values.csv that Z20 printed is Z20's to the digit (the lane's, the model's, the driver's, the
pi's, the ctle's, the mismatch bench's offset and PI figures: offset_sigma 5.58152 mV,
mismatch_pi_dnl 0.532656 LSB); the mismatch bench's equaliser part gives MC1's figures to the
digit (ctle_unsplit_seeds 11, ctle_margin_min_mv -165.138, ctle_level_sigma_mv 108.94).

This host ran the mismatch bench's unchanged offset and PI parts in 2,760.7 CPU-s (Z18 1,574:
1.75 times) and the flow in 681 (Z18 403: 1.69 times): about 131 CPU-minutes at Z18's speed, over
the budget of 150 CPU-minutes by this host's count. Each bench's CPU (command.log's cpu_*
figures; ngspice's "Total analysis time" for pi, driver and ctle):
| bench | points | CPU-s |
|---|---|---|
| lane | tt, ss, ff: characterisation 246.0 / 240.5 / 254.8, training 39.4 / 41.1 / 39.2, the transistor run 579.0 / 514.4 / 631.8 | 2,586 |
| model | tt, ss, ff at wire 1: characterisation 243.0 / 240.4 / 268.7, 9 trainings 499.2 / 486.9 / 466.7, margins 408.0 / 304.5 / 381.4, the account 66.6 / 55.7 / 72.1; at wire 2: 261.2 / 268.6 / 250.3, 2 trainings 125.4 / 105.4 / 92.6, margins 148.5 / 72.8 / 82.4 | 4,900 |
| mismatch | 20 seeds: offsets 17.7 and PI 119.7 CPU-s a seed, the equaliser 0.60 a seed (its 21 sweeps, the nominal copy's among them) | 2,761 |
| pi | six points (ngspice) | 1,164 |
| flow | through the global route, one thread | 681 |
| driver | three corners (ngspice) | 267 |
| ctle | three corners (ngspice) | 244 |
| faults | five | 274 s of wall |
| pytest | beside signoff | 348 s of wall |

## RLM and de-emphasis in the field's other forms (2026-12-21)
How the documents' forms were told apart from the other common forms, on the project's own runs.

- **RI1**: the four driver-pad levels of each linearity pattern of Z22's lane folders, read again
  from the runs' own data by `benches/lane.py --reuse --codes FILE` (the trained codes of each
  corner) with measure.rlm wrapped to print its levels (build/scratch/rlm/levels.py, not
  committed; copies of the folders in /tmp/rlm), then RLM in the project's form and in the IEEE
  802.3 form min(3·ES1, 3·ES2, 2 − 3·ES1, 2 − 3·ES2), ES1 = (V1 − Vmid)/(V0 − Vmid),
  ES2 = (V2 − Vmid)/(V3 − Vmid), Vmid = (V0 + V3)/2:
| corner | pattern | levels (mV) | project's form | IEEE form |
|---|---|---|---|---|
| tt | trained (de-emphasis 0) | 0.011, 107.947, 210.292, 309.346 | 0.9606 | 0.9064 |
| tt | de-emphasis 0 | 0.011, 107.843, 210.192, 309.236 | 0.9609 | 0.9077 |
| ss | trained (de-emphasis 0) | 0.243, 90.795, 187.592, 275.293 | 0.9566 | 0.9131 |
| ss | de-emphasis 0 | 0.243, 90.723, 187.533, 275.235 | 0.9568 | 0.9135 |
| ff | trained (de-emphasis 0) | 0.000, 124.394, 234.203, 339.604 | 0.9311 | 0.8023 |
| ff | de-emphasis 0 | 0.000, 124.286, 234.086, 339.475 | 0.9313 | 0.8033 |
  The project's form gives Z22's rlm_trained and rlm_0db to the fourth digit; the IEEE form puts
  every corner below 0.92 (its steps weigh the outer eyes against the middle, the project's the
  smallest step against the span). The rows are the specification's in the project's form,
  whose source (*Design of a PAM4 transmitter for a PAM4-binary bridge*, Section 2.2) gives the
  0.92.
- **DF1**: de-emphasis at code 7 from the driver bench's own printed levels of Z22 (pad_low_v,
  pad_high_v, pad_first_v of code 7 into the reference load): the bench's form
  20·log10((vfirst − vlo)/(vhi − vlo)) gives 9.274 / 8.777 / 9.366 dB at tt / ss / ff (its
  rows); the ratio of the transition swing to the non-transition swing, with the first UI of a
  falling transition taken as the rising one's mirror (transition swing 2·vfirst − vhi − vlo; the
  bench runs no falling step, so this is that assumption's figure, not a reading), gives 13.66 /
  13.05 / 13.77 dB. With ideal tail units at code k of 17 the two forms are (17 − k)/(17 − 2k) and
  17/(17 − 2k): 10.5 and 15.1 dB at code 7, equal only at code 0.

## CI run Z23 (2026-12-21)
`d=$(mktemp -d) && git clone . $d/c && cd $d/c && bash .ci/run` on commit dac3ad5 (Z22's code with
the mismatch bench's pad levels taken from ebbquad.ctle_measure), HOME a new empty folder, under
`/usr/bin/time -v`, the machine otherwise idle: **exit 0, SIGNOFF OPEN**: spec 34 of 44 items in
2,161 s (the same ten misses as Z22, each on signoff/pending), faults 5 of 5 in 287 s, pytest
1,088 passed in 398 s; values.csv identical to Z22's. **41 min 35 s of wall, 13,200.2 CPU-s =
220.0 CPU-minutes** (user 13,051.5, system 148.7): **over the budget of 150 CPU-minutes** by this
host's count (the mismatch bench's offset and PI parts 2,497 CPU-s against Z18's 1,574: 1.59
times; the flow 839 against 403). Each bench's CPU:
| bench | points | CPU-s |
|---|---|---|
| lane | tt, ss, ff: characterisation 268.2 / 265.7 / 275.3, training 50.9 / 47.1 / 48.2, the transistor run 537.8 / 468.2 / 569.8 | 2,531 |
| model | tt, ss, ff at wire 1: characterisation 238.0 / 228.6 / 230.6, 9 trainings 389.7 / 392.1 / 395.0, margins 407.7 / 303.5 / 360.0, the account 62.5 / 47.4 / 70.3; at wire 2: 207.8 / 237.5 / 218.3, 2 trainings 99.0 / 99.6 / 106.0, margins 142.6 / 73.3 / 96.8 | 4,406 |
| mismatch | 20 seeds: offsets 16.6, PI 107.6, the equaliser 0.71 CPU-s a seed | 2,497 |
| pi | six points (ngspice) | 1,340 |
| flow | through the global route, one thread | 839 |
| driver | three corners (ngspice) | 336 |
| ctle | three corners (ngspice) | 239 |
| faults | five | 287 s of wall |
| pytest | beside signoff | 398 s of wall |
Where the cost is: the model bench 33 %, the mismatch bench 19 %, the lane 19 %, the pi bench 10 %
of the benches' 12,188 CPU-s. The nine characterisations (lane and model at each point, which
share no results) take about 2,170 CPU-s, the model's margins 1,384 (each seed's margin about
50 CPU-s at tt, 92 % of it building the level distributions' characteristic functions,
model/ser.py _chain_levelled, whose frequency count grows as 1/noise: a profile of one margin on
Z22's tt parameter file). Nothing in this change made CI cheaper; the equaliser part of the
mismatch bench added about 15 CPU-s.

## The receive equaliser's level loop (2026-12-22)
ctle v9 (analog/ctle.sp): ctle v7's signal path, its main sink's gate vbn_f set by a level loop on
the equaliser's own output and input instead of the 1/40 replica's loop, which now sets vbn_f
during the start-up alone (analog/ctle.sp, Topology). With the loop, a DC sweep gives the loop's
line, so the benches that read the equaliser's levels read them held: from the operating point at
the pad's 150 mV, the pad stepped to each level and held (ebbquad.ctle_measure.staircase,
held_levels): the ctle bench (its held levels' transient), the mismatch bench's equaliser part,
and the characterisation's static curve (model/characterise/ctle.py) and level steps
(model/ctle_levels.py). Scratch tools (build/scratch/sl/, not committed): mk.py writes a copy of
analog/ctle.sp with a level loop of given shares and sizes; op.py, its operating point alone
(the pad at a DC level on its gate) and its DC sweep; stair.py, stair2.py, its held levels
alone; mm_st.py, its held levels under mismatch with numpy's default_rng of the bench's seed
numbers over the equaliser's devices alone (not the bench's draws); startup.py and optran_ic.py,
ngspice's optran as benches/lane_deck.py writes it (optran 0 0 0 10p 5n 0, the pad at 150 mV
behind the line's 50 ohm, no slicers) and slin and the slow nodes after it; ceil.py,
model/eye.py linear_ceiling at codes 0 .. 3 on a parameter file. build/scratch/v7cmp/ and
build/scratch/v8op/ hold ctle v7 on the new deck and the operating point of the bench's
circuit; build/scratch/hf/ and build/scratch/sw/ the copies of failing decks.

Design runs (scratch, at tt unless named):
| run | what | result |
|---|---|---|
| SL1 a1 | so = 0.75 out, si = 0.9367 in + 0.040 vdd (187.5 kohm each), OTA pair lvt 32, mirror 18, Rf_bn 20 Mohm from vbo | slin at the pad's 150 mV 224.60 mV (ctle v7 224.69); so - si -0.08 mV; the DC line 36.1 / 162.0 / 287.2 / 412.3 mV at 0 / 100 / 200 / 300 mV; held levels 41.94, 162.25, 286.48, 402.25 mV against ctle v7's held 41.91, 162.30, 286.63, 402.45 (stair.py, 2 ns holds); mm_st.py 0 of 20 unsplit, levels' sigma 8.9 .. 9.9 mV (the OTA's devices alone 9.0 .. 9.8, every other device 0.9 .. 3.3) |
| LG1 | a1 with a source in series with the OTA's si input, 0 and 1 mV | slin +1.322 mV against 1.333 for an ideal loop: loop gain about 118 |
| SL1 a2 | pair 128, mirror 72, Rf_bn 100 Mohm | levels' sigma 4.8 .. 5.8 mV, but slin +3.5 mV: the mirror's balanced output 169 mV against vbn_f's 217 |
| SL1 a3 | a2 with 1.65 kohm in each mirror source | so - si -0.17 / +0.18 / -0.32 mV at tt / ss / ff; the DC line at the pad's 0 V 30.6 mV (the pair at 27 mV of common mode out of saturation) |
| SL1 a4 | a3 with so = 0.6 out + 0.129 vdd, si = 0.7493 in + 0.161 vdd (the committed shares) | slin at the pad's 150 mV -0.04 / +0.09 / -0.08 mV from ctle v7's at tt / ss / ff; the DC line 36.8, 162.1, 287.2, 412.4 mV at tt; mm_st.py 0 of 20, 4.2 .. 5.5 mV; held levels at tt and ss within 0.2 mV of ctle v7's |
| LS1 | a4, a 2 mV step at 10 ns in series with si's input, 3 us at a 5 ns step | slin +3.33 mV at the end, 70 % at 1 us, 44 % at 500 ns: time constant about 0.85 us, no overshoot |
| HL1 | stair2.py on the committed cell, 38 levels of 10 mV, holds 0.6 / 1 / 2 / 3 ns, first hold 2 / 3 / 4 ns | against 3 ns holds: 1 ns with a first hold of 2 ns up to 0.31 mV (the first move's tail), with 4 ns 0.12 mV; 0.6 ns 0.28 mV |
| V9-S | startup.py: slin from its operating point after the optran, at 0 / 5 / 30 / 100 ns, tt | ctle v7 +0.91 / -1.26 / -0.13 / +2.82 mV; the level loop with ctle v7's 200 kohm bias filters +0.94 / -1.84 / -3.80 / -7.43 (vbp_f -3.4, nb_f +2.2, vbn_f +3.2 mV from their DC at the start, settling at different rates); 100 Mohm bias filters +1.28 / -1.19 / -1.54 / -1.39 but vbp_f 4.0 mV from vbp at DC (the gates' leakage, 9 mV at ss); 10 Mohm +0.99 / -1.48 / -1.87 / -1.80; 2 Mohm (committed) +0.96 / -1.54 / -2.05 / -2.34, ss -0.82 / -0.55 / -1.13 / -1.09, ff +0.03 / -0.93 / -1.45 / -2.38, the leakage 0.09 / 0.31 / 0.03 mV |
| V9-S .ic | optran_ic.py: the slow nodes by .ic from the equaliser's own operating point | vbn_f alone: slin -8.5 mV at the start; with vbp_f among them: slin about 0 V (the bias dead): not used |
| HF1 | CH9's homotopy deck at ss (10 Mohm bias filters) by hand | "Timestep too small" at 50 ps, node pad; 8, 20, 5, 2, 1 Mohm and 200 kohm ran; 10 Mohm with `.options rshunt=1e12` ran |
| HF2 | CH10's kick part reset deck at ss (2 Mohm) by hand | "Timestep too small" at 49 ps, node pad; ran with rshunt=1e12, with method=gear, with 200 kohm bias filters, with the si network at ten times its resistance or without its capacitors; Rf_bn at 10 Mohm still stopped |

Benches and characterisations:
| run | command | result |
|---|---|---|
| V9-1 | `signoff sim signoff/ebb_quad.toml ctle --corner C --out build/sim/V8S4_C` (C = tt, ss, ff, three at once beside three characterisations) | every bound met at tt and ss, ctle_power missed at ff (5216 uW): the figures of analog/ctle.sp's header; 64.4 / 59.9 / 79.5 CPU-s (user + system, /usr/bin/time) |
| V7C | ctle v7's cell in V9-1's run folders by hand (build/scratch/v7cmp/C: ngspice on run.sp, then the post script) | the bracketed figures of analog/ctle.sp's header; its held levels 41.96, 162.37, 286.67, 402.47 (tt), 54.91, 165.66, 279.84, 377.01 (ss), 40.43, 163.02, 289.18, 410.29 mV (ff) |
| V9-1b | V9-1 on the deck with the nodeset of the level loop (`--out build/sim/V9-1b_C`) | every figure within 1e-3 of V9-1's (ss dc_gain_l0_db -0.0113 against -0.0112) |
| V9-op | V9-1's decks at each corner with an `op` and prints in place of their analyses (build/scratch/v8op/C) | the inner nodes of analog/ctle.sp's header |
| V9-sweep | `signoff sim signoff/ebb_quad.toml ctle --corner tt,ss,ff --at res_scale=0.8,1.2 --at cap_scale=0.9,1.1 --at vdd=0.665,0.735 --at temp=0,105 -j 4 --out build/sim/V8c-sweep` on the deck before its nodeset | 46 of 48 measured: at tt, res_scale 1.2, 0 C, 0.735 V (both cap_scales) the held levels' operating point failed (gmin and source stepping, then "Transient op failed"); by hand one resistor's value either way flipped it (build/scratch/sw) and a nodeset of vbn_f and vbo at 0.31 vdd made both run |
| V9-sweepb | `signoff sim signoff/ebb_quad.toml ctle --corner tt --at res_scale=1.2 --at temp=0 --at vdd=0.735 --at cap_scale=0.9,1.1 -j 2 --out build/sim/V9-sweepb` with the nodeset | both measured; the 48 together in analog/ctle.sp's header (build/scratch/mm/sweep_sum.py over V8c-sweep's 46 and these 2) |
| MC6 | `signoff sim build/mmc/mmc.toml mctle --corner tt --out build/sim/MC6` (the mismatch bench's equaliser part, the bench's own draws) | 0 of 20 unsplit; the smallest margin 55.67 mV (s12), the median 57.29, the copy without mismatch 56.63 mV; the levels' sigma 4.92, 3.52, 2.99, 3.12 mV; the largest move of a level 10.95 mV; about 57 CPU-s for the 21 copies on six workers |
| CH8 .. CH10 | `signoff sim benches/characterise.toml characterise --corner C --out build/sim/CHn_C` on the cuts before the committed one | CH8 (200 kohm bias filters): every part ran; CH9 (10 Mohm): the homotopy run stopped at ss (HF1); CH10 (2 Mohm): the kick part's reset deck stopped at ss (HF2) |
| CH11 | the same with the DRAM end's 1 pS shunts | every part ran at tt, ss, ff; the static curve at tt 41.49, 162.05, 286.58, 402.34 mV at 0 / 100 / 200 / 300 mV (ctle v7's DC sweep 40.11, 161.95, 287.22, 403.56); the fitted steps end at 0.997 .. 0.998 / 0.999 .. 1.000 / 0.996; the codes' checks 0.20 .. 0.44 mV from the reset code's curve at 1 ns holds; cpu_ctle_s 99.5 / 114.3 / 105.3 s (ctle v7 about 31, CK15); 275 / 297 / 290 CPU-s for the whole characterisation |
| V9-L | ceil.py on CH11's parameter files | the linear ceilings of analog/ctle.sp's header |
| CH12 | `make characterise CORNER=C` on commit 7af970b (checks at 3 ns holds) | model/params/C.json; the static curve as CH11's; the codes' checks 0.20 .. 0.33 / 0.12 .. 0.23 / 0.25 .. 0.39 mV at tt / ss / ff against CH11's 0.20 .. 0.33 / 0.20 .. 0.23 / 0.37 .. 0.44 at 1 ns (the same at tt: not the holds' lag), so the checks went back to 1 ns holds after, which moves no value of the parameter files (the checks give figures only); cpu_ctle_s 93.5 / 98.9 / 87.9 s, 228 / 233 / 230 CPU-s for the whole characterisation at a load of about 3 (Z23's nine characterisations about 2,170 CPU-s, about 241 each) |

## CI runs Z24 and Z25 (2026-12-22)
`d=$(mktemp -d) && git clone . $d/c && cd $d/c && bash .ci/run`, HOME a new empty folder, under
`/usr/bin/time -v`, the machine otherwise idle.

**Z24** on commit eb4fb52 (ctle v9 and its parameter files): **exit 2, SIGNOFF FAIL**: spec 36 of
45 items in 1,648 s, failed only by the pending list's own check: "nothing fails under the
pending row ebb_quad:spec:train_pi: remove the row" (train_pi 1 / 2 / 1 codes at tt / ss / ff,
met on ctle v9's parameter files); the other misses are each on signoff/pending (subeye_width
0.267 UI at ss, margin 0.0962 / 0 / 0 UI, train_threshold 3 / 4 / 4 codes, logic_failures 7
cases, the three rows of the routed layout, ctle_power 5216 uW at ff); ctle_mismatch_unsplit met
(0 of 20 seeds); faults 5 of 5 in 218 s; pytest 1,099 passed in 330 s. **31 min 36 s of wall,
10,738.4 CPU-s = 179.0 CPU-minutes** (user 10,619.0, system 119.5): over the budget of 150
CPU-minutes by this host's count. The lane's trained codes: tt level 2/3, de-emphasis 0, peaking
2, PI 30 (as on ctle v7); ss 2/3, 0, 1, PI 29 (ctle v7: 4/3, 0, 1, PI 28); ff 2/3, 0, 1, PI 31.
Against CI run Z22 (ctle v7): subeye_width 0.488 / 0.267 / 0.524 UI (0.493 / 0.231 / 0.540),
subeye_height 76.0 / 60.9 / 76.8 mV (76.7 / 59.0 / 77.5), rlm_trained 0.961 / 0.982 / 0.931
(0.961 / 0.957 / 0.931), energy 1.111 pJ (1.108), agree_height 5.69 / 5.13 / 0.38 % (2.06 /
2.55 / 3.51), agree_width 5.13 / 2.92 / 0.64 % (3.63 / 6.84 / 2.37), margin 0.0962 / 0 / 0 UI
(0.0337 / 0 / 0), train_pi 1 / 2 / 1 (1 / 3 / 1), train_threshold 3 / 4 / 4 (3 / 5 / 3); the
blocks that ctle v9 does not touch gave the same figures to the datasheet table's digits (pi,
driver, channel, the mismatch bench's offset and PI parts, the flow's clocks). The model's account (README, "Where the margin goes")
from Z24's model bench.
Each bench's CPU (its own `cpu_*` figures; ngspice's "Total analysis time" for pi, driver, ctle):
| bench | points | CPU-s |
|---|---|---|
| lane | tt, ss, ff: characterisation 227.7 / 238.4 / 237.6, training 37.5 / 37.3 / 39.6, the transistor run 440.3 / 371.2 / 478.0 | 2,108 |
| model | tt, ss, ff at wire 1: characterisation 210.9 / 210.5 / 218.9, 9 trainings 354.4 / 345.4 / 351.7, margins 364.4 / 263.2 / 253.0, the account 53.9 / 43.2 / 61.4; at wire 2: 211.6 / 260.0 / 232.7, 2 trainings 86.2 / 87.7 / 67.9, margins 106.7 / 64.5 / 80.9 | 3,929 |
| mismatch | 20 seeds: offsets 13.9, PI 84.6, the equaliser 2.18 CPU-s a seed | 2,014 |
| pi | six points (ngspice's analysis time) | 868 |
| flow | through the global route, one thread | 534 |
| driver | three corners (ngspice's analysis time) | 283 |
| ctle | three corners (ngspice's analysis time) | 152 |
The nine characterisations took 2,048 CPU-s (Z23 about 2,170), though each ctle part now takes
about 90 CPU-s against about 31 (CH12): the host's count moves by up to a third with its load
(docs/runs.md, "Cost of CI (2026-12-19)"), and Z24 ran on an idler host than Z23 (220.0
CPU-minutes, 41 min 35 s). The mismatch bench's equaliser part takes about 30 CPU-s more than
Z23's (one transient a seed against one DC sweep).

**Z25** on commit 9ff559e (Z24's code and parameter files, signoff/pending without the train_pi
row): **exit 0, SIGNOFF OPEN**: spec 36 of 44 items in 1,943 s, the eight misses each on
signoff/pending (those of Z24 but the pending check); faults 5 of 5 in 241 s; pytest 1,100
passed in 375 s; values.csv identical to Z24's. **37 min 3 s of wall, 12,509.2 CPU-s = 208.5
CPU-minutes** (user 12,370.9, system 138.3): over the budget of 150 CPU-minutes by this host's
count, 16 % above Z24 on the same code and figures, with the host less idle (the lane's
characterisations 324.8 / 324.6 / 326.0 CPU-s against Z24's 227.7 / 238.4 / 237.6). Its benches:
lane 2,534, model 4,259 (characterisations 240.1 / 242.5 / 237.4 and 232.9 / 285.9 / 275.0),
mismatch 2,276, pi 1,249, flow 687, driver 302, ctle 226 CPU-s. The commits after Z25 change
only documents and comments (the equaliser's header, whose fault patch's hunk header moved
with it).

## Each bench on the core that signoff hands it (2026-12-22)
signoff runs each bench command as a tool run of one core (OMP_NUM_THREADS=1) and runs as many of
them at once as the machine has cores (8 here); the lane and model benches ran three ngspice runs
of the characterisation and three trainings or margins at a time each, and the mismatch bench four
workers, so that CI ran up to about 20 processes on 8 cores besides pytest. On this host the CPU
seconds of the same work grow with the processes that run at once:
- **LD1**: one ctle part deck of Z25 (ctle_char_k2.sp of the model bench's tt folder, ngspice
  alone, one thread), N copies at once under `/usr/bin/time`, the host otherwise idle: 6.50 CPU-s
  a copy alone, 6.86 with 4 at once, 8.18 with 6, 8.12 with 8, 9.85 with 12, 9.15 with 16, 9.82
  with 24 (wall 6.5, 6.9, 8.2, 8.1, 14.1, 17.6, 28.5 s). Again beside the J1 runs below (load
  about 4): 6.50 alone, 7.88 with 4, 9.60 with 12, then 8.92 alone: the host's count moves by a
  third from one minute to the next.
- The change (commit 8cd3322): `benches/lane.py --jobs N` (the characterisation's ngspice runs and
  the model bench's trainings and margins at a time, 1 to 3, 3 by hand as before);
  signoff/ebb_quad.toml passes `--jobs 1` to the lane and model benches and `--workers 2` to the
  mismatch bench. With one job the model bench's margins run in its own process in turn with one
  cache of the level distributions for all nine (before: three worker processes, each with its
  own cache), the same figures.
- **J1**: `signoff sim signoff/ebb_quad.toml model --corner tt --out build/sim/J1_model_tt` and
  `signoff sim signoff/ebb_quad.toml lane --corner tt --out build/sim/J1_lane_tt` side by side
  on commit 8cd3322, pytest beside them (load 2 to 5): every printed figure but the cpu_* ones
  and both parameter files (but their generator and run lines) identical to Z25's tt folders, at
  wire_wck_scale 1 and 2. Model bench at tt: cpu_char_s 248.7 (Z25 240.1), cpu_train_s 380.8
  (395.7), cpu_margin_s 223.2 (363.9), cpu_account_s 55.7 (59.9); at wire 2: 238.1, 90.2, 115.5
  (232.9, 103.1, 109.6); 1,344.9 + 13.0 CPU-s and 15 min 17 s of wall for both points. Lane bench
  at tt: cpu_char_s 240.2 (324.8), cpu_train_s 39.8 (45.1), cpu_lane_run_s 491.1 (474.4); 774.7 +
  5.1 CPU-s, 13 min 6 s of wall. The margins' one cache saves about 140 CPU-s at each corner at
  wire 1; the rest moves with the host.

## CI run Z26 (2026-12-22)
`d=$(mktemp -d) && git clone . $d/c && cd $d/c && bash .ci/run` on commit e8d3fc2 (the lane and
model benches with `--jobs 1`, the mismatch bench with two workers, the held levels read through
one helper), HOME a new empty folder, under `/usr/bin/time -v`, the machine otherwise idle: **exit
0, SIGNOFF OPEN**: spec 36 of 44 items in 1,694 s (the eight misses of Z25, each on
signoff/pending: subeye_width at ss, margin, train_threshold, logic_failures, flow_violations,
flow_setup, flow_hold, ctle_power at ff), faults 5 of 5 in 247 s, pytest 1,101 passed in 302 s;
values.csv identical to Z25's (and so to Z24's), line for line. **33 min 4 s of wall, 12,122.2
CPU-s = 202.0 CPU-minutes** (user 11,989.7, system 132.5): **over the budget of 150 CPU-minutes**
and over its 25 minutes of wall. Each bench's CPU (its own `cpu_*` figures; ngspice's "Total
analysis time" for pi, driver, ctle; the logic bench's cases by their wall, one process):
| bench | points | CPU-s |
|---|---|---|
| lane | tt, ss, ff: characterisation 266.9 / 270.9 / 273.2, training 43.1 / 40.1 / 40.3, the transistor run 550.3 / 483.9 / 603.0 | 2,572 |
| model | tt, ss, ff at wire 1: characterisation 254.7 / 262.7 / 266.1, 9 trainings 426.8 / 421.8 / 425.6, margins 200.3 / 144.3 / 170.5, the account 52.6 / 39.5 / 58.2; at wire 2: 268.3 / 267.2 / 255.2, 2 trainings 107.1 / 78.0 / 89.0, margins 131.2 / 71.1 / 98.9 | 4,089 |
| mismatch | 20 seeds, two workers: PI 99.7, the equaliser 1.93 CPU-s a seed | 2,356 |
| pi | six points | 730 |
| flow | through the global route, one thread | 602 |
| driver | three corners | 277 |
| ctle | three corners | 176 |
| logic | 13 cases | about 429 |
The margins took 816 CPU-s against Z25's 1,169 and Z24's 1,133 (one cache a bench: the only cut
of this change that is work and not the host). The rest ran slower than on Z24's host, not
faster: the nine characterisations 2,385 CPU-s against 2,048 (each 255 .. 273 against 211 ..
260), the lane's transistor runs 1,637 against 1,290, the unchanged mismatch bench 2,356 against
2,014: with the load at 8 to 9 instead of about 20 (LD1's gain) the host itself ran 15 to 25 %
slower than Z24's (Z24 179.0, Z25 208.5, Z26 202.0 CPU-minutes on the same figures). The work
that stands against the budget (by Z26's count): the nine characterisations that the lane and
model benches each run for themselves (2,385 CPU-s, which signoff's benches do not share), the
model bench's 33 trainings (1,548) and the lane's three transistor runs (1,637), the mismatch
bench's PI runs (1,995), the logic bench and the flow (about 1,030). Cutting 52 CPU-minutes of it
means fewer or cheaper simulations of the specification's content; none was made here.

## The trained codes off their temperature and supply, and the line after a rest (2026-12-22)

Two conditions under which the lane's figures hold: the trained codes at the temperature and
supply of the training, and the receive equaliser's level loop settled with data running
(analog/ctle.sp, Topology: the loop holds slin at the data's mean with a time constant of about
0.85 us at tt, run LS1, and at DC follows each static pad level). Runs on commit 19fa665, on a
host that ran about twice as fast as Z26's (TH0's characterisation 131.6 CPU-s at tt against
Z26's 266.9). The runs by hand go through a private configuration, build/th/th.toml (build/, not
committed), which includes `signoff/ebb_quad.toml` and adds command benches with the lane
bench's cells: `lane_codes_tt`, `python3 benches/lane.py --jobs 1 --codes build/th/codes_tt.toml`
(TH0 tt's trained codes); `lane_kick6`, `python3 build/th/lane_kick6.py --jobs 1` (the lane
bench with the characterisation's kick part holding its first level 6 WCK periods, KICK_FIRST
6 against the product's 5, set by the wrapper before benches/lane.py runs); `lane_rest_ss` and
`lane_mean_ss`, `python3 build/th/lane_rest.py --jobs 1 --codes build/th/codes_ss.toml` (TH0
ss's codes) with the equaliser's main sink gate vbn_f started by `.ic` and its start-up bypass
(Nmn_sw_bn, Nmp_sw_bn) held off in a copy of the run's cells, so that the transient operating
point does not join vbn_f to the replica's vbn: the line as after a long rest at level 0
(rest), or as with data (mean). CPU-s are user + system of `/usr/bin/time -v`, the whole
`signoff sim`.

| run | command | result | CPU-s, wall |
|---|---|---|---|
| TH0 (tt) | `signoff sim signoff/ebb_quad.toml lane --corner tt --out build/sim/TH0_tt` | trained codes level 2/3, de-emphasis 0, PI 30, thresholds 15 13 14 14 13 13, peaking 2; 0 errors of 144, subeye_height 76.03 mV, subeye_width 0.4883 UI, rlm 0.9606 / 0.9609, energy 1.1107 pJ/bit, agree 5.69 / 5.13 %: Z24's figures; levels at slin 64.9, 166.5, 266.1, 362.7 mV, at the driver pad 0.0, 108.0, 210.3, 309.3 mV; sub-eye centres 120.3, 216.7, 314.7 mV against thresholds 118.7, 214.9, 312.3 (ck) and 116.1, 214.9, 309.7 mV (ckb) | 465.2, 7:45 |
| TH0 (ss) | the same at ss (`--out build/sim/TH0_ss`) | trained codes level 2/3, de-emphasis 0, PI 29, thresholds 12 9 11 13 9 11, peaking 1; 0 errors of 144, 60.91 mV, 0.2674 UI (missed, as in Z24), rlm 0.9822 / 0.9824, energy 0.8353 pJ/bit: Z24's figures; levels at slin 65.3, 158.0, 248.6, 336.7 mV; sub-eye centres 113.1, 200.3, 293.1 mV against 105.3, 194.1, 289.1 (ck) and 107.8, 194.1, 289.1 mV (ckb) | 435.2, 7:15 |
| TH1 | `signoff sim build/th/th.toml lane_codes_tt --corner tt --at temp=105 --at vdd=0.665 --out build/sim/TH1`: TH0 tt's codes, tt transistors and passives at 105 C and 0.665 V | 0 errors of 144; smallest sub-eye 63.10 mV high, **0.2562 UI wide at +-15 mV** (ck's high sub-eye; ck 0.473, 0.558, 0.256, ckb 0.343, 0.451, 0.262 UI); levels at slin 74.4, 162.3, 246.0, 325.5 mV (a span of 251 mV against TH0's 298), at the driver pad 0.3, 101.6, 195.7, 285.6 mV; thresholds 112.7, 204.1, 296.7 (ck) and 110.3, 204.1, 294.3 mV (ckb), the ladder's ratios of vdd; sub-eye centres 122.9, 205.5, 286.1 mV: the low ones 10.2 .. 12.6 mV above their thresholds, the high ones 8.2 .. 10.6 mV below; the taps nearest the centres 19 13 9 / 19 13 9; rlm 0.9452; energy 1.0243 pJ/bit | 284.5, 4:44 |
| TH2 | the same at `--at temp=0 --at vdd=0.735 --out build/sim/TH2` | 0 errors of 144; 80.60 mV, 0.5100 UI (ckb's low sub-eye); levels at slin 64.7, 174.1, 282.4, 387.6 mV; sub-eye centres 124.0, 228.2, 335.5 mV against 124.6, 225.6, 327.9 (ck) and 121.9, 225.6, 325.2 mV (ckb); nearest taps 15 14 16 / 15 14 16; energy 1.2264 pJ/bit | 318.4, 5:18 |
| TH3 | `signoff sim signoff/ebb_quad.toml lane --corner tt --at temp=105 --at vdd=0.665 --out build/sim/TH3`: the bench's own training at that point | **no figure**: the characterisation's kick part refused its run, "no rising edge of ck in the read window of level 0 (0.9100 .. 1.1600 ns): the clocks did not run"; the clocks ran, ck's rising crossings at 907.1 and 1161.3 ps, either side of the window of one WCK period (docs/failures.md) | 133.0, 2:13 |
| TH3b | `signoff sim build/th/th.toml lane_kick6 --corner tt --at temp=105 --at vdd=0.665 --out build/sim/TH3b` | every part ran; trained codes level 3/3, de-emphasis 0, PI 30, thresholds 16 14 10 16 13 10, peaking 1; 0 errors of 144, 62.01 mV, **0.3765 UI** (ckb's low sub-eye; ck 0.500, 0.575, 0.466, ckb 0.377, 0.438, 0.439 UI); levels at slin 72.0, 162.1, 251.5, 333.0 mV; rlm 0.9273 / 0.9275; agree 3.58 / 7.03 %; energy 1.0383 pJ/bit | 434.2, 7:14 |
| RSop | `signoff sim signoff/ebb_quad.toml ctle --corner ss --out build/sim/TH_ctle`; its run.sp with `op` at the pad's static 0 and 150 mV in place of its analyses, the corner's restated parameters kept (build/th/vbnf/op2.sp) | vbn_f 224.33 mV at the pad's 0 V (slin 36.44 mV), 222.14 mV at 150 mV (slin 223.30 mV); the replica's vbn 222.40 mV at both | the bench's ngspice 28.9 s of analysis time (not timed by /usr/bin/time), the op deck 1.6 s of wall |
| RS1v | the first rest run, `.ic` of vbn_f at 224.33 mV | **void**: vbn_f at 435.3 mV at the transient's t = 0, slin at 0 V, 98 errors of 136: the transient operating point steps the supplies up from the `.ic` values, and the filter's capacitor to vdd (Cf_bn_h) lifts vbn_f by about 0.21 V (docs/failures.md) | the lane run 256.9 |
| RSic | 300 ps runs of RS1v's deck with vbn_f, vbo, vbn and en saved (build/th/dbg) | `.ic` 0.0134 V -> vbn_f 225.71 mV at t = 0; 0.01202 V -> 224.34 mV (slin 38.0 mV with the pad at rest at level 0); 0.00983 V -> 222.17 mV (slin 54.9 mV, the ctle bench's held bottom level at ss 55.0); en still high at t = 0 at ss (the bypass's timer) | about 25 each |
| RS0 | `signoff sim build/th/th.toml lane_mean_ss --corner ss --out build/sim/RS0` (`.ic` 0.00983 V: vbn_f at the data's mean) | 0 errors of 144; 60.83 mV, 0.2572 UI; levels at slin 66.0, 158.8, 249.5, 337.5 mV, within 0.9 mV of TH0 ss's (which starts from the replica's vbn); sub-eye centres 113.9, 201.1, 294.0 mV; widths ck 0.383, 0.399, 0.414, ckb 0.295, 0.273, 0.257 UI | 245.3, 4:05 |
| RS1 | `signoff sim build/th/th.toml lane_rest_ss --corner ss --out build/sim/RS1` (`.ic` 0.01202 V: vbn_f as after a long rest at level 0) | 0 errors of 144 (noiseless); smallest sub-eye 60.27 mV high, **0 UI wide at +-15 mV** (ck's and ckb's low sub-eyes; ck 0, 0.458, 0.156, ckb 0, 0.350, 0.180 UI); levels at slin 50.5, 140.3, 230.6, 320.7 mV, 15.5 .. 18.9 mV below RS0's; sub-eye centres 97.4, 182.5, 275.8 mV, 7.9 .. 13.3 mV below their thresholds (105.3, 194.1, 289.1 / 107.8, 194.1, 289.1 mV); the taps nearest the centres 9 4 5 / 9 4 5 | 234.3, 3:54 |

What they show. The trained codes hold at the temperature and supply of the training: on the
codes trained at tt, 25 C and 0.70 V, the tt lane at 105 C and 0.665 V carried PRBS7 without
error, but its smallest sub-eye at +-15 mV about its threshold fell from 0.488 to 0.256 UI
(TH1), below the 0.30 UI that the specification asks at each corner, against 0.377 UI on codes
trained at that point (TH3b); at 0 C and 0.735 V the same codes kept 0.510 UI (TH2). The
thresholds are fixed ratios of vdd, while slin's levels follow the driver's current into the
resistors and the equaliser's gain, which move otherwise: at 105 C and 0.665 V the levels' span
at slin is 251 mV against 298, so the outer sub-eyes' centres walk about 10 mV off their
thresholds. The equaliser's levels hold with data running and the level loop settled: at ss,
with the loop as after a long rest at level 0, every level at slin sits 15 to 19 mV lower than
with the loop at the data's mean and the low sub-eyes are 0 UI wide at +-15 mV about their
trained thresholds (RS1 against RS0), until the loop settles again (about 0.85 us a time
constant at tt, LS1); the noiseless run made no error in its 144 symbols. The
characterisation could not train the lane at tt, 105 C and 0.665 V on its own (TH3); TH3b's
training ran on a scratch change of the kick part's timing that the product does not carry.

## CI run Z27 (2026-12-22)

Z27: `.ci/run` on a clean clone of commit 675dd11 (the documents of the two conditions above;
no product file changed since Z26's e8d3fc2 but documents), HOME a new empty folder, under
`/usr/bin/time -v`, the machine otherwise idle: **exit 2**: SIGNOFF OPEN, spec 36 of 44 items in
931 s (the eight misses of Z26, each on signoff/pending), faults 5 of 5 in 128 s, but pytest
**1 failed**, 1,100 passed: tests/test_characterise_workers.py,
test_watch_kills_the_other_workers_when_one_fails, the sleeper worker read as alive 5 s after
the failure (docs/failures.md, "A test that raced the worker's reaper"). The figures of
values.csv are Z24's (subeye_height 76.026 / 60.9075 / 76.7793 mV, subeye_width 0.488266 /
0.267374 / 0.523943 UI, margin 0.0962 / 0 / 0 UI, train_threshold 3 / 4 / 4 codes, ctle_power
3939 / 3522 / 5216 uW). 18 min 2 s of wall, 6,274.9 CPU-s = 104.6 CPU-minutes (user 6,179.0,
system 95.9), on a host about twice as fast as Z26's: each bench's CPU (build/scratch/ci_cpu.py,
not committed: the benches' own `cpu_*` figures; ngspice's "Total analysis time" for pi,
driver, ctle):
| bench | points | CPU-s |
|---|---|---|
| lane | tt, ss, ff: characterisation 159.8 / 158.4 / 158.4, training 18.4 / 18.1 / 19.5, the transistor run 317.6 / 260.5 / 338.7 | 1,449 |
| model | tt, ss, ff at wire 1: characterisation 164.6 / 168.2 / 167.4, trainings 147.3 / 145.9 / 147.9, margins 120.4 / 87.2 / 104.3, the account 29.2 / 24.8 / 31.5; at wire 2: 159.9 / 156.1 / 142.0, 36.0 / 35.6 / 35.3, 57.8 / 35.0 / 48.7 | 2,045 |
| mismatch | 20 seeds, two workers: PI 52.9, the equaliser 1.13 CPU-s a seed | 1,232 |
| pi | six points | 364 |
| flow | through the global route, one thread | 331 |
| driver | three corners | 131 |
| ctle | three corners | 91 |

## CI run Z28 (2026-12-22)

Z28: `.ci/run` on a clean clone of commit 2531072 (Z27's with the worker test waiting on the
sentinel), HOME a new empty folder, under `/usr/bin/time -v`, the machine otherwise idle: **exit
0, SIGNOFF OPEN**: spec 36 of 44 items in 902 s (the eight misses of Z26 and Z27, each on
signoff/pending: subeye_width at ss, margin, train_threshold, logic_failures, flow_violations,
flow_setup, flow_hold, ctle_power at ff), faults 5 of 5 in 152 s, pytest 1,101 passed in 129 s;
values.csv identical to Z27's, line for line (and so Z24's figures). **17 min 53 s of wall,
6,013.1 CPU-s = 100.2 CPU-minutes** (user 5,917.5, system 95.6): within the budget of 150
CPU-minutes and 25 minutes of wall on this host, which ran about twice as fast as Z26's (202.0
CPU-minutes for the same work; each characterisation 134 .. 144 CPU-s against 255 .. 273).
Each bench's CPU (build/scratch/ci_cpu.py, not committed: the benches' own `cpu_*` figures;
ngspice's "Total analysis time" for pi, driver, ctle; the logic bench's cases by their wall):
| bench | points | CPU-s |
|---|---|---|
| lane | tt, ss, ff: characterisation 136.8 / 133.5 / 136.5, training 18.6 / 18.0 / 16.8, the transistor run 287.8 / 241.7 / 301.9 | 1,292 |
| model | tt, ss, ff at wire 1: characterisation 141.6 / 138.8 / 139.7, trainings 152.1 / 150.1 / 148.0, margins 109.6 / 76.6 / 95.5, the account 28.6 / 23.7 / 33.2; at wire 2: 144.3 / 134.2 / 136.8, 41.7 / 36.8 / 41.9, 57.4 / 36.9 / 51.1 | 1,918 |
| mismatch | 20 seeds, two workers: PI 48.2, the equaliser 1.4 CPU-s a seed | 1,178 |
| flow | through the global route, one thread | 367 |
| pi | six points | 337 |
| driver | three corners | 131 |
| ctle | three corners | 95 |
| logic | 13 cases | about 172 |

## CI run Z29 (2026-12-22)

Z29: `.ci/run` on a clean clone of commit 1a8e2a9 (Z28's with two wording mends of the datasheet
and the pending list), HOME a new empty folder, under `/usr/bin/time -v`, the machine otherwise
idle: **exit 0, SIGNOFF OPEN**: spec 36 of 44 items in 896 s (the eight misses of Z28, each on
signoff/pending), faults 5 of 5 in 127 s, pytest 1,101 passed in 146 s; values.csv identical to
Z28's, line for line. **17 min 31 s of wall, 6,032.4 CPU-s = 100.5 CPU-minutes** (user 5,937.3,
system 95.1): within the budget of 150 CPU-minutes and 25 minutes on this host. Each bench's CPU
(build/scratch/ci_cpu.py, as Z28's):
| bench | points | CPU-s |
|---|---|---|
| lane | tt, ss, ff: characterisation 150.7 / 146.5 / 147.1, training 16.7 / 16.2 / 15.7, the transistor run 293.8 / 270.1 / 326.6 | 1,383 |
| model | tt, ss, ff at wire 1: characterisation 145.8 / 143.4 / 148.4, trainings 161.2 / 161.8 / 156.3, margins 106.9 / 76.4 / 93.3, the account 26.6 / 22.9 / 28.9; at wire 2: 146.4 / 127.5 / 125.9, 43.1 / 34.3 / 38.0, 65.5 / 34.5 / 47.9 | 1,935 |
| mismatch | 20 seeds, two workers: PI 48.4, the equaliser 1.1 CPU-s a seed | 1,143 |
| pi | six points | 399 |
| flow | through the global route, one thread | 326 |
| driver | three corners | 123 |
| ctle | three corners | 88 |
| logic | 13 cases | about 163 |
