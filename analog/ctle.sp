* ctle: receive continuous-time linear equaliser between the DRAM pad and the six slicers
*
* Function: a linear amplifier of the single-ended pad voltage with a shelf of high-frequency
*   boost: DC gain +1.93 dB and gain at 4 GHz 7.06 dB above DC at tt (the pad at 150 mV, reset
*   code 1), not inverting (a pad above a threshold gives slin above it, so q = 1 of a slicer
*   still means the pad is above that threshold, and a higher threshold code is still a higher
*   threshold in pad terms). Its output, slin in rx, is the slicer input of all six slicers. No
*   clock; no bias from outside (a constant-gm reference inside); its output common mode is held
*   by a loop on a replica at 0.31 of vdd for a pad at its reference level (0.207 of vdd), the
*   same kind of ratio as the threshold ladder's taps (analog/vladder.sp), so that the ladder's
*   windows follow it over res_scale, vdd, process and temperature.
*   A 2-bit peaking code k = pk0 + 2*pk1 (0 .. 3) sets the boost's zero by switching shares of
*   the degeneration capacitance: 230, 190, 170, 150 fF at codes 0 .. 3 (times cap_scale), so the
*   zero 1/(2 pi Rdeg Cdeg) moves up with the code (1.12 .. 1.71 GHz at tt by that formula, as
*   ctle v4: Rdeg x Cdeg is v4's). The DC transfer, and so the ladder's centring, is the same at
*   every code (the switched capacitors carry no DC).
*   ctle v7 (2026-12-21): ctle v4's signal path five times wider (fins and currents x 5,
*   resistors / 5, capacitors x 5) for 1/5 of its output noise power, with the main path's bias
*   gates behind 200 kohm filters so that the replica's and the bias's noise stay out of it. ctle v4
*   (the same topology at 1/5 of the width, its gates unfiltered: 10.4 / 9.7 / 12.6 mV rms of
*   noise) is described in docs/failures.md, "The noise of ctle v4", and docs/runs.md.
*
* Ports (direction, domain, swing):
*   in    in   -       0 .. 0.3 V    the DRAM pad after its 50 ohm termination (rx's Rterm); the
*                                    gate of Nmp_in (320 fins, about 15 fF): no DC current
*   out   out  vdd_rx  0.04 .. 0.41 V  slin: the six slicers' inp (16-fin PMOS gates, 0.34 fF
*                                    each in reset, 1.0 fF evaluating) and the net's wire load
*                                    (both in rx); 140 ohm with 40 fF of its own at every code,
*                                    so that the slicers' kickback stays about 2.4 .. 3.9 mV peak
*                                    to peak (see Results)
*   pk0 pk1 in vdd_rx static CMOS    the peaking code (0 or vdd), code = pk0 + 2*pk1, reset code 1:
*                                    register outputs; each drives the gates of the decode
*                                    (1-fin NAND and NOR inputs, pk1 also an inverter's and the
*                                    20-fin PMOS of share b: 0.2 .. 1 fF by estimate); no DC current
*   vdd vss                          supply (vdd_rx in the lane) and ground
*
* Topology (one signal path, a 1/40 replica of it for the common mode, a bias, filters on the
*   signal path's bias gates with a start-up bypass):
*   input pair: Nmp_in, a PMOS follower on the pad (tail Nmp_t1), and Nmp_ref, a PMOS common-gate
*     device whose gate is the reference vref (tail Nmp_t2), their sources s1 and s2 joined by
*     the degeneration Rdeg || Cdeg. The current i = (s1 - s2)/Zdeg moves from the in side to the
*     reference side: a higher pad gives more current in Nmp_ref. Nmp_in's drain goes to vss
*     (its current is not used), so that its source can follow a pad down to 0 V; a pad at vref
*     balances the pair (equal current densities, i = 0). Rdeg sets the DC gain with the loads,
*     and Cdeg shorts it above its zero: the boost, whose shelf is 1 + Rdeg/(1/gm_in + 1/gm_ref).
*   degeneration shares: Cdeg (150 fF, fixed) and three shares a, b, c of 20, 20 and 40 fF, on
*     at codes 0 .. 2, 0 .. 1 and 0 alone. Each share is two capacitors of twice its value, from
*     s1 to na1 and from na2 to s2, with a transmission gate between na1 and na2 (NMOS gate the
*     decode's output nd3, pk1b or nr0, PMOS gate its complement a3, pk1 or o01), and each inner
*     node held at its own side's DC level by 1 Mohm to s1 or s2 (ctle v4's arrangement: no path
*     to a fixed potential that the signal sees, no switch junction on s1 or s2).
*   current chain: Nmp_ref's drain d2 feeds an NMOS diode Nmn_dio in parallel with a sink Nmn_off
*     (the offset current, set by the loop through the filter), mirrored 1:4 by Nmn_mir into the
*     input of a low-voltage cascode PMOS mirror (Nmp_pd / Nmp_pcd, cascode gate vpcx) whose
*     output (Nmp_out / Nmp_pco) is 2 times larger and feeds Rload to vss: out = 8 x Rload x
*     (Nmp_ref's current - Nmn_off's current), less the standing sink Nmn_ks at x2 (class A at
*     the bottom level, as v4's, here 3 times v4's share, and the offset sink 40 fins of v4's 48
*     before the x 5: the NMOS diode keeps 119 uA at the bottom level at tt, 122 at ss, so that
*     the bottom level's bandwidth at ss is 13.6 GHz; v4 10.9).
*   replica and loop: the replica copies tails, pair, Rdeg, d2 chain, mirrors, sink and load at
*     1/40 (Nmp_*_r, Nmn_*_r, Rdeg_r, Rload_r; no Cdeg), with its input at vref, so its output
*     rep is the main output for a pad at vref. A 5-transistor OTA (PMOS pair Nmp_ota_a on rep,
*     Nmp_ota_b on vt; NMOS mirror; tail Nmp_ota_t) sets vbn, the gate of the replica's sink
*     Nmn_off_r, so that rep = vt; Ccm (560 fF, split to vdd and vss) on vbn is the loop's
*     dominant pole. The replica and its loop run on the unfiltered vbp, nb and vbn.
*   filters (why: ctle v4 drove its main sink from vbn, so the main output carried 16 times the
*     replica's current noise up to the loop's crossover, 79 % of its 10.4 mV at tt; and its
*     tails and standing sink from the bias, another 7 %): the main sink's gate vbn_f, the
*     reference tail's gate vbp_f and the standing sink's gate nb_f sit behind 200 kohm from vbn,
*     vbp and nb, with 1, 2 and 3 pF (800, 400 and 265 kHz): their noise and the replica's reach
*     slin 12 to 38 times attenuated from 10 MHz up (the replica, loop and bias 1.2 % of the output
*     noise power at tt, the filters' own resistors 0.5 %: budget V7-N_tt). The in-side tail
*     Nmp_t1 stays on vbp: its noise goes mostly into Nmp_in's source, to vss. Each filter
*     capacitor is split to vdd and vss in the ratio of its node's DC level (0.32, 0.628, 0.325 of vdd), so that a supply step
*     charges it near its end at once.
*   start-up bypass: Ctm (50 fF from vdd) and Rtm (120 kohm to vss) make tm jump to vdd at
*     power-up and decay (6 ns at tt); two inverters give en (high) and enb (low) while tm is
*     above about half of vdd: en falls at 4.72 / 6.17 / 3.42 ns at tt / ss / ff (scratch runs
*     V7-S_start, every node at 0 V and the supplies at vdd from t = 0). While en is high,
*     transmission gates of 16 + 16 fins short each filter's 200 kohm, so the main path's gates
*     follow vbn, vbp and nb with the loop closed through them.
*     At every operating point (DC, AC, noise and every transient that starts from one) tm is at
*     vss, the gates are off and the filters are plain 200 kohm. The bias nodes vbp and nb and the
*     loop's vbn carry the same split capacitors (ratios 0.628, 0.325, 0.32), and the reference
*     string is compensated (every segment's R x C the same, 2 ns), so vref, vt and vpc start at
*     their ratios of vdd: slin within 0.89 / 0.77 / 0.10 mV of its operating point at the end of
*     the lane's 5 ns transient operating point at tt / ss / ff (scratch runs V7-S_optran of
*     docs/runs.md: ngspice's optran as benches/lane_deck.py writes it, the pad at 150 mV, the
*     clocks low). At ss the bypass opens 1.2 ns into the lane's transient; slin sits 1.14 /
*     0.21 / 0.16 mV from its operating point at 8 ns at tt / ss / ff (the filters' 0.2 .. 0.6 us
*     take the rest). Both supplies ramped from 0 V over 200 ps instead: within 1.26 / 0.76 /
*     0.07 mV at 5 ns (V7-S_ramp).
*   reference string: Rstr_top, Rstr_pt, Rstr_tr, Rstr_bot from vdd to vss, 3.6 kohm in all (ctle
*     v4's at 1/11: 195 uA at tt): vpc = 0.40, vt = 0.310, vref = 0.207 of vdd (280, 217, 145 mV
*     at tt), each segment with a capacitor of 2 ns / R across it. The main path's cascode gates
*     are on vpcx, vpc through 2 kohm with 1 pF (split 0.36 / 0.64): the output cascode's drain
*     swings with slin and its 38 fF of drain-gate capacitance would move vpc, and through the
*     string vref, by 0.4 % of the pad's swing at 30 MHz (the main path, unlike v4's, has no loop
*     to undo it there); behind 2 kohm it moves vpcx, which the cascodes barely feel. vpc at 0.40
*     of vdd (v4: 0.36): the middle and top levels' DC gain at ss +0.2 and +0.1 dB (scratch v3b).
*   peaking code: the decode is five gates on vdd: pk1b = not pk1, nd3 = not (pk0 and pk1), nr0 =
*     not (pk0 or pk1), a3 = not nd3, o01 = not nr0; share a's gate is on with nd3 (codes 0, 1, 2),
*     b's with pk1b (0, 1), c's with nr0 (0). The load capacitance is fixed (Cload 40 fF).
*   bias: a beta multiplier degenerated on the PMOS side (Nmp_bref diode, Nmp_bk of 4 times its
*     fins with Rbeta, NMOS mirror Nmn_bd / Nmn_bm) at 10 times ctle v4's current (160 uA at tt):
*     a current with gm x Rbeta about constant, so that the pair's gm tracks the resistors over
*     corners and the shelf holds; the tenfold current makes vbp and nb stiff enough to charge
*     the filters' 2 and 3 pF within the start-up. Start-up of the bias: Nmn_su (drain and gate at
*     vbp, source at nb) conducts while vbp sits near vdd and nb near 0 V.
*
* Inner nodes at tt, the pad at 150 mV, code 1 (operating point of the ctle bench's circuit with
*   the slicers in reset, scratch run V7-op; ss and ff in brackets):
*   vt, vpc, vref   217.0, 280.0, 144.9 mV (206.2, 266.0, 137.7; 227.9, 294.0, 152.1)
*   vbp, nb         444.4, 218.2 mV (416.8, 217.0; 470.5, 219.3); the reference 149 uA (158; 186)
*                   in Nmp_bref; vbp_f, nb_f within 0.1 mV of vbp, nb
*   s1, s2          386.6, 391.6 mV (372.0, 377.9; 397.6, 407.3); tail Nmp_t1 617 uA (654; 784);
*                   Nmp_ref 607 uA (643; 759)
*   d2              254.8 mV (248.5; 255.1): Nmn_dio 277 uA (241; 346), Nmn_off 329 uA (402; 413)
*   pp, x1, x2      437.0, 549.5, 511.3 mV (421.6, 524.0, 464.4; 463.9, 572.6, 535.6); Nmp_pd
*                   1192 uA (1029; 1508), Nmp_out 2510 uA (2285; 3148), of which Nmn_ks 905 uA
*                   (956; 1127)
*   out, rep, vbn   224.7, 218.4, 217.1 mV (223.2, 209.2, 222.4; 226.4, 229.2, 219.3); OTA tail
*                   58 uA (62; 73)
*   supply current  5.57 mA (5.23; 7.02)
*
* Devices (l = 21n all; junctions asej = adej = nfin*27n*27n, psej = pdej = 2*(nfin*27n + 27n)):
* | name                 | role                    | size            | why this size                                   | rejected alternative                     |
* |----------------------|-------------------------|-----------------|-------------------------------------------------|------------------------------------------|
* | Nmp_in, Nmp_ref      | follower, common gate   | slvt, 320 fins  | ctle v4's 64 x 5: the same densities (balance   | v4's widths: 10.4 mV of noise at tt, the |
* |                      |                         |                 |   at vref) at 5 times the current, so the       |   main path alone 3.9 mV (QNS-c1); x 4:  |
* |                      |                         |                 |   current noises at d2 weigh 1/5 as much at     |   about 2.1 mV and 4.8 mV of kickback at |
* |                      |                         |                 |   slin (each device's noise power falls 5x)     |   ff (reasoned from x 5's 1.87, 3.85 mV) |
* | Nmp_t1, Nmp_t2       | tails                   | slvt, 240 fins  | 48 x 5, on a 60-fin reference: 617 uA at tt     | Nmp_t1 on a filter of its own: the step  |
* |                      |                         |                 |   (v4 134.5); Nmp_t1 on vbp, Nmp_t2 on vbp_f    |   no better (V7H-e9), more to start      |
* | Rdeg, Cdeg, shares   | degeneration, codes     | 620 ohm, 150 fF;| v4's / 5 and x 5: the same zeros and DC gain    | Rdeg 680 ohm: smaller sub-eyes at tt at  |
* |                      |                         | 2 x 40, 40, 80  |   (Rdeg x Cdeg as v4's)                         |   every code (V7H-w2); Cdeg 170 fF: the  |
* |                      |                         |   fF            |                                                 |   reset code's sub-eye 3 mV lower (w4)   |
* | Nmn_sd*, Nmp_sd*     | share gates             | slvt, 20 + 20,  | v4's x 5 with the shares                        |                                          |
* |                      |                         | 20 + 20, 40 + 40|                                                 |                                          |
* | Rba..Rbc 1, 2        | share node bias         | 1 Mohm          | v4's; with 5 times the capacitors their corner  |                                          |
* |                      |                         |                 |   is 4 MHz, far below the zeros                 |                                          |
* | Nmn_dio              | d2 diode                | slvt, 80 fins   | 16 x 5: 277 uA at tt, 119 uA at the bottom level|                                          |
* | Nmn_off              | offset sink             | slvt, 200 fins  | v4's 48 less 8, x 5: with the tripled Nmn_ks the|                                          |
* |                      |                         |                 |   loop leaves the diode more current            |                                          |
* | Nmn_mir              | NMOS mirror 1:4         | slvt, 320 fins  | v4's 1:4 x 5                                    | 1:3 with Rdeg 460 ohm (current gain 6):  |
* |                      |                         |                 |                                                 |   Nmn_ks 2 x v4's: peaking 5.3 dB, the   |
* |                      |                         |                 |                                                 |   bottom level 12.3 GHz at ss (V7H-v2)   |
* | Nmp_pd / Nmp_pcd     | PMOS mirror, cascode    | slvt, 480 + 480 | v4's 96 + 96 x 5                                |                                          |
* | Nmp_out / Nmp_pco    | PMOS output, cascode    | slvt, 960 + 960 | v4's 192 + 192 x 5                              |                                          |
* | Nmn_ks               | standing sink at x2     | slvt, 480 fins  | 3 x v4's 32, x 5: 906 uA at tt; the bottom level| 2 x v4's (320 fins) on the first cut:    |
* |                      |                         |                 |   13.6 GHz at ss                                |   12.7 GHz at ss, 4.56 mW at ff (V7H-c2);|
* |                      |                         |                 |                                                 |   a cascode on it: 12.8 GHz (V7H-i3)     |
* | Rload, Cload         | load                    | 140 ohm, 40 fF  | v4's 700 / 5; 40 fF: kickback 3.85 mV at ff     | 30 fF: 4.5 mV at ff (V7H-c1); 50 fF: the |
* |                      |                         |                 |   (the slicers' kick into 1/5 of the impedance) |   bottom level 12.9 GHz at ss (V7H-i5)   |
* | Rf_bn, Rf_bp, Rf_nb  | filters                 | 200 kohm        | with the capacitors: 800, 400, 265 kHz, a decade| the main sink on vbn unfiltered: about 6 |
* |                      |                         |                 |   and more below the band's start               |   mV from the replica (reasoned from     |
* |                      |                         |                 |                                                 |   v4's share); the bias unfiltered: 2.82 |
* |                      |                         |                 |                                                 |   mV in all (V7H-f1); 2 Mohm: two of the |
* |                      |                         |                 |                                                 |   48 skewed runs' operating points failed|
* |                      |                         |                 |                                                 |   (V7-sweep, at ss, res_scale 0.8, 0 C,  |
* |                      |                         |                 |                                                 |   0.665 V; 200 kohm converged, V7H-vd)   |
* | Cf_bn (h + l)        | vbn_f's capacitor       | 1 pF, split     | 1 pF: the loop (OTA, Ccm) charges it within the | all three filters at 3 pF: slin 12 mV    |
* |                      |                         |   0.32 / 0.68   |   start-up                                      |   from its end at 5 ns at ss (V7H-q1)    |
* | Cf_bp, Cf_nb (h + l) | vbp_f's, nb_f's         | 2, 3 pF, split  | the drain-gate coupling of Nmp_t2 and Nmn_ks    | 1 pF each (and the cascodes on vpc, 50 fF|
* |                      |   capacitors            |   0.628, 0.325  |   into them 2 and 3 times smaller than at 1 pF: |   of load, vpc at 0.36): the fitted step |
* |                      |                         |                 |   the characterisation's step 0.992 of DC       |   0.982 .. 0.985 of DC, the reset code's |
* |                      |                         |                 |                                                 |   sub-eyes 2.7 .. 3.8 mV lower (V7-P)    |
* | Nmn_sw_*, Nmp_sw_*   | bypass gates            | slvt, 16 + 16   | each filter follows its node while en is high   |                                          |
* |                      |                         |                 |   (V7-S_start); off at every operating point    |                                          |
* | Ctm, Rtm             | start-up timer          | 50 fF, 120 kohm | en high 4.7 / 6.2 / 3.4 ns at tt / ss / ff      | 86 kohm: the gates opened before the bias|
* |                      |                         |                 |                                                 |   and the loop settled, 7.5 mV at 8 ns at|
* |                      |                         |                 |                                                 |   ss (V7H-e8)                            |
* | Nmp_ti1 .. Nmn_ti2   | timer inverters         | slvt, 1, 2 fins | static at every operating point (tm at vss)     |                                          |
* | Nmp_bref, Nmp_bk     | beta multiplier         | slvt, 60, 240   | 10 x v4's: 149 uA, vbp stiff for the filters'   | 5 x v4's (1 pF filters, no split         |
* |                      |                         |                 |   start                                         |   decoupling): 5.7 mV at 5 ns at ss (h3) |
* | Rbeta                | its resistor            | 600 ohm         | v4's 6000 / 10                                  |                                          |
* | Nmn_bd, Nmn_bm       | its NMOS mirror         | slvt, 80 fins   | 10 x v4's                                       |                                          |
* | Nmn_su               | bias start-up           | lvt, 4 fins     | v4's 2 x 2                                      |                                          |
* | Cdec_vbp, Cdec_nb    | bias decoupling         | 500 fF each,    | pre-charged at their nodes' ratio of vdd        | to vdd alone: vbp kicked to vdd at power |
* |   (h + l)            |                         |   split         |                                                 |   up, 8.1 mV at 5 ns at ss (V7H-h1;      |
* |                      |                         |                 |                                                 |   split: 3.3, i1)                        |
* | Rstr_*, Cstr_*       | reference string        | 3.6 kohm in all,| vref stiff against the pair's coupling: at v4's | v4's 40 kohm with 2 ns: the response 5 % |
* |                      |                         |   2 ns a segment|   40 kohm the response dipped 5 % at 100 MHz    |   low at 100 MHz, peaking 1 dB lower     |
* |                      |                         |                 |   (the main path has no loop to undo it)        |   (V7H-c1)                               |
* | Rx_vpc, Cx_vpc       | cascode gate filter     | 2 kohm, 1 pF    | holds the string from the output cascode's      | the cascodes on vpc: the AC step at 1 ns |
* |                      |                         |   split 0.36    |   coupling (above)                              |   0.3 % lower (V7H-i4, proxy)            |
* | Nmp_*_r, Nmn_*_r     | replica                 | 1/40 of each    | integer fins at 1/40; its noise is filtered;    | 1/80: fractional fins of the sink; 1/20: |
* |                      |                         |                 |   its offsets reach slin one for one (Results:  |   5 of 20 seeds unsplit (MC5); stacks of |
* |                      |                         |                 |   11 of 20 seeds unsplit)                       |   4: 0 of 20, but slin 184 .. 311 mV over|
* |                      |                         |                 |                                                 |   the skewed corners (MC4, V8-sweep)     |
* | Rdeg_r, Rload_r      | replica resistors       | 24.8 k, 5.6 k   | 40 times Rdeg and Rload                         |                                          |
* | Nmp_ota_*, Nmn_ota_* | OTA                     | lvt pair 32,    | 4 x v4's (58 uA at tt): the loop settles with   |                                          |
* |                      |                         |   slvt 24, 32   |   1.56 pF on vbn during the start-up            |                                          |
* | Ccm (h + l)          | loop compensation       | 560 fF, split   | 4 x v4's 140 fF with the 4 x OTA: v4's loop     |                                          |
* |                      |                         |   0.32 / 0.68   |   dynamics once the bypass is off               |                                          |
* | Nmp_ik1 .. Nmn_io01  | decode                  | slvt, 1 fin     | static gates                                    |                                          |
* | Cw_NET               | wire loads              | wire_local      | every inner net is a local net                  |                                          |
* The alternatives in the last column were simulated in scratch runs (build/v7, not committed: the
* ctle bench's circuit with a candidate, docs/runs.md, "ctle v7, a quiet and wide receive
* equaliser (2026-12-21)"), except where a reason is given without a run.
*
* Results of ctle v7 (signoff sim signoff/ebb_quad.toml ctle --corner C --out build/sim/V7-2_C,
* deck benches/ctle.sp with its post script, 2026-12-21; runs V7-2 of docs/runs.md, "ctle v7, a
* quiet and wide receive equaliser (2026-12-21)"), at the reset code 1; ctle v4 on the same deck
* (V7-0, V7-0b) in brackets:
*   | figure                         | tt                  | ss                  | ff                  |
*   |--------------------------------|---------------------|---------------------|---------------------|
*   | dc_gain_db (pad 150 mV)        | 1.93 (1.74)         | 1.22 (0.77)         | 2.06 (1.98)         |
*   | peaking_db (4 GHz against DC)  | 7.06 (6.60)         | 7.18 (6.67)         | 5.87 (5.52)         |
*   | levels for pad 0/100/200/300 mV| 40.1, 162.0, 287.2, 403.4 | 53.4, 165.3, 280.2, 377.6 | 38.2, 162.6, 290.0, 411.7 |
*   | rlm of those levels            | 0.960 (0.959)       | 0.901 (0.920)       | 0.978 (0.975)       |
*   | power_uw                       | 3897 (668)          | 3479 (582)          | 5160 (904)          |
*   | rise_ps (10-90 %, pad 100 -> 200 mV) | 11.9 (12.5)   | 16.1 (16.9)         | 9.4 (9.9)           |
*   | kick_pp_mv (six slicers clocked) | 2.98 (13.5)       | 2.38 (11.1)         | 3.85 (16.6)         |
*   | noise_rms_mv (10 MHz .. 35 GHz)| 1.87 (10.36)        | 1.83 (9.72)         | 1.92 (12.57)        |
*   | bw_l0_ghz (bottom level)       | 17.1 (12.4)         | 13.6 (10.9)         | 22.1 (15.6)         |
*   | fall / rise slew (pad 300 <-> 0 mV), mV/ps | 13.1 / 23.4 (9.8 / 22.1) | 9.7 / 16.8 (7.3 / 15.8) | 16.9 / 31.5 (12.5 / 30.1) |
*   The level table (the bench's AC about the pad's 0, 150 and 300 mV at code 1): DC gain (dB),
*   peaking at 4 GHz against DC (dB), -3 dB bandwidth (GHz):
*   | pad    | tt                  | ss                  | ff                  |
*   |--------|---------------------|---------------------|---------------------|
*   | 0 mV   | +1.16, 6.24, 17.1   | +0.36, 6.33, 13.6   | +1.34, 5.29, 22.1   |
*   | 150 mV | +1.93, 7.06, 26.8   | +1.22, 7.18, 19.0   | +2.06, 5.87, 35.7   |
*   | 300 mV | +0.18, 6.86, 26.8   | -2.16, 7.07, 19.5   | +1.02, 5.77, 36.1   |
*   | spread | peaking 0.82 dB     | 0.85 dB             | 0.58 dB             |
*   Each peaking code (peaking at 4 GHz against DC, dB): code 0 / 1 / 2 / 3 at tt 7.84 / 7.06 /
*   6.57 / 6.00, ss 7.72 / 7.18 / 6.83 / 6.40, ff 6.81 / 5.87 / 5.31 / 4.70 (v4: 7.43 / 6.60 /
*   6.10 / 5.51 at tt). The DC figures are those of code 1 at every code (within 0.01 dB).
*   Noise: slin's noise from the bench's .noise (every source of the bench) over 10 MHz .. 35 GHz:
*   1.87 / 1.83 / 1.92 mV rms at tt / ss / ff at code 1; at every code the characterisation's
*   own .noise gives 1.871 .. 1.873 (tt), 1.828 .. 1.839 (ss), 1.921 mV (ff) (runs
*   V7-P4). Budget at tt, device by device (a noise-only copy of the bench's deck, scratch run
*   V7-N_tt, 1.862 mV in all): the main path 96.9 % of the power (Nmn_off 26.5 %, Nmn_dio 19.3,
*   Nmp_t2 16.8, Nmp_ref 7.4, Nmn_mir 6.8, Nmp_pd 5.2, Nmp_in 3.3, Nmp_t1 3.0, Nmp_out 2.8, Rdeg
*   2.7, Nmn_ks 1.3, Rload 1.1), the slicers, line and termination 1.4 %, the bias 1.2 % (through
*   Nmp_t1), the filters' 200 kohm 0.5 %, the replica, loop and string together 0.12 %.
*   The step: the model's characterisation fits it at every code (V7-P4: the fitted step ends at
*   0.992 (tt), 0.993 (ss), 0.989 .. 0.990 (ff) of the DC sweep; v4 1.004 .. 1.008).
*   The model's linear ceiling (model/eye.py linear_ceiling, level 2/3, the best de-emphasis;
*   smallest sub-eye's height mV / width UI) at codes 0 / 1 / 2 / 3, v7 against v4 (the committed
*   parameter files of each):
*   tt 68.8/0.452, 74.3/0.512, 73.5/0.519, 72.5/0.502 against 69.0/0.409, 77.3/0.442, 79.1/0.445, 71.1/0.422
*   ss 50.9/0.261, 59.1/0.345, 61.0/0.394, 63.4/0.388 against 51.2/0.250, 57.9/0.330, 60.2/0.337, 62.8/0.332
*   ff 74.6/0.584, 73.0/0.553, 73.1/0.527, 61.9/0.483 against 76.0/0.522, 80.3/0.498, 71.0/0.453, 67.2/0.465
*   (runs V7-L7 and V7-L4). Wider at every code and corner; higher at ss at codes 1 .. 3 (code 0
*   0.3 mV lower), lower at tt (by 3.0 mV at the reset code, 4.8 mV between the best codes) and
*   at ff at codes 0, 1, 3 (by 7.3 mV at the reset code, 5.8 mV between the best codes).
*   Over the 48 skewed corners (V7-sweep2, CE13's sweep): all 48 measured; noise 1.49 .. 2.47 mV
*   (none above 3); no resonance: the largest AC gain over DC at any code or level 10.46 dB at
*   5.8 GHz, on the shelf (ff, res_scale 1.2, cap_scale 1.1, 0 C, 0.735 V), and slin's noise
*   density falls with frequency at every run; peaking at code 1 4.76 .. 9.12 dB (above 8 at 9
*   runs, all at res_scale 1.2); DC gain 0.13 .. 2.49 dB, some level below 0 dB at 30 runs (the
*   top level down to -4.98 dB); RLM 0.797 .. 0.985; power 2785 .. 6576 uW (above 4000 at 30);
*   kick 2.14 .. 4.04 mV; the bottom level 13.6 .. 22.1 GHz.
*   The DC levels against v4's at the driver's pad levels of analog/vladder.sp's header (19.3,
*   105.1, 191.1, 271.8 mV): the midpoints that set the ladder's nominal thresholds move by -3.0,
*   -0.8, +1.9 mV at tt (ss -7.0, -1.9, +2.5; ff -1.8, -0.6, +1.1), inside the ladder's +-40 mV
*   windows; analog/vladder.sp was not changed.
*   Not met: the power at ff (5.16 mW against the project's 4 mW; tt 3.90, ss 3.48): the load's
*   current (slin's 226 mV over 112 ohm at ff, 2.0 mA) and the class-A sink at the bottom level
*   (1.1 mA, 1.7 mA with the mirror's share) are what a 4 mV kickback and a 13 GHz bottom level
*   cost here; the DC gain at the top level at ss (-2.16 dB) and the levels' RLM at ss (0.901,
*   v4 0.920): the output stack's headroom with 3.3 mA in it at the top level; a large fall still
*   slews at 0.54 .. 0.58 of the rise (v4 0.42 .. 0.46): the output's only pull-down is Rload
*   once the chain's current reaches zero; the model's sub-eyes at tt and ff (above); and the DC
*   levels under the specification's mismatch (the mismatch bench's equaliser part, every device
*   drawn, 20 fixed seeds at tt, run MC1 of docs/runs.md, "The receive equaliser under mismatch
*   (2026-12-21)"): on 11 of the 20 seeds some sub-eye has no threshold code between its two
*   levels (signoff/pending, ctle_mismatch_unsplit); the levels move together by 85 .. 109 mV
*   rms, since the loop holds the replica's output at vt and so puts the replica's own offset on
*   slin one for one (104 mV rms from the replica and OTA by one device at a time at +1 sigma, the
*   main path's own devices 16.5 mV, MS1; Nmp_t2_r, Nmn_dio_r and Nmn_off_r about 55 mV each).
* Cost of the bench: 71.7 / 58.8 / 72.0 CPU-s at tt / ss / ff (V7-2, three at once, load about
*   6; 38.5 / 37.6 / 41.6 at a load of about 3, V7-1), against 62.9 / 59.1 / 61.7 for ctle v4 on
*   the deck before the large steps (V7-0).

.subckt ctle in out pk0 pk1 vdd vss
* ---- reference string: vpc (cascode gates, through Rx_vpc to vpcx for the main path), vt (output
* common-mode target), vref (reference input), all fixed shares of vdd; compensated (every
* segment's R x C 2 ns), so that a supply step divides at once; 195 uA at tt
Rstr_top vdd vpc {2400*res_scale}
Cstr_top vdd vpc {833.333f*cap_scale}
Rstr_pt vpc vt {360*res_scale}
Cstr_pt vpc vt {5555.56f*cap_scale}
Rstr_tr vt vref {412*res_scale}
Cstr_tr vt vref {4854.37f*cap_scale}
Rstr_bot vref vss {828*res_scale}
Cstr_bot vref vss {2415.46f*cap_scale}
Rx_vpc vpc vpcx {2000*res_scale}
Cx_vpc_h vpcx vdd {360f*cap_scale}
Cx_vpc_l vpcx vss {640f*cap_scale}
* ---- constant-gm bias (beta multiplier, degenerated on the PMOS side) and its start-up; its
* decoupling split to vdd and vss at the nodes' ratio of vdd (pre-charged at power-up)
Nmp_bref vbp vbp vdd vdd pmos_slvt l=21n nfin=60 asej=43740e-18 adej=43740e-18 psej=3294e-9 pdej=3294e-9
Nmp_bk nb vbp rb vdd pmos_slvt l=21n nfin=240 asej=174960e-18 adej=174960e-18 psej=13014e-9 pdej=13014e-9
Rbeta vdd rb {600*res_scale}
Nmn_bd nb nb vss vss nmos_slvt l=21n nfin=80 asej=58320e-18 adej=58320e-18 psej=4374e-9 pdej=4374e-9
Nmn_bm vbp nb vss vss nmos_slvt l=21n nfin=80 asej=58320e-18 adej=58320e-18 psej=4374e-9 pdej=4374e-9
Nmn_su vbp vbp nb vss nmos_lvt l=21n nfin=4 asej=2916e-18 adej=2916e-18 psej=270e-9 pdej=270e-9
Cdec_vbp_h vbp vdd {314f*cap_scale}
Cdec_vbp_l vbp vss {186f*cap_scale}
Cdec_nb_h nb vdd {162.5f*cap_scale}
Cdec_nb_l nb vss {337.5f*cap_scale}
* ---- start-up timer: tm kicked to vdd at power-up, decays; en high, enb low while it is high
Ctm vdd tm {50f*cap_scale}
Rtm tm vss {120000*res_scale}
Nmp_ti1 enb tm vdd vdd pmos_slvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmn_ti1 enb tm vss vss nmos_slvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmp_ti2 en enb vdd vdd pmos_slvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_ti2 en enb vss vss nmos_slvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
* ---- the main path's bias gates behind 200 kohm (their capacitors split at the nodes' ratio of
* vdd), bypassed by transmission gates while en is high at start-up
Rf_bn vbn vbn_f {200000*res_scale}
Cf_bn_h vbn_f vdd {320f*cap_scale}
Cf_bn_l vbn_f vss {680f*cap_scale}
Nmn_sw_bn vbn en vbn_f vss nmos_slvt l=21n nfin=16 asej=11664e-18 adej=11664e-18 psej=918e-9 pdej=918e-9
Nmp_sw_bn vbn enb vbn_f vdd pmos_slvt l=21n nfin=16 asej=11664e-18 adej=11664e-18 psej=918e-9 pdej=918e-9
Rf_bp vbp vbp_f {200000*res_scale}
Cf_bp_h vbp_f vdd {1256f*cap_scale}
Cf_bp_l vbp_f vss {744f*cap_scale}
Nmn_sw_bp vbp en vbp_f vss nmos_slvt l=21n nfin=16 asej=11664e-18 adej=11664e-18 psej=918e-9 pdej=918e-9
Nmp_sw_bp vbp enb vbp_f vdd pmos_slvt l=21n nfin=16 asej=11664e-18 adej=11664e-18 psej=918e-9 pdej=918e-9
Rf_nb nb nb_f {200000*res_scale}
Cf_nb_h nb_f vdd {975f*cap_scale}
Cf_nb_l nb_f vss {2025f*cap_scale}
Nmn_sw_nb nb en nb_f vss nmos_slvt l=21n nfin=16 asej=11664e-18 adej=11664e-18 psej=918e-9 pdej=918e-9
Nmp_sw_nb nb enb nb_f vdd pmos_slvt l=21n nfin=16 asej=11664e-18 adej=11664e-18 psej=918e-9 pdej=918e-9
* ---- input pair: in-side follower, RC degeneration (a fixed Cdeg and three switched shares),
* reference-side common gate
Nmp_t1 s1 vbp vdd vdd pmos_slvt l=21n nfin=240 asej=174960e-18 adej=174960e-18 psej=13014e-9 pdej=13014e-9
Nmp_in vss in s1 vdd pmos_slvt l=21n nfin=320 asej=233280e-18 adej=233280e-18 psej=17334e-9 pdej=17334e-9
Rdeg s1 s2 {620*res_scale}
Cdeg s1 s2 {150f*cap_scale}
Cda1 s1 na1 {40f*cap_scale}
Nmn_sda na1 nd3 na2 vss nmos_slvt l=21n nfin=20 asej=14580e-18 adej=14580e-18 psej=1134e-9 pdej=1134e-9
Nmp_sda na1 a3 na2 vdd pmos_slvt l=21n nfin=20 asej=14580e-18 adej=14580e-18 psej=1134e-9 pdej=1134e-9
Rba1 na1 s1 {1e+06*res_scale}
Rba2 na2 s2 {1e+06*res_scale}
Cda2 na2 s2 {40f*cap_scale}
Cdb1 s1 nb1 {40f*cap_scale}
Nmn_sdb nb1 pk1b nb2 vss nmos_slvt l=21n nfin=20 asej=14580e-18 adej=14580e-18 psej=1134e-9 pdej=1134e-9
Nmp_sdb nb1 pk1 nb2 vdd pmos_slvt l=21n nfin=20 asej=14580e-18 adej=14580e-18 psej=1134e-9 pdej=1134e-9
Rbb1 nb1 s1 {1e+06*res_scale}
Rbb2 nb2 s2 {1e+06*res_scale}
Cdb2 nb2 s2 {40f*cap_scale}
Cdc1 s1 nc1 {80f*cap_scale}
Nmn_sdc nc1 nr0 nc2 vss nmos_slvt l=21n nfin=40 asej=29160e-18 adej=29160e-18 psej=2214e-9 pdej=2214e-9
Nmp_sdc nc1 o01 nc2 vdd pmos_slvt l=21n nfin=40 asej=29160e-18 adej=29160e-18 psej=2214e-9 pdej=2214e-9
Rbc1 nc1 s1 {1e+06*res_scale}
Rbc2 nc2 s2 {1e+06*res_scale}
Cdc2 nc2 s2 {80f*cap_scale}
Nmp_t2 s2 vbp_f vdd vdd pmos_slvt l=21n nfin=240 asej=174960e-18 adej=174960e-18 psej=13014e-9 pdej=13014e-9
Nmp_ref d2 vref s2 vdd pmos_slvt l=21n nfin=320 asej=233280e-18 adej=233280e-18 psej=17334e-9 pdej=17334e-9
* ---- d2: NMOS diode and the offset sink on the filtered vbn_f; NMOS mirror 1:4 to pp; PMOS
* low-voltage cascode mirror 1:2 into the load; a standing sink at x2 (class A)
Nmn_dio d2 d2 vss vss nmos_slvt l=21n nfin=80 asej=58320e-18 adej=58320e-18 psej=4374e-9 pdej=4374e-9
Nmn_off d2 vbn_f vss vss nmos_slvt l=21n nfin=200 asej=145800e-18 adej=145800e-18 psej=10854e-9 pdej=10854e-9
Nmn_mir pp d2 vss vss nmos_slvt l=21n nfin=320 asej=233280e-18 adej=233280e-18 psej=17334e-9 pdej=17334e-9
Nmp_pd x1 pp vdd vdd pmos_slvt l=21n nfin=480 asej=349920e-18 adej=349920e-18 psej=25974e-9 pdej=25974e-9
Nmp_pcd pp vpcx x1 vdd pmos_slvt l=21n nfin=480 asej=349920e-18 adej=349920e-18 psej=25974e-9 pdej=25974e-9
Nmp_out x2 pp vdd vdd pmos_slvt l=21n nfin=960 asej=699840e-18 adej=699840e-18 psej=51894e-9 pdej=51894e-9
Nmp_pco out vpcx x2 vdd pmos_slvt l=21n nfin=960 asej=699840e-18 adej=699840e-18 psej=51894e-9 pdej=51894e-9
Nmn_ks x2 nb_f vss vss nmos_slvt l=21n nfin=480 asej=349920e-18 adej=349920e-18 psej=25974e-9 pdej=25974e-9
* ---- load
Rload out vss {140*res_scale}
Cload out vss {40f*cap_scale}
* ---- code decode: pk1b = not pk1; nd3 = not (pk0 and pk1); nr0 = not (pk0 or pk1)
Nmp_ik1 pk1b pk1 vdd vdd pmos_slvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmn_ik1 pk1b pk1 vss vss nmos_slvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmp_nd0 nd3 pk0 vdd vdd pmos_slvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmp_nd1 nd3 pk1 vdd vdd pmos_slvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmn_nd0 nd3 pk0 ndm vss nmos_slvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmn_nd1 ndm pk1 vss vss nmos_slvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmp_nr0 nrm pk0 vdd vdd pmos_slvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmp_nr1 nr0 pk1 nrm vdd pmos_slvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmn_nr0 nr0 pk0 vss vss nmos_slvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmn_nr1 nr0 pk1 vss vss nmos_slvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmp_ia3 a3 nd3 vdd vdd pmos_slvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmn_ia3 a3 nd3 vss vss nmos_slvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmp_io01 o01 nr0 vdd vdd pmos_slvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmn_io01 o01 nr0 vss vss nmos_slvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
* ---- replica at 1/40 (input at vref, no degeneration capacitor), output rep; on the unfiltered
* vbp, nb, vbn and vpc
Nmp_t1_r s1_r vbp vdd vdd pmos_slvt l=21n nfin=6 asej=4374e-18 adej=4374e-18 psej=378e-9 pdej=378e-9
Nmp_in_r vss vref s1_r vdd pmos_slvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Rdeg_r s1_r s2_r {24800*res_scale}
Nmp_t2_r s2_r vbp vdd vdd pmos_slvt l=21n nfin=6 asej=4374e-18 adej=4374e-18 psej=378e-9 pdej=378e-9
Nmp_ref_r d2_r vref s2_r vdd pmos_slvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Nmn_dio_r d2_r d2_r vss vss nmos_slvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_off_r d2_r vbn vss vss nmos_slvt l=21n nfin=5 asej=3645e-18 adej=3645e-18 psej=324e-9 pdej=324e-9
Nmn_mir_r pp_r d2_r vss vss nmos_slvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Nmp_pd_r x1_r pp_r vdd vdd pmos_slvt l=21n nfin=12 asej=8748e-18 adej=8748e-18 psej=702e-9 pdej=702e-9
Nmp_pcd_r pp_r vpc x1_r vdd pmos_slvt l=21n nfin=12 asej=8748e-18 adej=8748e-18 psej=702e-9 pdej=702e-9
Nmp_out_r x2_r pp_r vdd vdd pmos_slvt l=21n nfin=24 asej=17496e-18 adej=17496e-18 psej=1350e-9 pdej=1350e-9
Nmp_pco_r rep vpc x2_r vdd pmos_slvt l=21n nfin=24 asej=17496e-18 adej=17496e-18 psej=1350e-9 pdej=1350e-9
Nmn_ks_r x2_r nb vss vss nmos_slvt l=21n nfin=12 asej=8748e-18 adej=8748e-18 psej=702e-9 pdej=702e-9
Rload_r rep vss {5600*res_scale}
* ---- common-mode loop: OTA (rep against vt) driving the replica's sink gate vbn
Nmp_ota_t ot vbp vdd vdd pmos_slvt l=21n nfin=24 asej=17496e-18 adej=17496e-18 psej=1350e-9 pdej=1350e-9
Nmp_ota_a oa rep ot vdd pmos_lvt l=21n nfin=32 asej=23328e-18 adej=23328e-18 psej=1782e-9 pdej=1782e-9
Nmp_ota_b vbn vt ot vdd pmos_lvt l=21n nfin=32 asej=23328e-18 adej=23328e-18 psej=1782e-9 pdej=1782e-9
Nmn_ota_d oa oa vss vss nmos_slvt l=21n nfin=32 asej=23328e-18 adej=23328e-18 psej=1782e-9 pdej=1782e-9
Nmn_ota_m vbn oa vss vss nmos_slvt l=21n nfin=32 asej=23328e-18 adej=23328e-18 psej=1782e-9 pdej=1782e-9
Ccm_h vbn vdd {179.2f*cap_scale}
Ccm_l vbn vss {380.8f*cap_scale}
* ---- wire loads: every inner net is a local net (in and out are ports: their nets are in rx)
Cw_a3 a3 vss {wire_local*cap_scale}
Cw_d2 d2 vss {wire_local*cap_scale}
Cw_d2_r d2_r vss {wire_local*cap_scale}
Cw_en en vss {wire_local*cap_scale}
Cw_enb enb vss {wire_local*cap_scale}
Cw_na1 na1 vss {wire_local*cap_scale}
Cw_na2 na2 vss {wire_local*cap_scale}
Cw_nb nb vss {wire_local*cap_scale}
Cw_nb1 nb1 vss {wire_local*cap_scale}
Cw_nb2 nb2 vss {wire_local*cap_scale}
Cw_nb_f nb_f vss {wire_local*cap_scale}
Cw_nc1 nc1 vss {wire_local*cap_scale}
Cw_nc2 nc2 vss {wire_local*cap_scale}
Cw_nd3 nd3 vss {wire_local*cap_scale}
Cw_ndm ndm vss {wire_local*cap_scale}
Cw_nr0 nr0 vss {wire_local*cap_scale}
Cw_nrm nrm vss {wire_local*cap_scale}
Cw_o01 o01 vss {wire_local*cap_scale}
Cw_oa oa vss {wire_local*cap_scale}
Cw_ot ot vss {wire_local*cap_scale}
Cw_pk1b pk1b vss {wire_local*cap_scale}
Cw_pp pp vss {wire_local*cap_scale}
Cw_pp_r pp_r vss {wire_local*cap_scale}
Cw_rb rb vss {wire_local*cap_scale}
Cw_rep rep vss {wire_local*cap_scale}
Cw_s1 s1 vss {wire_local*cap_scale}
Cw_s1_r s1_r vss {wire_local*cap_scale}
Cw_s2 s2 vss {wire_local*cap_scale}
Cw_s2_r s2_r vss {wire_local*cap_scale}
Cw_tm tm vss {wire_local*cap_scale}
Cw_vbn vbn vss {wire_local*cap_scale}
Cw_vbn_f vbn_f vss {wire_local*cap_scale}
Cw_vbp vbp vss {wire_local*cap_scale}
Cw_vbp_f vbp_f vss {wire_local*cap_scale}
Cw_vpc vpc vss {wire_local*cap_scale}
Cw_vpcx vpcx vss {wire_local*cap_scale}
Cw_vref vref vss {wire_local*cap_scale}
Cw_vt vt vss {wire_local*cap_scale}
Cw_x1 x1 vss {wire_local*cap_scale}
Cw_x1_r x1_r vss {wire_local*cap_scale}
Cw_x2 x2 vss {wire_local*cap_scale}
Cw_x2_r x2_r vss {wire_local*cap_scale}
.ends ctle
