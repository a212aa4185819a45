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
