* ctle: the receive equaliser as the lane has it, loaded by six slicers
*
* What it runs: the DRAM end of the lane without the line: a source behind 50 ohm standing for
* the line (fixed, as the channel's board and package elements are), the pad's 200 fF of pad and
* ESD capacitance ({200f*cap_scale}, on-die), the 50 ohm termination to vss ({50*res_scale}, as
* in analog/rx.sp), the pad's wire load, the ctle (analog/ctle.sp) from its own supply vdd_ctle,
* its code pins pk0 pk1 at static levels behind 100 ohm, its output slin with its wire load and the
* inp of six slicers (analog/slicer.sp), three on ck and three on ckb, as in rx; each slicer's inn
* sits at a ladder window's nominal threshold
* (analog/vladder.sp: 0.1713, 0.3177, 0.4551 of vdd) behind 1 kohm with 500 fF, as a selector's
* output with its hold capacitor (analog/vsel.sp); q and qb drive kit cell inputs
* (BUFx2_ASAP7_75t_R). The clocks are 0..vdd trapezoids of 25 ps edges behind 100 ohm; ck stays
* low (the slicers in reset) until 3.2 ns, then both clocks run at 4 GHz.
* Analyses (the post script benches/ctle_post.py reads their data and prints the figures):
*   tran      at the deck's peaking_code (the reset code 1 unless a run sets it, which the log
*             echoes as `peaking_code = N`), from the operating point, the pad at 100 mV, a step
*             to 200 mV at 0.1 ns with a 10 ps edge (0..100 %); ck and ckb start at 3.2 ns,
*             the pad held at 200 mV to 4.1 ns (the kickback is read over 3.6 .. 4.1 ns); then
*             the large steps, each a 10 ps edge, the clocks still running: 300 mV at 4.1 ns,
*             the large fall 300 -> 0 mV at 4.5 ns and the same rise back 0 -> 300 mV at 4.9 ns
*             (each edge's slew: the post script's fall_slew_mv_ps, rise_slew_mv_ps and their
*             ratio): ctle_tran.txt holds the raw time points of v(pad), v(slin), v(ck), v(ckb),
*             before any linearize; step 1 ps, to 5.3 ns. Its operating point is the pad's 100 mV,
*             where the equaliser's level loop settles (analog/ctle.sp, Topology): its levels
*             are about that level, not the data's mean (the held levels' tran below is)
*   held      at the deck's peaking_code, from the operating point at the pad's 150 mV (the
*             level loop settled there, as at the data's mean; the source's DC value and its
*             PWL both there), the pad stepped to 0, 100, 200, 300 mV, each held 1.5 ns (10 ps
*             edges), the slicers in reset (ck and ckb held low past its end): ctle_held.txt
*             holds v(pad) and v(slin), step 5 ps, to 6.1 ns; the four levels of the linearity
*             pattern are slin at each hold's end (ebbquad/ctle_measure.py held_levels). The
*             level loop (time constant about 0.85 us at tt) holds still over it, as with data,
*             while a DC sweep follows each static level with it
*   per code  then, for each peaking code K = 0 .. 3 in turn (the code pins' sources altered):
*     ac      the pad at pad_level (150 mV, the mid-level, unless a run sets it; the log echoes
*             it as `pad_level = V`; the source's DC value is pad_level times 1 + 1/res_scale,
*             the line's 50 ohm against the termination's {50*res_scale}),
*             the slicers in reset, from ac's own operating point: ctle_ac_kK.txt holds
*             v(slin) and v(pad), complex, 10 MHz .. 40 GHz, 50 points a decade; the response
*             is taken from the pad node to slin (the ctle's own, without the pad's pole)
*     dc      the source swept 0 .. 0.8 V in 4 mV steps (the pad 0 .. 356 mV at ff, 0 .. 436 mV
*             at ss, in steps of the same share): ctle_dc_kK.txt holds v(pad), v(slin) and the
*             ctle's supply current (the power at the pad's 150 mV); at DC the level loop holds
*             slin on its own line (1.2489 pad + 0.0534 vdd), so no level is read from it
*             The rows' figures (dc_gain_db, peaking_db, rlm, power_uw, ...) are those of the
*             deck's peaking_code's files.
*   levels    at the deck's peaking_code, an ac about each of the pad's levels 0, 150 and 300 mV
*             (each ac's own operating point, where the level loop has settled at that static
*             level: at 0 and 300 mV the main sink is not where the data's mean holds it)
*             (ctle_lv_0.txt, ctle_lv_0.15.txt, ctle_lv_0.3.txt: v(slin), v(pad), 10 MHz .. 100
*             GHz, 50 points a decade, to the first null of the 10 ps edge whose small-signal
*             step the post script integrates from them)
*   noise     at the deck's peaking_code and pad_level, the slicers in reset, no KLU (KLU breaks
*             .noise): ctle_noise.txt holds onoise_spectrum of v(slin) (V/sqrt(Hz)), 10 MHz ..
*             40 GHz, 20 points a decade, from every noise source of the deck
* Bad input: the control section refuses a peaking_code that is not a whole number from 0 to 3
* and a pad_level outside 0 .. 0.3 V (an `Error:` line, no analysis; tests/test_ctle_bench_refuses.py).
* Why these times (runs C3X1 .. C3X3, the previous deck: step at 1 ns, settled level over 4..6 ns,
* clocks from 6.1 ns, kickback over 6.5..8 ns, 8 ns of transient): the transient starts from its
* operating point, so slin is flat before the step (its means over 0..0.2 ns and 0.5..1 ns 5 nV
* apart), and 0.1 ns is enough before it. After the step slin settles slowly: its mean 2.5..3 ns
* after the step lies 0.005 (tt), 0.030 (ss), 0.0004 mV (ff) above its mean 3..5 ns after it (the
* rise moves by 0.007 ps at most, the overshoot by 0.05 % of the step at ss), so the settled level
* is read 2.5..3 ns after the step. The kickback is periodic 0.4 ns after the clocks start: slin's
* peak to peak over 0.5, 1.0 and 1.5 ns from there agreed to 0.00001 mV at each corner and its mean
* to 0.001 mV, so the kickback is read over 0.5 ns (two clock periods). The previous deck also ran
* an explicit op before each ac (ac computes its own operating point: about 780 Newton iterations
* each, by gmin stepping, since the direct Newton fails: a singular matrix at a slicer's latch node
* q) and an ac and a dc sweep at the deck's code beside the loop's; both are gone. Trial runs C3X7,
* C3X12: ngspice's source stepping alone (gminsteps=0) took 230 iterations at tt but failed at ff,
* falling back to a transient operating point of about 35,800 iterations, so the operating points
* keep the default.
* Results (signoff sim signoff/ebb_quad.toml ctle --corner C --out build/sim/C3X.._C, 2026-12-19):
*   runs C3X9 tt, C3X10 ss, C3X11 ff, at the reset code 1, tt / ss / ff: dc_gain 1.563 / 0.249 /
*   1.868 dB, peaking 5.584 / 4.764 / 5.881 dB (peak 5.90 dB at 3.32 GHz / 5.33 at 2.30 / 6.09 at
*   4.59), bw 14.5 / 10.2 / 19.2 GHz; levels 47.53, 164.80, 284.15, 390.87 / 74.90, 170.97,
*   273.12, 358.47 / 42.46, 164.68, 288.43, 402.80 mV, RLM 0.9325 / 0.9029 / 0.9522; 738.0 /
*   684.2 / 933.2 uA, 516.6 / 455.0 / 685.9 uW; rise 18.83 / 26.39 / 14.58 ps, overshoot 66.84 /
*   59.94 / 66.41 %; kick 7.036 / 5.463 / 8.986 mV peak to peak, shift -0.009 / -0.036 / -0.003 mV.
*   Against the previous deck (C3X1 .. C3X3, the figures of X14 of docs/runs.md): every AC and DC
*   figure of every code equal to the digits printed; rise within 0.009 ps, overshoot within
*   0.051 % of the step, kick peak to peak within 0.0015 mV, kick shift within 0.019 mV (ss).
* Cost: 61.1 / 38.6 / 57.7 CPU-seconds at tt / ss / ff (C3X9 .. C3X11, load average 3.5 to 4.7),
*   20,024 / 17,655 / 21,473 Newton iterations, 4,160 transient time points, against 109.7 /
*   96.0 / 121.2 CPU-seconds (C3X1 .. C3X3, load average 6.4 to 7.8) and, at tt, 35,644
*   iterations and 8,107 time points (C3X6, C3X1's deck run by hand with rusage) for the previous
*   deck. Side by side at tt, load average 2 to 4.4: 46.6 CPU-seconds (C3X15) right after 104.3
*   for the previous deck (C3X13): 55 % less.
* The source of the step stands for the line's end: the pad's own pole (25 ohm || 200 fF, 5 ps)
* shapes the edge that the ctle sees, as in the lane.
* Results and cost of this deck with its level ACs and noise: analog/ctle.sp's header and
* docs/runs.md, "The receive equaliser for the slow corner (2026-12-20)" (CE15: 64.2 and 66.8
* CPU-s at tt and ss at a load of about 14 of 8 cores; CE1, before the shunts: 40.6 at tt).
* With the large fall and rise (2026-12-21): ctle v7's figures in analog/ctle.sp's header (runs
* V7-1 of docs/runs.md, "ctle v7, a quiet and wide receive equaliser (2026-12-21)": 38.5 / 37.6
* / 41.6 CPU-s at tt / ss / ff, three at once); ctle v4 on this deck (V7-0b): fall / rise 9.75 /
* 22.10, 7.28 / 15.85, 12.48 / 30.06 mV/ps at tt / ss / ff, its other figures those of CE15.
* What it does not prove: the eye (the lane bench carries PRBS7 through the channel); offset
* under mismatch (no mismatch is drawn; the mismatch bench draws it); the small-signal response
* about the bottom and top levels with the level loop held at the data's mean (the level acs
* are about each static level's own operating point); noise in transient (ngspice's devices are silent there;
* the .noise is small-signal about one level, the slicers in reset); the
* slicers' decisions (no figure reads q); corners other than the run's; the step and the
* kickback at codes other than the deck's peaking_code (a run with peaking_code set gives them).

* ---- 1 pS from every node to ground (ngspice's rshunt): the operating points of this deck go
* through a singular matrix at a slicer's NOR-latch node (the slicers in reset hold a bistable
* latch), and with ctle v4 at ff the ac of code 2 after the code 1 dc sweep failed its gmin and
* source stepping and its transient op (run CE10 of docs/runs.md); with the shunts every analysis
* converges at tt, ss, ff, and every figure stays within 1 in its sixth digit at tt (0.4 pA at
* 0.4 V against the block's microamperes; their noise 1e-16 A/rtHz).
.option rshunt=1e12

* ---- parameters (defaults for a run by hand; signoff's header comes after and wins)
.param vdd=0.7 res_scale=1 cap_scale=1 wire_local=0.15f wire_clk=1f

* ---- supplies: the ctle apart, to read its current; slicers and kit cells on vdd
Vdd_ctle vdd_ctle 0 {vdd}
Vdd vdd 0 {vdd}

* ---- the line's end: 50 ohm source, pad capacitance, termination, wire load
Vsrc src 0 DC {pad_level*(1+1/res_scale)} AC 1
+ PWL(0 {0.1*(1+1/res_scale)} 0.1n {0.1*(1+1/res_scale)} 0.11n {0.2*(1+1/res_scale)} 4.1n {0.2*(1+1/res_scale)} 4.11n {0.3*(1+1/res_scale)} 4.5n {0.3*(1+1/res_scale)} 4.51n 0 4.9n 0 4.91n {0.3*(1+1/res_scale)})
Rline src pad 50
Cpad pad 0 {200f*cap_scale}
Rterm pad 0 {50*res_scale}
Cw_pad pad 0 {wire_local*cap_scale}

* ---- the peaking code: the code of the project's rows (dc, tran and the first ac), the reset
* code 1 unless a run sets peaking_code; the code pins are static levels behind 100 ohm. The
* control section refuses a code that is not a whole number from 0 to 3.
.param peaking_code=1
.csparam peaking_code={peaking_code}
.csparam vdd_code={vdd}
* ---- the pad's DC level of each code's ac and of the noise (V; 150 mV, the mid-level, unless a
* run sets pad_level): the control section refuses a level outside the pad's 0 .. 0.3 V
.param pad_level=0.15
.csparam pad_level={pad_level}
.csparam src_per_pad={1+1/res_scale}
Vpk0 pk0_src 0 {vdd*(peaking_code-2*floor(peaking_code/2))}
Vpk1 pk1_src 0 {vdd*floor(peaking_code/2)}
Rpk0 pk0_src pk0 100
Rpk1 pk1_src pk1 100
Cw_pk0 pk0 0 {wire_local*cap_scale}
Cw_pk1 pk1 0 {wire_local*cap_scale}

* ---- the device under test
Xctle pad slin pk0 pk1 vdd_ctle 0 ctle
Cw_slin slin 0 {wire_local*cap_scale}

* ---- clocks: low until 3.2 ns, then 4 GHz, ckb the complement, behind 100 ohm
Vck ck_src 0 PULSE(0 {vdd} 3.2n 25p 25p 100p 250p)
Vckb ckb_src 0 PULSE(0 {vdd} 3.325n 25p 25p 100p 250p)
Rck ck_src ck 100
Rckb ckb_src ckb 100
Cw_ck ck 0 {wire_clk*cap_scale}
Cw_ckb ckb 0 {wire_clk*cap_scale}

* ---- thresholds: the ladder's nominal thresholds behind a selector's output
Vth0 th0_src 0 {0.171286*vdd}
Vth1 th1_src 0 {0.317714*vdd}
Vth2 th2_src 0 {0.455143*vdd}
Rth0 th0_src th0 1k
Rth1 th1_src th1 1k
Rth2 th2_src th2 1k
Cth0 th0 0 500f
Cth1 th1 0 500f
Cth2 th2 0 500f

* ---- six slicers on slin, as in rx: 0..2 on ck, 3..5 on ckb
Xsl0 slin th0 ck q0 qb0 vdd 0 slicer
Xsl1 slin th1 ck q1 qb1 vdd 0 slicer
Xsl2 slin th2 ck q2 qb2 vdd 0 slicer
Xsl3 slin th0 ckb q3 qb3 vdd 0 slicer
Xsl4 slin th1 ckb q4 qb4 vdd 0 slicer
Xsl5 slin th2 ckb q5 qb5 vdd 0 slicer
Xbq0 0 vdd q0 yq0 BUFx2_ASAP7_75t_R
Xbqb0 0 vdd qb0 yqb0 BUFx2_ASAP7_75t_R
Xbq1 0 vdd q1 yq1 BUFx2_ASAP7_75t_R
Xbqb1 0 vdd qb1 yqb1 BUFx2_ASAP7_75t_R
Xbq2 0 vdd q2 yq2 BUFx2_ASAP7_75t_R
Xbqb2 0 vdd qb2 yqb2 BUFx2_ASAP7_75t_R
Xbq3 0 vdd q3 yq3 BUFx2_ASAP7_75t_R
Xbqb3 0 vdd qb3 yqb3 BUFx2_ASAP7_75t_R
Xbq4 0 vdd q4 yq4 BUFx2_ASAP7_75t_R
Xbqb4 0 vdd qb4 yqb4 BUFx2_ASAP7_75t_R
Xbq5 0 vdd q5 yq5 BUFx2_ASAP7_75t_R
Xbqb5 0 vdd qb5 yqb5 BUFx2_ASAP7_75t_R
* the slicers in reset hold their NOR latches: start them at q low, qb high (the operating
* point lands on the latches' metastable point all the same, q = qb = 0.352 V at tt, run C3X7;
* no figure reads q)
* the equaliser's level loop (its OTA's output and the main sink's gate behind 100 Mohm) near
* its ratio of vdd at every corner (217 .. 222 mV of 0.665 .. 0.735 V): without it two of the 48
* skewed runs found no operating point for the held levels' transient (tt, res_scale 1.2, 0 C,
* 0.735 V, either cap_scale; run V9-sweep of docs/runs.md, "The receive equaliser's level loop
* (2026-12-22)"); a nodeset sets where Newton starts, not the solution
.nodeset v(xctle.vbn_f)={0.31*vdd} v(xctle.vbo)={0.31*vdd}
.nodeset v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0
.nodeset v(qb0)={vdd} v(qb1)={vdd} v(qb2)={vdd} v(qb3)={vdd} v(qb4)={vdd} v(qb5)={vdd}

.include ../analog/ctle.sp
.include ../analog/slicer.sp

.save v(pad) v(slin) v(ck) v(ckb) i(vdd_ctle)

.control
set noaskquit
set wr_vecnames
if peaking_code < 0 | peaking_code > 3 | peaking_code <> floor(peaking_code)
  echo "Error: peaking_code is not a whole number from 0 to 3"
  quit
end
if pad_level < 0 | pad_level > 0.3
  echo "Error: pad_level is not a level from 0 to 0.3 V"
  quit
end
echo "peaking_code = $&peaking_code"
echo "pad_level = $&pad_level"
* the step between two pad levels, then the slicers clocked, then the large fall and rise, at the
* deck's peaking_code
tran 1p 5.3n 0 1p
wrdata ctle_tran.txt v(pad) v(slin) v(ck) v(ckb)
* the held levels at the deck's peaking_code: from the operating point at the pad's 150 mV (the
* level loop settled there, as at the data's mean), the pad stepped to 0, 100, 200 and 300 mV,
* each held 1.5 ns (10 ps edges), the slicers in reset (ck and ckb held low past the end); the
* level loop holds still over the 6.1 ns (its time constant about 0.85 us)
let e_mid = 0.15*src_per_pad
let e_1 = 0.1*src_per_pad
let e_2 = 0.2*src_per_pad
let e_3 = 0.3*src_per_pad
* (the source's DC value set there too, so that the operating point is at 150 mV whichever of
* the two ngspice takes; back to the deck's pad_level after)
alter vsrc dc = e_mid
alter @vsrc[pwl] = [ 0 $&e_mid 0.1n $&e_mid 0.11n 0 1.6n 0 1.61n $&e_1 3.1n $&e_1 3.11n $&e_2 4.6n $&e_2 4.61n $&e_3 ]
alter @vck[pulse] = [ 0 $&vdd_code 100n 25p 25p 100p 250p ]
alter @vckb[pulse] = [ 0 $&vdd_code 100n 25p 25p 100p 250p ]
tran 1p 6.1n 0 5p
wrdata ctle_held.txt v(pad) v(slin)
let e_lvl = pad_level*src_per_pad
alter vsrc dc = e_lvl
* each peaking code in turn: its small signal about the pad's pad_level (ac computes its own
* operating point; the source's DC value puts the pad there) and its DC transfer (the level
* loop settled at each point: the supply current)
foreach code 0 1 2 3
  let pk1_bit = floor($code/2)
  let pk0_bit = $code - 2*pk1_bit
  alter Vpk0 dc = pk0_bit*vdd_code
  alter Vpk1 dc = pk1_bit*vdd_code
  ac dec 50 10meg 40g
  wrdata ctle_ac_k{$code}.txt v(slin) v(pad)
  dc Vsrc 0 0.8 0.004
  wrdata ctle_dc_k{$code}.txt v(pad) v(slin) i(vdd_ctle)
end
* the deck's peaking_code again: its small signal about the pad's three levels 0, 150, 300 mV, to
* 100 GHz (the post script's small-signal step of a 10 ps edge integrates to the edge's null there)
let pk1_bit = floor(peaking_code/2)
let pk0_bit = peaking_code - 2*pk1_bit
alter Vpk0 dc = pk0_bit*vdd_code
alter Vpk1 dc = pk1_bit*vdd_code
foreach level 0 0.15 0.3
  let src_dc = $level*src_per_pad
  alter Vsrc dc = src_dc
  ac dec 50 10meg 100g
  wrdata ctle_lv_{$level}.txt v(slin) v(pad)
end
* the output noise at the deck's code and pad_level, the slicers in reset (no KLU: KLU breaks
* .noise); the spectral density of v(slin), V/sqrt(Hz), from every source of the deck
let src_dc = pad_level*src_per_pad
alter Vsrc dc = src_dc
* (the deck's .save lines would leave the noise analysis nothing to write: save all first)
save all
noise v(slin) Vsrc dec 20 10meg 40g
* noise leaves its integrated totals current; the plot before them holds the spectrum
setplot previous
wrdata ctle_noise.txt onoise_spectrum
rusage all
.endc
.end
