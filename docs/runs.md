# Runs behind the figures

Each record names the command, the corner, the date and what it gave. Run folders are under
`build/` (not committed); the command remakes each.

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
At tt (L1) ck rises 1.7 ps after the mean eye centre; at ss (L2) 4.7 ps before it, at ff (L3)
4.7 ps before it. The first ff run lost its step at 5 ps (its retry at 4 ps gave the figures of
its row, and the message of the lost step voided it as a signoff run). The settling prefix went
from 16 to 40 UI after the driver's tail bias was seen to settle with a time constant of about
0.7 ns (docs/failures.md, Driver): the RLM at tt and ss rose, the errors and heights stayed.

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
| R1 | `signoff sim signoff/ebb_quad.toml reset --corner tt --out build/sim/reset` | unknown_outputs = 0, output_bits = 651; 1.4 s wall |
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
