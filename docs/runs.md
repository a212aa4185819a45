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
