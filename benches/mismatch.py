#!/usr/bin/env python3
"""Command bench `mismatch`: slicer offset, PI DNL and the receive equaliser's held levels over
fixed, named mismatch seeds.

signoff runs `python3 benches/mismatch.py` from the project's root at tt (the locked rows
offset_sigma, mismatch_pi_dnl and mismatch_samples stand at tt only, and the project's own bound
ctle_mismatch_unsplit with them) with SIGNOFF_HEADER (models, .temp and the corner's parameters,
vt_sigma_1fin among them), SIGNOFF_NETLIST (the cells vladder, vsel, slicer, wckbuf, pi, ckdrv,
ctle), SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_VT_SIGMA_1FIN. This kit has no statistical models and
no row has samples, so the bench loops over fixed seeds itself. It prints, as `name = number`:

    offset_sigma_mv      the slicers' input-referred offset before trim: the sample sigma (n - 1)
                         over all six slicers of all seeds (120 offsets)
    offset_mean_mv       their mean (the part that every slicer shares: the kickback, below)
    offset_max_abs_mv, offset_count, offset_slicers_a_seed, offset_resolution_mv (the
                         bisection's half-bracket)
    pi_dnl_lsb           the PI's largest |DNL| over the seeds (each seed's dnl_lsb as
                         benches/pi_post.py measures it), pi_dnl_worst_seed (its seed's number),
                         pi_dnl_median_lsb, pi_nonmonotonic_steps (the most of any seed)
    ctle_unsplit_seeds   seeds on which some sub-eye of the receive equaliser's held levels is
                         split by no tap of its threshold window (Equaliser, below; the bound 0)
    ctle_margin_min_mv, ctle_margin_min_seed, ctle_margin_median_mv   the smallest sub-eye margin
                         over the seeds, its seed, the median of each seed's smallest
    ctle_level0_sigma_mv .. ctle_level3_sigma_mv, ctle_level_sigma_mv (the largest of the four),
    ctle_level_shift_max_mv  the spread of the equaliser's four levels over the seeds (sample
                         sigma, n - 1) and the largest move of a level from the nominal copy's
    ctle_nominal_margin_mv, ctle_seeds   the copy without delvtrand's smallest margin; seeds
    samples              seeds measured to the end, every part (20)
    vt_sigma_1fin_mv     the sigma of a one-fin device that the draw used
    cpu_s, cpu_offset_s_a_seed, cpu_pi_s_a_seed, cpu_ctle_s_a_seed   ngspice's CPU (user +
                         system, os.wait4)
    offset_tran_points, offset_iterations, pi_tran_points, pi_iterations, wall_s
A seed whose run or measurement fails makes the whole bench fail (exit 1, no figure): no seed is
dropped, so samples is 20 whenever a figure is printed.
Runs M1 .. M37 named here are those of docs/runs.md, "Mismatch (2026-12-20)", each with its
command (the model runs M1 .. M10 of 2026-12-19 there are others).

Seeds (ebbquad/mismatch.py, SEEDS): s01 .. s20, numpy.random.default_rng(20261221) ..
default_rng(20261240) (s01 is 20261221, sK is 20261220 + K). A seed is one die: its draw gives
every device of INSTANCES (in that order: wckbuf, pi, ckdrv, the six vsel, the six slicers, the
receive equaliser; each block's devices in netlist order) delvtrand = N(0, vt_sigma_1fin/sqrt(nfin)),
vt_sigma_1fin = 15 mV from the corner's header (the specification, Technology: 15 mV for one fin,
scaled by the square root of the fin count); 786 devices a seed before the equaliser (7 + 205 +
16 + 6 x (72 + 21)), whose draws come last, so that those 786 are the values they were before the
equaliser was drawn. The values
are written to delvtrand_SEED.json in the run folder. Each instance becomes its own copy of its
block, BLOCK_SEED_INSTANCE (cells_SEED.sp), whose lines are the committed block's with
` delvtrand=VALUE` at the end of each device line; analog/*.sp is not changed.
Sign of delvtrand (tests/test_mismatch.py, test_delvtrand_lowers_the_threshold_of_both_polarities,
and run M2 of 2026-12-20: one device at tt, Vds 0.7 V, |Vgs| 0.35 V): +15 mV gives nmos_lvt
7.6446 uA against 6.3898 uA and pmos_lvt 5.7405 against 4.8004 uA, the currents of a gate driven
15 mV harder to 1e-8 (M3): a positive delvtrand lowers |Vt| by its value for both polarities.

Offset (measure_offsets): the six slicers of a seed side by side in one deck, each with its own
selector at code 15 (tap 15 of its window, the tap just below the nominal threshold; slicers 0,
3 on the low window, 1, 4 the middle, 2, 5 the high), all selectors on one vladder (resistors
only) as in rx. Each slicer's inp is its own DC source behind the equaliser's output impedance
at its reset code, 700 ohm with 29 fF (analog/ctle.sp, Ports: out), plus the net's wire load;
its q and qb each carry a kit cell's input, 0.53 fF (benches/pi.sp, Loads). One clock ck for the
six, a trapezoid 0 .. vdd with 25 ps edges behind 100 ohm and the clock net's wire load, rising
10 ps after the operating point; ck is low at the operating point (the reset phase), each
output latch starts with q low (a .nodeset; q high gave the same flips to the digit at the
nominal devices, M24, M25). The decision is read as ck falls, 150 ps (ck at 50 % at 22.5 ps; at
the bisection's last step the nominal slicers' q and qb were 0.8 vdd apart by 76 .. 84 ps,
M23), and must be full (q > 0.8 vdd and qb < 0.2 vdd or the reverse), else the bench
fails. Eight bisection steps over +-40 mV about the nominal tap (the threshold codes' window),
one run a step for all six slicers: an 0.3125 mV bracket, the offset its midpoint less the tap
that the run's operating point gives (the ladder's tap, before the selector), so the selector's
mismatch, its hold capacitor and the slicer's kickback are in it. The flip point is
ebbquad.mismatch.flip_point on the step's (input, decision) record, which fails on an offset
outside +-40 mV or on decisions that fall as the input rises.
A bisection reads one decision after an operating point, where vth sits at its tap. In steady
clocking the slicer's kickback charges the hold capacitor (vth 0.30 .. 0.39 mV above its tap,
analog/slicer.sp) and lifts inp: a ramp of 0.1 mV a cycle through slicers 0, 1, 2 at the nominal
devices (M22, 10 ns of steady clocking) flipped at -3.75, -3.25, -2.55 mV, where the bisection
reads -4.22, -3.91, -2.97 mV (M23): 0.4 .. 0.7 mV later, shared by every slicer of a window, so
it moves the mean and not the sigma. At the nominal devices (M27) every slicer reads -4.22,
-3.91, -2.97 mV (low, middle, high window): the mean offset's share of the kickback onto inp
through the equaliser's 700 ohm (analog/ctle.sp and analog/vladder.sp note the slicers deciding
a few mV below the equaliser's DC level for that reason).
Why a bisection: one decision costs about 1.2 clock cycles of transient with its operating
point, so 8 steps cost about 10 cycles a slicer, where a ramp of 0.3 mV a cycle over +-40 mV
would cost 260 (M9, M4). A transient that stops, alters the input and resumes
(`stop when`, `resume`) was tried and dropped: ngspice 45 logged "doAnalyses: pause requested"
and its data ended at the first stop (M8).

Equaliser (measure_ctle): each seed's copy of the receive equaliser (analog/ctle.sp, every device
drawn) in one transient, as in rx: the source behind the line's 50 ohm, the pad's {50*res_scale}
termination, its 200 fF and wire load, the peaking code's pins behind 100 ohm at the reset code
1, slin with its wire load (the six slicers' inp are gates, which draw no DC current, so the
levels do not depend on them in reset), and the ladder (resistors only, so no draw) beside it.
The equaliser's level loop holds slin's level against its own input at the data's mean and holds
still over many symbols (analog/ctle.sp, Topology), so its levels are read as the ctle bench
reads them: from the operating point at the pad's 150 mV (ebbquad.ctle_measure.HELD_REF_V, the
loop settled there), the pad stepped to 0, 100, 200 and 300 mV, each held 1.5 ns, slin read
at each hold's end (ebbquad.ctle_measure.held_levels, which refuses a hold that has not settled);
a DC sweep would give the loop's own line instead. The 96 taps are written at every point and
must hold still. Sub-eye w lies between levels w and w + 1; its margin
(ebbquad.mismatch.split_margin) is the distance from the tap of window w nearest the two levels'
middle to the nearer of them: above 0 when some threshold code of its window splits the two
levels, 0 or less when none can, and then no training can open that sub-eye (a necessary
condition only: the transient sub-eye is smaller than the settled step, and the slicers' offsets
come on top). A copy without delvtrand (CTLE_NOMINAL) gives the reference levels and margins.

PI DNL (measure_pi): each seed's wckbuf, pi and ckdrv in one transient that steps the code live
0, 1, ..., 63 and back to 0, as benches/pi.sp, measured by benches/pi_post.py's measure (and so
ebbquad/pi_measure.py: the schedule fitted to the code bits, each dwell's settled delay, the
steps and the DNL) with two readings that the pi bench does not use (Reading, below). Against
benches/pi.sp, six things differ; the first four were each held against the pi bench at tt
without mismatch (M1: dnl_lsb 0.28328, the reference steps; runs M5 .. M19 were scratch decks
of the same circuit, build/scratch/). Runs PC1 .. PC25 are those of docs/runs.md, "Cheaper PI
runs (2026-12-20)".
  Loads: the six slicers on ck and ckb stand as their measured clock-input capacitance, 0.7115 fF
    a slicer (C_CKIN: the charge of a 0 -> vdd swing of ck into three clocked slicers, deciding
    each cycle as in the pi bench, over vdd, /3; 1.494 fC rising and falling, M7). With the
    sources below, at 2 ps: 62,194 iterations in 138.6 CPU-s against 66,801 in 261.1 CPU-s with
    the slicers (M6 against M5), every step within 0.0094 LSB of M1.
  Sources: WCK and the code bits are B sources of the time alone (pwl, as the lane bench's), each
    behind its 100 ohm, with the pi bench's trapezoids (25 ps edges): no breakpoints; 20,033 time
    points against 24,115 (M5 against M1).
  Start: the WCK inputs hold vdd/2 until their first edge's midpoint (wi, wib at 112.5 ps; wq, wqb
    at 175 ps), so that the operating point is the balanced one, and the first change comes at
    2.3 ns instead of 3.8: code 0's delay moved 4.1, 1.9, 0.8, 0.4, 0.14, 0.05 ps from a period to
    the next and was within 0.05 ps by the eighth period (M6); at 1.3 ns the settling check
    refused dwell 0 (0.554 LSB, M11).
  Step: a largest step of a WCK period / 64 (PI_STEP, 3.90625 ps, one LSB). At ngspice's largest
    step every time point of these runs lies on it (the OSDI devices' truncation error never cut
    it; no source has breakpoints), so ck's edges of about 12 ps are read between points that
    far apart, and a step that divides the period puts every period of the run on the same
    points. At 4 ps (62.5 steps a period, the step before PC20) successive periods sat on points 2
    ps apart and their readings alternated: on dwells of 8 periods the last four moved by up to
    +-0.03 LSB from a period to the next, long after the settling (PC2), which the shorter
    dwells' checks read as settling (M36, PC3). Trials on 2-period dwells without mismatch: 4 ps,
    every step within 0.0207 LSB of M1 (M14); 5 ps, 0.0524 (M15); 6 ps, 0.112 LSB at step 45
    (M13), with method=gear 0.115 (M18); 8 ps, with trtol=1 or gear, refused by the settling
    check (M12, M16, M17). Under mismatch on this bench's dwells, a period / 48 (5.21 ps, 18 %
    fewer iterations) read s03's steps up to 0.031 LSB and its delays up to 0.086 LSB off the
    reference below (PC13): not kept.
  Dwell: 3 WCK periods + 1 LSB a code (PI_SHORT; the pi bench: 2 + 1 LSB), 5 + 1 LSB for a code
    that enters a quadrant (16, 32, 48 and the final 0; the pi bench: 6 + 1 LSB); end 52.55 ns.
    Under mismatch a unit's switching kicks ck's phase much further than at the nominal devices
    (0.12 LSB at the first edge, benches/pi.sp): at s03, up to 1.064, 0.384, 0.137, 0.049, 0.017
    LSB from settled at the first to fifth edge after a change (PC6), falling about 2.8 times a
    period (the settling ratio below, 0.33 .. 0.39 a period over the seeds, PC20). Read on
    their last period, 2-period dwells misread the settling (s02's dnl_lsb 0.58 against 0.31,
    M30, M31) and 4-period ones (M31 .. M35, the bench before PC20) still held up to 0.05 LSB of
    it: against the reference below, s03's steps read up to 0.100 LSB off and its dnl_lsb 0.5415
    against 0.4848 (PC1, both read on cubic crossings). 2-period dwells read geometrically (two edges a dwell, the ratio not measurable on
    them) needed the ratio to 0.01: at 0.33, s03's steps read 0.10 LSB off, at 0.364 0.023 (PC7).
  Reading: each crossing on the cubic through the four points about it (PI_CROSSING), and each
    dwell's settled delay extrapolated from its last three periods' delays (PI_SETTLE,
    "geometric": ebbquad.pi_measure.analyse): settled = e3 + (e3 - e2) r / (1 - r), r the run's
    own settling ratio a period (the median of (e3 - e2) / (e2 - e1) over the dwells whose e1 ..
    e2 moved 0.1 LSB or more; 31 .. 56 dwells a seed, PC20), refused outside 0.1 .. 0.6; the
    settling check is the extrapolation's residual (the same extrapolation from e1, e2 against
    it), refused beyond 0.1 LSB (at most 0.011 .. 0.051 LSB a seed, PC20). References (PC6): s02 and s03
    on dwells of 8 and 9 periods + 1 LSB at the same step, read on their last period, where the
    7th and 8th periods after a change agree within 0.0015 LSB, and s02 on the same dwells at 2
    ps (PC12). Against PC6 the bench's reading (PC8, PC5) puts every step within 0.0084 LSB (s02)
    and 0.0115 LSB (s03), every delay within 0.0094 LSB, dnl_lsb 0.3034 against 0.3037 and
    0.4807 against 0.4848; against PC12, s02's steps within 0.0129 LSB, dnl_lsb 0.3034 against
    0.3068 (PC6 itself is within 0.0107 LSB a step of PC12, its delays 0.08 .. 0.17 ps later). On straight-line crossings the same runs read within 0.0104 and
    0.0163 LSB of PC6 (residuals up to 0.043 LSB), and PC6 within 0.0172 of PC12. The former
    reading (PC1) was up to 0.0547 (s02) and 0.108 LSB (s03) a step off PC6, 0.0571 off PC12. At
    s01 (no reference run) the bench's reading of PC9 puts every step within 0.045 LSB of PC1's
    4-period edge read on cubic crossings, dnl_lsb 0.2847 against 0.3247.
    s08, the worst seed on this reading (PC20), against its own reference at the same step (PC22):
    every step within 0.0177 LSB (step 0: dwell 0, the start-up, which the reference reads on
    its last period), dnl_lsb 0.5327 against 0.5342; its former reading (PC21) 0.0557 LSB a
    step off, dnl_lsb 0.5464.
  The bench's own PI run without mismatch (PC25: signoff sim build/pc/pc.toml mnom, this script
    with --nominal --part pi --seeds s01 --pi-ref, the pi bench's run PC15 at tt, equal to Z7's):
    no dwell moved 0.1 LSB between its first two periods, so the ratio is 0 and each dwell is read
    on its last period (its move at most 0.030 LSB); every step within 0.0368 LSB of the pi bench
    (steps 15, 31, 47, 63, the entries into a quadrant, which the pi bench reads 0.047 .. 0.050
    LSB high after its shorter dwell, benches/pi.sp), dnl_lsb 0.2969 at step 30 against 0.283336,
    every delay 0.88 .. 1.08 ps later (the slicers here as a capacitance, which put them 0.81 ..
    0.83 ps later in the pi bench, its header's Loads); 44,611 iterations, 120.1 CPU-s at a load
    of 6 to 10. On the 4-period dwells at 4 ps (M33, against M1, the pi bench with whole slicers):
    every step within 0.0653 LSB, dnl_lsb 0.2972.

Cost: the draw is the specification's and cannot shrink; the PI part is most of it. Each seed's
PI run costs 13,461 time points and about 44,400 iterations (PC20: 43,996 .. 44,691), a fifth
fewer than the 16,896 points and about 55,600 iterations of the 4-period dwells at 4 ps (M35,
PC1); its offsets eight runs of about 340 iterations. CPU seconds follow the machine's load
more than the iterations: 126 .. 140 CPU-s a seed's PI run at a load of 9 to 14 with four
workers (PC20; 3.0 ms an iteration) against 106 .. 172 (139.6 a seed) at 5.5 to 6.8 with two
(M35; 2.5 ms) and 163.6 .. 168.0 at 11 to 14 with three (PC1, the former settings; 2.9 ms).
20 seeds: 51.5 CPU-minutes of ngspice in PC20 (cpu_s 3091.31) against 52.7 in M35, on 20 % fewer
iterations. Against the project's aim of 8 CPU-minutes for this bench the aim stays out of reach:
2-period dwells need the settling ratio to 0.01, which they do not give (Dwell, PC7); a step of
a period / 48 missed the references by 0.031 LSB a step (PC13); the pi bench's 2-period dwells at
5 ps (68 CPU-s a seed, M15) misread the settling under mismatch (M28 .. M32). Nor does the same
run give that ratio on its longer dwells (runs MM1 .. MM13 of docs/runs.md, "Cheaper mismatch PI
runs (2026-12-20)"): read with one ratio, 2-period dwells (31,700 iterations a seed) meet the
8-period references only for ratios 0.327 .. 0.353 (s02), 0.356 .. 0.366 (s03), 0.371 .. 0.376
(s08); the quadrant entries settle at 0.02 .. 0.31 a period, and each dwell's own ratio of its
first two edges scatters about its seed's median by a standard deviation of 0.009 .. 0.014,
with the kick's sign (MM6 .. MM8); a step of a period / 56 moved s08's dnl_lsb by 0.018 LSB
(MM9); quadrant entries of 4 periods save 1.9 % and double the largest residual (MM11 .. MM13).

Last results of the equaliser part (run MC1 of docs/runs.md, "The receive equaliser under mismatch
(2026-12-21)": this script with --part ctle --workers 6 through a scratch configuration of the
bench's cells at tt, ctle v7): ctle_unsplit_seeds 11 against the project's 0
(signoff/pending), ctle_margin_min_mv -165.14 (seed s01), ctle_margin_median_mv -6.47,
ctle_nominal_margin_mv 57.73 (the nominal copy's levels those of the ctle bench to the digit),
ctle_level0..3_sigma_mv 84.92, 108.26, 108.94, 91.34, ctle_level_shift_max_mv 274.2; 0.5 .. 0.9
CPU-s a seed, 3 s of wall with six workers.
Last results of the offset and PI parts (PC20: signoff sim signoff/ebb_quad.toml mismatch
--corner tt --out build/sim/PC_mism, 2026-12-20, commit 8346e09, four workers): offset_sigma_mv 5.58152 over 120 offsets (6.46, 4.99,
5.05 mV for the low, middle and high window's 40 each), offset_mean_mv -3.60972 (window means
-4.84, -3.55, -2.44 mV; the nominal devices read -4.22, -3.91, -2.97, M27), offset_max_abs_mv
20.7786, M35's to the digit (the offset part is unchanged), against the specification's 11 mV and
the slicer header's linear estimate of 6.9 mV (one device at a time, +-1 sigma, root sum of
squares; the draw of all devices at once reads 19 % lower); pi_dnl_lsb 0.532656 (seed s08, step
14), median over the seeds 0.322702, pi_nonmonotonic_steps 0, samples 20, vt_sigma_1fin_mv 15;
settling ratios 0.332 .. 0.394 a period (31 .. 56 dwells a seed), residuals up to 0.051 LSB
(s20), corrections up to 0.210 LSB (s05); PI runs 126.0 .. 139.8 CPU-s (134.4 a seed), offsets
17.1 .. 22.2 CPU-s (20.2 a seed), cpu_s 3091.31 (51.5 CPU-minutes; 3,098.3 + 13.4 s of the whole
command by /usr/bin/time), 18 min 2 s of wall at a load of 9 to 14; 269,220 PI time points and
886,664 iterations, 14,720 and 54,089 for the offsets. On the former reading (M35, commit
ca07250: 4-period dwells at 4 ps, each read on its last period, straight-line crossings),
pi_dnl_lsb 0.54733 (seed s03, step 30) and the median 0.339423; that reading was up to 0.108
LSB a step off the settled references at s03 (Reading). On the former reading s08 read
0.5464 (step 46, PC21), second to s03 in M35; its settled reference 0.5342 (PC22).

Options (by hand; signoff passes none): --seeds NAME.. (a few seeds), --part offset|pi|ctle (one
part, no figure but the ctle part's own ctle_* figures), --nominal (no delvtrand; its kicks too small for a ratio, each dwell is read on its
last period, its move checked, PC25), --pi-ref JSON (each seed's largest
step difference from a pi bench's pi_summary.json), --pi-step PS, --pi-short N and --pi-long N
(the PI run's largest step and its dwells in periods + 1 LSB), --pi-settle last|geometric and
--pi-crossing linear|cubic (its readings; for trials), --workers N (ngspice runs side by side,
2; signoff/ebb_quad.toml gives 2 since CI run Z25, 4 before, which halved the bench's wall time,
26 min 37 s with two workers in M35, on an 8-core machine that ran nothing else, but in CI ran
more processes than cores beside the other benches; the figures are the same with any number).
"""

import argparse
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ebbquad import benchenv, codes, ctle_measure as cm, mismatch as mm, pi_measure as pm, spicerun  # noqa: E402
import pi_post  # noqa: E402

# ---- the draw: every device of these instances, in this order (ebbquad.mismatch.draw) ----
# (instance, block): the WCK path of the PI run, then the six threshold selectors and slicers
# of rx (slicer K on selector K; K = 0, 1, 2 on ck against the low, middle, high window,
# K = 3, 4, 5 on ckb against the same three).
SLICERS = 6
# The receive equaliser comes last, so that the draws of the blocks before it are those they had
# before it was drawn (one generator walks the list in order).
INSTANCES = ([("wck", "wckbuf"), ("pi", "pi"), ("ckd", "ckdrv")]
             + [(f"sel{k}", "vsel") for k in range(SLICERS)]
             + [(f"sl{k}", "slicer") for k in range(SLICERS)]
             + [("ctle", "ctle")])
BLOCKS = ("wckbuf", "pi", "ckdrv", "vsel", "slicer", "vladder", "ctle")

# ---- offset: bisection of each slicer's DC input about its threshold ----------------------
OFFSET_SLICERS = tuple(range(SLICERS))   # the slicers measured a seed
WINDOW_RATIO = (0.17129, 0.31771, 0.45514)  # nominal thresholds / vdd (analog/vladder.sp)
THRESHOLD_CODE = 15                      # code of every selector: tap 15 of its window, the tap
                                         # just below the nominal (codes 15, 16 straddle it)
SEARCH_V = 0.040                         # the bisection's range about the nominal tap: +-40 mV,
                                         # the threshold codes' window (analog/vladder.sp)
BISECTIONS = 8                           # steps: 80 mV / 2^8 = 0.3125 mV bracket (+-0.156 mV)
R_SLIN = 700.0                           # ohm: the equaliser's output resistance at its reset
C_SLIN = 29e-15                          # code, and its own 29 fF (analog/ctle.sp, Ports: out)
C_QLOAD = 0.53e-15                       # a kit cell BUFx2_ASAP7_75t_R's input (benches/pi.sp)
CLOCK_R = 100.0                          # bench clock: a trapezoid behind 100 ohm, 25 ps edges
CK_RISE = 10e-12                         # ck starts to rise 10 ps after the operating point
OFFSET_TSTOP = 150e-12                   # decision read here, as ck falls (135 .. 160 ps): ck at
                                         # 50 % at 22.5 ps, q at 50 % by 78 ps (clk_to_q 55.5 ps,
                                         # analog/slicer.sp), 70 ps left for a slow regeneration
PRIOR_Q = 0                              # the output latch's state before the decision (a
                                         # .nodeset: q low, qb high); q high gave the same flips
OFFSET_STEP = 2e-12                      # largest step, as the block benches (conventions)

# ---- ctle: the receive equaliser's held levels against the ladder's threshold windows -------
CTLE_PADS_V = cm.LEVELS_V                # the pad's levels: the ctle bench's linearity pattern,
                                         # 0, 100, 200, 300 mV
CTLE_CODE = 1                            # the peaking code: the reset code (analog/ctle.sp)
CTLE_WINDOWS = 3                         # threshold windows of the ladder, 32 taps each
CTLE_TAPS = 32
CTLE_TSTEP = 5e-12                       # largest transient step (the ctle bench's held levels')
CTLE_POINTS, CTLE_ENDS = cm.LEVEL_STAIRCASE   # the ctle bench's staircase of CTLE_PADS_V
CTLE_DATA = "ctle_held.txt"
CTLE_NOMINAL = "nom"                     # the name of the copy without delvtrand (its reference)
CTLE_MARKER = "CTLE_DONE"                # the deck's last control line echoes it (run_ngspice_ops)

# ---- PI: the WCK path on a short run, codes 0..63 and back to 0 (benches/pi.sp's order) ----
C_CKIN = 0.7115e-15                      # one slicer's clock input: charge of a 0 -> vdd swing of
                                         # three clocked slicers over vdd, /3 (header, M-runs)
PI_T1 = 2.3e-9                           # first change (s): the header's Start
PI_PERIOD = 250e-12                      # WCK period
PI_SHORT = 3 * PI_PERIOD + PI_PERIOD / 64   # dwell: the header's Dwell
PI_LONG = 5 * PI_PERIOD + PI_PERIOD / 64
PI_STEP = PI_PERIOD / 64                 # largest transient step, 3.90625 ps: the header's Step
PI_SETTLE = "geometric"                  # each dwell's settled delay extrapolated from its last
                                         # three periods (ebbquad.pi_measure.analyse): the header's Reading
PI_CROSSING = "cubic"                    # crossings read on the cubic through four points
PI_EDGE = 25e-12                         # 0-100 % edge of the bench's WCK and code trapezoids
HOLD_S = 1e-6                            # flat pieces of a pwl() source before / after its corners
PI_VECTORS = pi_post.VECTORS


class BenchError(RuntimeError):
    """The bench can't give a figure: the message says why."""


def env(name):
    return benchenv.env(name, BenchError, "run this bench through signoff "
                                          "(signoff sim signoff/ebb_quad.toml mismatch --corner tt)")


# ------------------------------------------------------------------------------ netlists

def blocks(netlist_text):
    """{block: lines} of the blocks this bench needs, from signoff's cell netlist."""
    found = mm.subckts(netlist_text)
    missing = [b for b in BLOCKS if b not in found]
    if missing:
        raise BenchError(f"the cell netlist holds no subcircuit {', '.join(missing)}")
    return {b: found[b] for b in BLOCKS}


def instance_devices(cells):
    """[(instance, [(device, fins)])] in INSTANCES order."""
    return [(inst, mm.devices(cells[block])) for inst, block in INSTANCES]


def seed_cells(cells, seed, values):
    """Deck text of one seed's subcircuits: each instance of INSTANCES a copy of its block named
    BLOCK_SEED_INSTANCE with every device's delvtrand on its line (values: draw()); values None
    gives the nominal copies (no delvtrand) under the same names."""
    out = [f"* mismatch seed {seed}: one copy of each block a instance, delvtrand on every device"]
    for inst, block in INSTANCES:
        name = cell_name(block, seed, inst)
        if values is None:
            lines = list(cells[block])
            lines[0] = re.sub(r"(?i)^(\s*\.subckt\s+)\S+", lambda m: m.group(1) + name, lines[0])
        else:
            lines = mm.with_mismatch(cells[block], name, values[inst])
        out += lines
    out += cells["vladder"]
    return "\n".join(out) + "\n"


def cell_name(block, seed, inst):
    return f"{block}_{seed}_{inst}"


# -------------------------------------------------------------------------------- sources

def pwl_source(name, node, points, gnd="0"):
    """A B source of the time alone, V = pwl(time, ...), held flat beyond its first and last
    corners, and a 0 V source from node to it (benches/lane.py, source_lines: no breakpoints)."""
    kept = []
    for t, v in points:
        if kept and t < kept[-1][0]:
            raise BenchError(f"source {name}: corner at {t} s before {kept[-1][0]} s")
        if kept and t == kept[-1][0]:
            continue
        kept.append((float(t), float(v)))
    kept = [(kept[0][0] - HOLD_S, kept[0][1])] + kept + [(kept[-1][0] + HOLD_S, kept[-1][1])]
    pairs = [f"{t:.10g}, {v:.6g}" for t, v in kept]
    out = [f"B{name} {node}_b {gnd} V = pwl(time"]
    for i in range(0, len(pairs), 6):
        out.append("+ , " + " , ".join(pairs[i:i + 6]))
    out += ["+ )", f"V{name} {node} {node}_b 0"]
    return out


def wck_points(mid_first, rising, tstop, vdd, period=PI_PERIOD, edge=PI_EDGE):
    """Corners of a 0..vdd trapezoid of 50 % duty and `edge` edges whose first edge is centred at
    mid_first (rising or falling) and that holds vdd/2 before it: the WCK inputs start from
    their mean, so that the operating point has the AC-coupled clock driver's capacitors at
    their clocked charge (the header's Start)."""
    pts = [(0.0, vdd / 2), (mid_first, vdd / 2)]
    level = vdd if rising else 0.0
    t = mid_first
    while t < tstop + period:
        pts += [(t + edge / 2, level), (t + period / 2 - edge / 2, level)]
        level = vdd - level
        t += period / 2
    return pts


def code_points(bit, times, vdd, edge=PI_EDGE):
    """Corners of code bit `bit` over the PI sequence (ebbquad.pi_measure.SEQUENCE), each change
    an edge of `edge` centred at its change time T_n."""
    vals = [pm._bit(bit, c) for c in pm.SEQUENCE]
    pts = [(0.0, vals[0] * vdd)]
    for n in range(1, pm.DWELLS):
        if vals[n] != vals[n - 1]:
            pts += [(times[n] - edge / 2, vals[n - 1] * vdd), (times[n] + edge / 2, vals[n] * vdd)]
    return pts


# -------------------------------------------------------------------------------- PI deck

def pi_deck(header, cells_file, seed, vdd, step=PI_STEP, t1=PI_T1, short=PI_SHORT, long=PI_LONG):
    """(deck text, stop time) of one seed's PI run."""
    times = pm.change_times(t1, short, long)
    tstop = float(times[-1])
    name = lambda block, inst: cell_name(block, seed, inst)  # noqa: E731
    out = [f"* mismatch bench: PI run of seed {seed} (benches/mismatch.py writes it; do not edit)",
           f".include {header}", f".include {cells_file}",
           f".param c_ckin={C_CKIN:.6g}",
           "Vdd_wck vddw 0 {vdd}"]
    for src, mid, rising in (("wi", 112.5e-12, True), ("wib", 112.5e-12, False),
                             ("wq", 175e-12, True), ("wqb", 175e-12, False)):
        out += pwl_source(src, "s" + src, wck_points(mid, rising, tstop, vdd))
        out.append(f"Rs_{src} s{src} {src} 100")
    for bit in ["s0", "s1"] + [f"t{j}" for j in range(codes.PI_UNITS)]:
        pts = code_points(bit, times, vdd)
        if len(pts) == 1:
            out.append(f"V{bit} s{bit} 0 {pts[0][1]:.6g}")
        else:
            out += pwl_source(bit, "s" + bit, pts)
        out.append(f"Rs_{bit} s{bit} {bit} 100")
    out += ["Ib_pi vddw ibias {25u/res_scale}",
            f"Xwck wi wib wq wqb oi oib oq oqb vddw 0 {name('wckbuf', 'wck')}",
            "Xpi oi oib oq oqb s0 s1 " + " ".join(f"t{j}" for j in range(16))
            + f" ibias pio_p pio_n vddw 0 {name('pi', 'pi')}",
            f"Xckd pio_p pio_n ck ckb vddw 0 {name('ckdrv', 'ckd')}"]
    for net in ("oi", "oib", "oq", "oqb", "pio_p", "pio_n"):
        out.append(f"Cw_{net} {net} 0 {{wire_clk*cap_scale*wire_wck_scale}}")
    out += ["Cw_ck ck 0 {wire_clk*cap_scale}", "Cw_ckb ckb 0 {wire_clk*cap_scale}",
            "* three slicer clock inputs on each of ck and ckb, as their measured capacitance",
            "Cl_ck ck 0 {3*c_ckin}", "Cl_ckb ckb 0 {3*c_ckin}",
            ".options klu",
            ".save " + " ".join(PI_VECTORS),
            ".control", "set noaskquit",
            f"tran {step:.10g} {tstop:.10g} 0 {step:.10g}",
            "rusage all", "set wr_vecnames",
            "wrdata pi_wave.txt " + " ".join(PI_VECTORS),
            ".endc", ".end"]
    return "\n".join(out) + "\n", tstop


# ---------------------------------------------------------------------------- offset deck

def tap_index(k):
    """The ladder tap that slicer k's selector passes at THRESHOLD_CODE."""
    return 32 * (k % 3) + THRESHOLD_CODE


def nominal_tap(k, vdd):
    """The nominal voltage (V) of slicer k's tap: its window's nominal less half a tap."""
    return WINDOW_RATIO[k % 3] * vdd - 0.5 * 0.080 / 31


def offset_vectors(slicers):
    vecs = []
    for k in slicers:
        vecs += [f"v(q{k})", f"v(qb{k})"]
    for tap in sorted({tap_index(k) for k in slicers}):
        vecs.append(f"v(vt{tap})")
    return vecs


def offset_deck(header, cells_file, seed, vdd, levels, data, slicers=OFFSET_SLICERS):
    """Deck text of one decision of each slicer in `slicers` at its DC input levels[k] (V); the
    deck writes q, qb of each and the taps it uses into the file `data`."""
    name = lambda block, inst: cell_name(block, seed, inst)  # noqa: E731
    bits = codes.threshold_bits(THRESHOLD_CODE)
    out = [f"* mismatch bench: offset decision of seed {seed} (benches/mismatch.py writes it; do not edit)",
           f".include {header}", f".include {cells_file}",
           f".param c_qload={C_QLOAD:.6g}",
           "Vdd_rx vddr 0 {vdd}",
           "Xlad " + " ".join(f"vt{i}" for i in range(96)) + " vddr 0 vladder",
           f"Vck sck 0 PULSE(0 {{vdd}} {CK_RISE:.4g} 25p 25p 100p 250p)",
           f"Rck sck ck {CLOCK_R:g}",
           "Cw_ck ck 0 {wire_clk*cap_scale}"]
    for k in slicers:
        taps = " ".join(f"vt{32 * (k % 3) + j}" for j in range(32))
        code = " ".join("vddr" if b else "0" for b in bits)
        out += [f"Xsel{k} {code} {taps} vth{k} vddr 0 {name('vsel', f'sel{k}')}",
                f"Cw_vth{k} vth{k} 0 {{wire_local*cap_scale}}",
                f"Vin{k} sin{k} 0 {levels[k]:.9f}",
                f"Rin{k} sin{k} in{k} {R_SLIN:g}",
                f"Cin{k} in{k} 0 {C_SLIN:.6g}",
                f"Cw_in{k} in{k} 0 {{wire_local*cap_scale}}",
                f"Xsl{k} in{k} vth{k} ck q{k} qb{k} vddr 0 {name('slicer', f'sl{k}')}",
                f"Cl_q{k} q{k} 0 {{c_qload}}", f"Cl_qb{k} qb{k} 0 {{c_qload}}",
                f".nodeset v(q{k})={PRIOR_Q * vdd:.6g} v(qb{k})={(1 - PRIOR_Q) * vdd:.6g}"]
    vecs = offset_vectors(slicers)
    out += [".options klu", ".save " + " ".join(vecs),
            ".control", "set noaskquit",
            f"tran {OFFSET_STEP:.4g} {OFFSET_TSTOP:.6g} 0 {OFFSET_STEP:.4g}",
            "rusage all", "set wr_vecnames",
            f"wrdata {data} " + " ".join(vecs),
            ".endc", ".end"]
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------ ctle deck

def ctle_vectors():
    return ["v(pad)", "v(slin)"] + [f"v(vt{i})" for i in range(CTLE_WINDOWS * CTLE_TAPS)]


def ctle_deck(header, cells_file, seed, vdd, data=CTLE_DATA):
    """Deck text of one seed's receive equaliser in the held levels' transient (its data into
    `data`): the source (EMF twice the pad's level at res_scale 1) on the staircase CTLE_POINTS
    behind the line's 50 ohm, the pad's termination, capacitance and wire load as in rx, the
    peaking code's pins behind 100 ohm at the reset code, slin with its wire load, and the
    ladder whose taps the run writes beside slin."""
    bits = (CTLE_CODE % 2, CTLE_CODE // 2)
    vecs = ctle_vectors()
    pwl = " ".join(f"{x * 1e12:.6g}p {{{v:g}*(1+1/res_scale)}}" for x, v in CTLE_POINTS)
    out = [f"* mismatch bench: receive equaliser held levels of seed {seed} (benches/mismatch.py writes it; do not edit)",
           f".include {header}", f".include {cells_file}",
           "Vdd_rx vddr 0 {vdd}",
           "Vdd_ctle vdd_ctle 0 {vdd}",
           "Xlad " + " ".join(f"vt{i}" for i in range(CTLE_WINDOWS * CTLE_TAPS)) + " vddr 0 vladder",
           # the DC value at the staircase's start too: the operating point is there whichever
           # of the two ngspice takes
           f"Vsrc src 0 DC {{{CTLE_POINTS[0][1]:g}*(1+1/res_scale)}} PWL({pwl})",
           "Rline src pad 50",
           "Rterm pad 0 {50*res_scale}",
           "Cpad pad 0 {200f*cap_scale}",
           "Cw_pad pad 0 {wire_local*cap_scale}",
           f"Vpk0 pk0_src 0 {{{bits[0]}*vdd}}", "Rpk0 pk0_src pk0 100",
           f"Vpk1 pk1_src 0 {{{bits[1]}*vdd}}", "Rpk1 pk1_src pk1 100",
           "Cw_pk0 pk0 0 {wire_local*cap_scale}", "Cw_pk1 pk1 0 {wire_local*cap_scale}",
           f"Xctle pad slin pk0 pk1 vdd_ctle 0 {cell_name('ctle', seed, 'ctle')}",
           "* slin: its wire load; the six slicers' inp are gates, which draw no DC current",
           "Cw_slin slin 0 {wire_local*cap_scale}",
           ".control", "set noaskquit", "set wr_vecnames",
           f"tran 1p {CTLE_ENDS[-1] * 1e12:.6g}p 0 {CTLE_TSTEP * 1e12:g}p",
           "rusage all",
           f"wrdata {data} " + " ".join(vecs),
           f"echo {CTLE_MARKER}",
           ".endc", ".end"]
    return "\n".join(out) + "\n"


def read_ctle(path):
    """(levels V at CTLE_PADS_V, [taps V of each window]) from one ctle run's data file: slin held
    at each level of the staircase (ebbquad.ctle_measure.held_pad_levels at CTLE_ENDS: the pad
    within 1 mV of its level). The taps must hold still over the run (the ladder's supply does not move)
    and rise within each window, else BenchError; a missing, short or garbled file, or a hold
    that has not settled, raises BenchError too."""
    vecs = ctle_vectors()
    try:
        t, w = spicerun.read_wrdata(path, vecs)
        levels = cm.held_pad_levels(t, w["v(pad)"], w["v(slin)"], CTLE_ENDS, CTLE_PADS_V)
    except (cm.CtleMeasureError, spicerun.SpiceError) as error:
        raise BenchError(f"{path}: {error}") from None
    windows = []
    for win in range(CTLE_WINDOWS):
        taps = np.array([w[f"v(vt{CTLE_TAPS * win + j})"] for j in range(CTLE_TAPS)])
        if np.ptp(taps, axis=1).max() > 1e-6:
            raise BenchError(f"{path}: a tap of window {win} moved over the run")
        first = taps[:, 0]
        if np.any(np.diff(first) <= 0):
            raise BenchError(f"{path}: the taps of window {win} do not rise")
        windows.append([float(x) for x in first])
    return [float(x) for x in levels], windows


def measure_ctle(folder, header, cells_file, seed, vdd):
    """One seed's equaliser: ({'levels': [V], 'margins': [V of each sub-eye], 'windows': taps},
    its CPU seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "ctle_held.sp"
    deck.write_text(ctle_deck(header, cells_file, seed, vdd))
    log = folder / "ctle_held.log"
    spicerun.run_ngspice_ops(deck, log, CTLE_MARKER)
    levels, windows = read_ctle(folder / CTLE_DATA)
    try:
        margins = mm.window_margins(levels, windows)
    except mm.MismatchError as error:
        raise BenchError(f"seed {seed}: {error}") from None
    result = {"levels": levels, "margins": margins, "windows": windows}
    (folder / "ctle.json").write_text(json.dumps(
        {"seed": seed, "levels_mv": [v * 1e3 for v in levels], "margins_mv": [m * 1e3 for m in margins]}, indent=1))
    return result, run_cpu(log)


# ------------------------------------------------------------------------------- measuring

def run_cpu(log):
    """CPU seconds (user + system) of one ngspice run, from the line that spicerun appends."""
    text = Path(log).read_text(errors="replace")
    found = re.findall(rf"(?m)^{re.escape(spicerun.CPU_LINE)} = (\S+)$", text)
    if not found:
        raise BenchError(f"{log}: no '{spicerun.CPU_LINE}' line")
    try:
        return float(found[-1])
    except ValueError:
        raise BenchError(f"{log}: '{spicerun.CPU_LINE}' is not a number: {found[-1]!r}") from None


def solver_counts(log):
    """(time points, iterations) of a run from its `rusage all` lines ('Transient timepoints',
    'Total iterations'); a log without them raises BenchError."""
    text = Path(log).read_text(errors="replace")
    out = []
    for label in ("Transient timepoints", "Total iterations"):
        found = re.findall(rf"(?m)^\s*{label}\s*=\s*(\d+)\s*$", text)
        if not found:
            raise BenchError(f"{log}: no '{label} =' line")
        out.append(int(found[-1]))
    return tuple(out)


def read_decisions(path, slicers, vdd):
    """({k: decision 0 or 1}, {tap: V at the operating point}) from one offset run's data file.

    A slicer decides 1 when q > 0.8 vdd and qb < 0.2 vdd at the run's last point, 0 for the
    reverse; anything else (both high, both low, mid-rail: no decision by then) raises
    BenchError."""
    vecs = offset_vectors(slicers)
    try:
        _, w = spicerun.read_wrdata(path, vecs)
    except spicerun.SpiceError as error:
        raise BenchError(str(error)) from None
    out = {}
    for k in slicers:
        q, qb = w[f"v(q{k})"][-1], w[f"v(qb{k})"][-1]
        if q > 0.8 * vdd and qb < 0.2 * vdd:
            out[k] = 1
        elif q < 0.2 * vdd and qb > 0.8 * vdd:
            out[k] = 0
        else:
            raise BenchError(f"{path}: slicer {k} holds no decision at the end (q {q:.3f} V, "
                             f"qb {qb:.3f} V)")
    taps = {tap: float(w[f"v(vt{tap})"][0]) for tap in sorted({tap_index(k) for k in slicers})}
    return out, taps


def measure_offsets(folder, header, cells_file, seed, vdd, slicers=OFFSET_SLICERS,
                    steps=BISECTIONS, search=SEARCH_V):
    """One seed's input-referred offsets: {k: (offset V, half-width V)}, the CPU seconds and the
    solver counts of its runs. Each slicer's DC input is bisected about its nominal tap over
    +-search in `steps` runs (all slicers of the seed side by side in each run, each on its own
    input); the offset is the flip point (ebbquad.mismatch.flip_point) less its tap as the
    operating point of each run gives it (the ladder's tap, before the selector)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lo = {k: nominal_tap(k, vdd) - search for k in slicers}
    hi = {k: nominal_tap(k, vdd) + search for k in slicers}
    record = {k: [] for k in slicers}
    taps_seen, cpu, points, iters = None, 0.0, 0, 0
    for n in range(steps):
        levels = {k: (lo[k] + hi[k]) / 2 for k in slicers}
        deck = folder / f"step{n}.sp"
        data = f"decision{n}.txt"
        deck.write_text(offset_deck(header, cells_file, seed, vdd, levels, data, slicers))
        log = folder / f"step{n}.log"
        spicerun.run_ngspice(deck, OFFSET_TSTOP, log)
        cpu += run_cpu(log)
        p, i = solver_counts(log)
        points, iters = points + p, iters + i
        decided, taps = read_decisions(folder / data, slicers, vdd)
        if taps_seen is None:
            taps_seen = taps
        elif any(abs(taps[t] - taps_seen[t]) > 1e-6 for t in taps):
            raise BenchError(f"{folder}: the ladder's taps moved between runs: {taps_seen} and {taps}")
        for k in slicers:
            record[k].append((levels[k], decided[k]))
            if decided[k]:
                hi[k] = levels[k]
            else:
                lo[k] = levels[k]
    offsets = {}
    for k in slicers:
        tap = taps_seen[tap_index(k)]
        try:
            flip, half = mm.flip_point([(x - tap, d) for x, d in record[k]])
        except mm.MismatchError as error:
            raise BenchError(f"seed {seed}, slicer {k}: {error}") from None
        offsets[k] = (flip, half)
    (folder / "offsets.json").write_text(json.dumps(
        {"seed": seed, "record": {str(k): record[k] for k in slicers},
         "taps": {str(t): v for t, v in taps_seen.items()},
         "offsets_mv": {str(k): offsets[k][0] * 1e3 for k in slicers}}, indent=1))
    return offsets, cpu, (points, iters)


def measure_pi(folder, header, cells_file, seed, vdd, crossing=None, settle=None, **deck_args):
    """One seed's PI figures (benches/pi_post.py's measure on its short run, read with
    crossing and settle: PI_CROSSING and PI_SETTLE unless given), its CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, tstop = pi_deck(header, cells_file, seed, vdd, **deck_args)
    deck = folder / pi_post.DECK
    deck.write_text(text)
    log = folder / pi_post.LOG
    spicerun.run_ngspice(deck, tstop, log)
    figures = pi_post.measure(folder, vdd, crossing=crossing or PI_CROSSING, settle=settle or PI_SETTLE)
    (folder / "pi_summary.json").write_text(json.dumps(
        {"seed": seed, "delays_ps": figures["_delays_ps"], "steps_lsb": figures["_steps_lsb"],
         "figures": {k: v for k, v in figures.items() if not k.startswith("_")}}, indent=1))
    return figures, run_cpu(log)


def agreement_reference(path):
    """The 64 steps (LSB) of a pi bench run's pi_summary.json (benches/pi_post.py writes it)."""
    try:
        steps = json.loads(Path(path).read_text())["steps_lsb"]
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"{path}: no steps_lsb to compare with ({error})") from None
    if len(steps) != codes.PI_CODES or not all(isinstance(x, (int, float)) for x in steps):
        raise BenchError(f"{path}: steps_lsb holds {len(steps)} entries, not {codes.PI_CODES} numbers")
    return [float(x) for x in steps]


def agreement(steps, ref):
    """(largest |steps - ref| in LSB, its step index) of two lists of 64 steps."""
    a, b = np.asarray(steps, dtype=float), np.asarray(ref, dtype=float)
    if a.shape != (codes.PI_CODES,) or b.shape != (codes.PI_CODES,):
        raise BenchError(f"need {codes.PI_CODES} steps on each side, not {a.size} and {b.size}")
    d = np.abs(a - b)
    return float(np.max(d)), int(np.argmax(d))


# ------------------------------------------------------------------------------------ main

def spiceinit(folder):
    """A .spiceinit beside the decks (one thread, the kit's OSDI model) unless signoff gives one."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n")


def ctle_summary(ctles, nominal):
    """The equaliser's figures over the seeds. ctles: {seed: measure_ctle's result}; nominal: the
    same for the copy without delvtrand. A seed is unsplit when one of its sub-eyes has a margin
    of 0 or less (ebbquad.mismatch.split_margin): no threshold code of its window lies between
    its two levels."""
    seeds = [s for s in mm.SEEDS if s in ctles]
    if len(seeds) < 2:
        raise BenchError(f"the equaliser was measured on {len(seeds)} seeds: a sigma needs two or more")
    worst = {s: min(ctles[s]["margins"]) for s in seeds}
    low = min(seeds, key=lambda s: worst[s])
    out = {"ctle_unsplit_seeds": sum(1 for s in seeds if worst[s] <= 0),
           "ctle_margin_min_mv": worst[low] * 1e3,
           "ctle_margin_min_seed": int(low[1:]),
           "ctle_margin_median_mv": float(np.median([worst[s] for s in seeds])) * 1e3,
           "ctle_nominal_margin_mv": min(nominal["margins"]) * 1e3}
    sigmas, shift = [], 0.0
    for k in range(len(CTLE_PADS_V)):
        values = [ctles[s]["levels"][k] for s in seeds]
        _, sd = mm.sample_sigma(values)
        sigmas.append(sd)
        out[f"ctle_level{k}_sigma_mv"] = sd * 1e3
        shift = max(shift, max(abs(v - nominal["levels"][k]) for v in values))
    out["ctle_level_sigma_mv"] = max(sigmas) * 1e3
    out["ctle_level_shift_max_mv"] = shift * 1e3
    out["ctle_seeds"] = len(seeds)
    return out


def summarise(offsets, pis, sigma, cpu, ctles, nominal):
    """The bench's figures from every seed's results.

    offsets: {seed: {k: (offset V, half-width V)}}; pis: {seed: PI figures}; ctles: {seed:
    measure_ctle's result} and nominal its result without delvtrand; sigma: the one-fin sigma
    used (V); cpu: {'offset': {seed: s}, 'pi': {seed: s}, 'ctle': {seed: s}}. Only seeds with
    every part count; samples is their number."""
    seeds = [s for s in mm.SEEDS if s in offsets and s in pis and s in ctles]
    if not seeds:
        raise BenchError("no seed was measured")
    values = [offsets[s][k][0] for s in seeds for k in sorted(offsets[s])]
    mean, sd = mm.sample_sigma(values)
    dnl = {s: pis[s]["dnl_lsb"] for s in seeds}
    worst = max(seeds, key=lambda s: dnl[s])
    nonmono = max(pis[s]["nonmonotonic_steps"] for s in seeds)
    per_seed = {part: [cpu[part][s] for s in seeds] for part in ("offset", "pi", "ctle")}
    out = {
        "offset_sigma_mv": sd * 1e3,
        "offset_mean_mv": mean * 1e3,
        "offset_max_abs_mv": max(abs(v) for v in values) * 1e3,
        "offset_count": len(values),
        "offset_slicers_a_seed": len(offsets[seeds[0]]),
        "offset_resolution_mv": max(offsets[s][k][1] for s in seeds for k in offsets[s]) * 1e3,
        "pi_dnl_lsb": dnl[worst],
        "pi_dnl_worst_seed": int(worst[1:]),
        "pi_dnl_median_lsb": float(np.median([dnl[s] for s in seeds])),
        "pi_nonmonotonic_steps": int(nonmono),
        "samples": len(seeds),
        "vt_sigma_1fin_mv": sigma * 1e3,
    }
    out.update(ctle_summary({s: ctles[s] for s in seeds}, nominal))
    out.update({
        "cpu_offset_s_a_seed": float(np.mean(per_seed["offset"])),
        "cpu_pi_s_a_seed": float(np.mean(per_seed["pi"])),
        "cpu_ctle_s_a_seed": float(np.mean(per_seed["ctle"])),
        "cpu_s": float(sum(sum(v) for v in per_seed.values())),
    })
    return out


def run(args):
    folder = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    try:
        sigma = float(env("SIGNOFF_VT_SIGMA_1FIN"))
    except ValueError:
        raise BenchError(f"SIGNOFF_VT_SIGMA_1FIN is not a number: {os.environ['SIGNOFF_VT_SIGMA_1FIN']!r}") from None
    for f in (header, netlist):
        if not Path(f).is_file():
            raise BenchError(f"{f}: missing")
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    cells = blocks(Path(netlist).read_text(errors="replace"))
    devs = instance_devices(cells)
    seeds = args.seeds or list(mm.SEEDS)
    for s in seeds:
        if s not in mm.SEEDS:
            raise BenchError(f"no seed named {s}")
    files = {}
    if args.part in ("all", "ctle"):
        # the equaliser's reference: every block's copy without delvtrand
        path = folder / f"cells_{CTLE_NOMINAL}.sp"
        path.write_text(seed_cells(cells, CTLE_NOMINAL, None))
        files[CTLE_NOMINAL] = path
    for s in seeds:
        values = None if args.nominal else mm.draw(s, devs, sigma)
        path = folder / f"cells_{s}.sp"
        path.write_text(seed_cells(cells, s, values))
        files[s] = path
        if values is not None:
            (folder / f"delvtrand_{s}.json").write_text(json.dumps(values, indent=1))
    tasks = []
    if args.part in ("all", "offset"):
        tasks += [("offset", s) for s in seeds]
    if args.part in ("all", "pi"):
        tasks += [("pi", s) for s in seeds]
    if args.part in ("all", "ctle"):
        tasks += [("ctle", s) for s in [CTLE_NOMINAL] + seeds]
    # the PI runs first: they are the long ones, so the pool ends on the short offset runs
    tasks.sort(key=lambda task: task[0] != "pi")
    pi_args = {"step": args.pi_step * 1e-12} if args.pi_step else {}
    if args.pi_short:
        pi_args["short"] = args.pi_short * PI_PERIOD + PI_PERIOD / 64
    if args.pi_long:
        pi_args["long"] = args.pi_long * PI_PERIOD + PI_PERIOD / 64
    if args.pi_settle:
        pi_args["settle"] = args.pi_settle
    if args.pi_crossing:
        pi_args["crossing"] = args.pi_crossing
    offsets, pis, ctles, cpu = {}, {}, {}, {"offset": {}, "pi": {}, "ctle": {}}
    counts = {"offset": [0, 0], "pi": [0, 0]}
    start = time.time()

    def work(task):
        part, s = task
        try:
            if part == "offset":
                return task, measure_offsets(folder / f"offset_{s}", header, files[s], s, vdd)
            if part == "ctle":
                return task, measure_ctle(folder / f"ctle_{s}", header, files[s], s, vdd)
            return task, measure_pi(folder / f"pi_{s}", header, files[s], s, vdd, **pi_args)
        except (RuntimeError, ValueError, OSError) as error:
            raise BenchError(f"seed {s}, {part} part: {type(error).__name__}: {error}") from None

    stopped = False
    try:
        with ThreadPoolExecutor(args.workers) as pool:
            futures = [pool.submit(work, t) for t in tasks]
            try:
                for future in as_completed(futures):
                    (part, s), result = future.result()
                    if part == "ctle":
                        ctles[s], cpu["ctle"][s] = result
                        print(f"mismatch: {'nominal' if s == CTLE_NOMINAL else 'seed ' + s} equaliser levels (mV): "
                              + ", ".join(f"{v * 1e3:.1f}" for v in ctles[s]["levels"]) + "; sub-eye margins (mV): "
                              + ", ".join(f"{m * 1e3:+.1f}" for m in ctles[s]["margins"])
                              + f"; {cpu['ctle'][s]:.1f} CPU-s")
                    elif part == "offset":
                        offsets[s], cpu["offset"][s], (p, i) = result
                        counts["offset"][0] += p
                        counts["offset"][1] += i
                        print(f"mismatch: seed {s} offsets (mV): " + ", ".join(
                            f"{k}: {v[0] * 1e3:+.3f}" for k, v in sorted(offsets[s].items()))
                            + f"; {cpu['offset'][s]:.1f} CPU-s")
                    else:
                        pis[s], cpu["pi"][s] = result
                        counts["pi"][0] += pis[s]["tran_points"]
                        counts["pi"][1] += pis[s]["tran_iterations"]
                        print(f"mismatch: seed {s} PI dnl {pis[s]['dnl_lsb']:.4f} LSB at step "
                              f"{pis[s]['worst_step']}, {pis[s]['nonmonotonic_steps']} non-monotonic; "
                              f"{cpu['pi'][s]:.1f} CPU-s")
                    sys.stdout.flush()
            except BaseException:
                # one failed seed fails the bench: the other runs are killed, none is started
                stopped = True
                spicerun.stop_runs()
                for f in futures:
                    f.cancel()
                raise
    finally:
        if stopped:      # every worker has ended here: later runs of this process may start
            spicerun.allow_runs()
    if args.pi_ref:
        ref = agreement_reference(args.pi_ref)
        for s, fig in sorted(pis.items()):
            worst, k = agreement(fig["_steps_lsb"], ref)
            print(f"mismatch: seed {s} against {args.pi_ref}: largest step difference "
                  f"{worst:.4f} LSB at step {k}")
    nominal = ctles.pop(CTLE_NOMINAL, None)
    if args.part == "ctle" and not args.nominal:
        # by hand: the equaliser's own figures, printed under the rows' names
        figures = ctle_summary(ctles, nominal)
        print(f"mismatch: part ctle only, {time.time() - start:.0f} s of wall")
        for name, value in figures.items():
            print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}")
        return {"ctles": ctles, "nominal": nominal, "cpu": cpu}
    if args.part != "all":
        print(f"mismatch: part {args.part} only, {time.time() - start:.0f} s of wall; no figure")
        return {"offsets": offsets, "pis": pis, "ctles": ctles, "cpu": cpu}
    figures = summarise(offsets, pis, sigma, cpu, ctles, nominal)
    figures.update({"offset_tran_points": counts["offset"][0], "offset_iterations": counts["offset"][1],
                    "pi_tran_points": counts["pi"][0], "pi_iterations": counts["pi"][1],
                    "wall_s": time.time() - start})
    (folder / "mismatch_summary.json").write_text(json.dumps(
        {"figures": figures,
         "offsets_mv": {s: {str(k): v[0] * 1e3 for k, v in offsets[s].items()} for s in offsets},
         "pi_dnl_lsb": {s: pis[s]["dnl_lsb"] for s in pis},
         "pi_worst_step": {s: pis[s]["worst_step"] for s in pis},
         "ctle_levels_mv": {s: [v * 1e3 for v in ctles[s]["levels"]] for s in ctles},
         "ctle_margins_mv": {s: [m * 1e3 for m in ctles[s]["margins"]] for s in ctles},
         "ctle_nominal_levels_mv": [v * 1e3 for v in nominal["levels"]],
         "cpu": cpu}, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--seeds", nargs="+", help="only these seeds (by hand; signoff runs all)")
    parser.add_argument("--part", choices=("all", "offset", "pi", "ctle"), default="all",
                        help="one part only (by hand; prints no figure but the ctle part's own)")
    parser.add_argument("--nominal", action="store_true",
                        help="no delvtrand (the agreement check by hand; no signoff row uses it)")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs side by side (2)")
    parser.add_argument("--pi-step", type=float, metavar="PS",
                        help="the PI run's largest step in ps (by hand; default PI_STEP)")
    parser.add_argument("--pi-short", type=int, metavar="N",
                        help="the PI run's short dwell in WCK periods, + 1 LSB (by hand; default 4)")
    parser.add_argument("--pi-long", type=int, metavar="N",
                        help="the PI run's dwell at a quadrant's entry in WCK periods, + 1 LSB "
                             "(by hand; default 5)")
    parser.add_argument("--pi-settle", choices=pm.SETTLE_METHODS,
                        help="how the PI run's dwells are read (by hand; default PI_SETTLE)")
    parser.add_argument("--pi-crossing", choices=pm.CROSSING_METHODS,
                        help="how the PI run's crossings are read (by hand; default PI_CROSSING)")
    parser.add_argument("--pi-ref", metavar="JSON",
                        help="a pi bench's pi_summary.json: print each seed's largest step "
                             "difference from it (the agreement check by hand, with --nominal)")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be 1 or more")
    try:
        run(args)
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        # BenchError, spicerun.SpiceError, MismatchError, PiMeasureError among them
        print(f"mismatch: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
