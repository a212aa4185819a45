* ctle: receive continuous-time linear equaliser between the DRAM pad and the six slicers
*
* Function: a linear amplifier of the single-ended pad voltage with a shelf of high-frequency
*   boost: DC gain +1.93 dB and gain at 4 GHz 7.06 dB above DC at tt (the pad at 150 mV, reset
*   code 1), not inverting (a pad above a threshold gives slin above it, so q = 1 of a slicer
*   still means the pad is above that threshold, and a higher threshold code is still a higher
*   threshold in pad terms). Its output, slin in rx, is the slicer input of all six slicers. No
*   clock; no bias from outside (a constant-gm reference inside). Its output's level is held by a
*   slow level loop on its own output and input: at the data's mean slin = 1.2489 pad + 0.0534
*   vdd (resistor shares; the line through ctle v7's level at the pad's 150 mV at tt, ss and ff
*   within 0.1 mV), the same kind of ratio of vdd as the threshold ladder's taps
*   (analog/vladder.sp), so that the ladder's windows follow it over res_scale, vdd, process and
*   temperature, and the main path's own offsets under mismatch are held out with the rest. The
*   loop's time constant (about 0.85 us at tt, some 6,800 UI) holds the main sink still over the
*   data, so the slicers see the main path's own transfer about the data's mean (its held levels,
*   Results); at DC it follows each static pad level (a DC sweep gives its line, not the levels).
*   A 2-bit peaking code k = pk0 + 2*pk1 (0 .. 3) sets the boost's zero by switching shares of
*   the degeneration capacitance: 230, 190, 170, 150 fF at codes 0 .. 3 (times cap_scale), so the
*   zero 1/(2 pi Rdeg Cdeg) moves up with the code (1.12 .. 1.71 GHz at tt by that formula, as
*   ctle v4: Rdeg x Cdeg is v4's). The DC transfer, and so the ladder's centring, is the same at
*   every code (the switched capacitors carry no DC).
*   ctle v9 (2026-12-22): ctle v7's signal path (ctle v4's five times wider: fins and currents x
*   5, resistors / 5, capacitors x 5, for 1/5 of its output noise power; the main path's bias
*   gates behind filters), its main sink's gate set by the level loop instead of the 1/40
*   replica's loop, which now sets it during the start-up alone. ctle v7 (its main sink on the
*   replica's loop, whose offsets reached slin one for one: 11 of 20 mismatch seeds with a sub-eye
*   that no threshold code splits) and ctle v4 (the same topology at 1/5 of the width, 10.4 / 9.7 /
*   12.6 mV rms of noise) are described in docs/failures.md, "The receive equaliser under
*   mismatch" and "The noise of ctle v4", and docs/runs.md.
*
* Ports (direction, domain, swing):
*   in    in   -       0 .. 0.3 V    the DRAM pad after its 50 ohm termination (rx's Rterm); the
*                                    gate of Nmp_in (320 fins, about 15 fF) and the level loop's
*                                    Rsi_in (250.2 kohm): about 0.45 uA into the pad (11 uV on
*                                    the pad's 25 ohm at a line of 0 V, tt)
*   out   out  vdd_rx  0.04 .. 0.41 V  slin: the six slicers' inp (16-fin PMOS gates, 0.34 fF
*                                    each in reset, 1.0 fF evaluating) and the net's wire load
*                                    (both in rx); 140 ohm with 40 fF of its own at every code,
*                                    so that the slicers' kickback stays about 2.4 .. 3.9 mV peak
*                                    to peak (see Results); the level loop's 1 Mohm to so
*   pk0 pk1 in vdd_rx static CMOS    the peaking code (0 or vdd), code = pk0 + 2*pk1, reset code 1:
*                                    register outputs; each drives the gates of the decode
*                                    (1-fin NAND and NOR inputs, pk1 also an inverter's and the
*                                    20-fin PMOS of share b: 0.2 .. 1 fF by estimate); no DC current
*   vdd vss                          supply (vdd_rx in the lane) and ground
*
* Topology (one signal path, a level loop on it, a 1/40 replica of it for the start-up, a bias,
*   filters on the signal path's bias gates with a start-up bypass):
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
*     before the x 5: on ctle v7 the NMOS diode kept 119 uA at the bottom level at tt, 122 at ss,
*     and the bottom level's bandwidth at ss was 13.6 GHz, v4 10.9; ctle v9 holds the same bottom
*     level within 0.1 mV, Results).
*   level loop: two resistor networks of 187.5 kohm each (Thevenin), so = 0.6 out + 0.129 vdd
*     (Rso_out, Rso_vdd, Rso_vss) and si = 0.7493 in + 0.161 vdd (Rsi_in, Rsi_vdd, Rsi_vss), each
*     with 53.3 fF split to vdd and vss at its node's ratio of vdd (0.32), so that both settle with
*     10 ns alike and the data's swing reaches them about 60 times smaller at 1 GHz; a 5-transistor
*     OTA (tail Nmp_ol_t on vbp; lvt pair Nmp_ol_a on so, Nmp_ol_b on si; NMOS mirror Nmn_ol_d /
*     Nmn_ol_m with 1.65 kohm in each source, so that its balanced output sits at the main sink's
*     gate voltage at every corner) drives vbo, and vbo reaches the main sink's gate vbn_f through
*     Rf_bn (100 Mohm, 1 pF: the loop's dominant pole at 1.6 kHz). The loop holds so = si, that is
*     out = (0.7493 in + 0.032 vdd) / 0.6 = 1.2489 in + 0.0534 vdd. Its DC loop gain is about 118
*     (slin moved 1.322 mV for 1 mV in series with the OTA's si input against 1.333 ideal, scratch
*     run LG1) and its time constant 0.85 us without overshoot (a 2 mV step there, LS1). With data
*     it holds the line at the data's mean: the PAM4 levels' mean at the pad (146.8 mV at the
*     driver's levels of analog/vladder.sp at tt) against slin's mean; slin's levels about it are
*     the main path's own. Its input range: so and si from about 110 mV (the pad at 0 V) to 340
*     mV (300 mV), over which its DC line holds within 0.6 mV at tt (36.8 and 412.4 mV against
*     37.4 and 412.0 at the pad's 0 and 300 mV; SL1 a4). Under mismatch what
*     reaches slin is the OTA's offset over 0.6 (the pair of 128 fins and the mirror of 72, 1.3 and
*     1.8 mV a device) and the main path's gain about the mean (Results: 3.0 .. 4.9 mV rms).
*   start-up replica and its loop: the replica copies tails, pair, Rdeg, d2 chain, mirrors, sink
*     and load at 1/40 (Nmp_*_r, Nmn_*_r, Rdeg_r, Rload_r; no Cdeg), with its input at vref, so
*     its output rep is the main output for a pad at vref. A 5-transistor OTA (PMOS pair Nmp_ota_a
*     on rep, Nmp_ota_b on vt; NMOS mirror; tail Nmp_ota_t) sets vbn, the gate of the replica's
*     sink Nmn_off_r, so that rep = vt; Ccm (560 fF, split to vdd and vss) on vbn is the loop's
*     dominant pole. The replica and its loop run on the unfiltered vbp, nb and vbn. vbn reaches
*     the main sink's gate vbn_f through the start-up bypass alone (below): at power-up vbn_f
*     starts within a few mV of its corner's value, and the level loop takes over from there; its
*     offsets under mismatch (about 104 mV rms at slin in ctle v7, MS1) reach slin only until the
*     level loop has settled (microseconds).
*   filters (why: ctle v4 drove its main sink from its loop's vbn, so the main output carried 16
*     times the replica's current noise up to the loop's crossover, 79 % of its 10.4 mV at tt; and
*     its tails and standing sink from the bias, another 7 %): the main sink's gate vbn_f sits
*     behind 100 Mohm from the level loop's vbo (1 pF), the reference tail's gate vbp_f and the
*     standing sink's gate nb_f behind 2 Mohm from vbp and nb (2 and 3 pF: 4 and 6 us, 40 and 27
*     kHz): their noise reaches slin from below 0.1 MHz only, so the bias's, the loops' and the
*     filters' own stay out of the band from 10 MHz up (slin's noise 1.866 mV against ctle v7's
*     1.872 with its 200 kohm filters on the same deck, runs V9-1 and V7C; not budgeted device by
*     device on ctle v9). The 2 Mohm filters hold what the start-up leaves on them over the
*     lane's 30 ns (below) and pass the gates' leakage as 0.09 / 0.31 / 0.03 mV from vbp to vbp_f
*     at tt / ss / ff. The in-side tail Nmp_t1 stays on vbp: its noise goes mostly into Nmp_in's
*     source, to vss. Each filter capacitor is split to vdd and vss in the ratio of its node's DC
*     level (0.32, 0.628, 0.325 of vdd), so that a supply step charges it near its end at once.
*   start-up bypass: Ctm (50 fF from vdd) and Rtm (120 kohm to vss) make tm jump to vdd at
*     power-up and decay (6 ns at tt); two inverters give en (high) and enb (low) while tm is
*     above about half of vdd: en falls at 4.72 / 6.17 / 3.42 ns at tt / ss / ff (scratch runs
*     V7-S_start, every node at 0 V and the supplies at vdd from t = 0). While en is high,
*     transmission gates of 16 + 16 fins short Rf_bp and Rf_nb and join vbn_f to the replica's
*     vbn, so the main path's gates follow vbn, vbp and nb with the replica's loop closed through
*     them.
*     At every operating point (DC, AC, noise and every transient that starts from one) tm is at
*     vss, the gates are off and the filters are plain resistors. The bias nodes vbp and nb and
*     the replica loop's vbn carry the same split capacitors (ratios 0.628, 0.325, 0.32), and the
*     reference string is compensated (every segment's R x C the same, 2 ns), so vref, vt and vpc
*     start at their ratios of vdd: slin 0.96 / 0.82 / 0.03 mV from its operating point at the end
*     of the lane's 5 ns transient operating point at tt / ss / ff, 1.54 / 0.55 / 0.93 mV at 5 ns
*     and 2.05 / 1.13 / 1.45 mV at 30 ns (the lane's run is 30.5 ns) as the unfiltered nodes settle
*     and the filters hold (scratch run V9-S of docs/runs.md: ngspice's optran as
*     benches/lane_deck.py writes it, the pad at 150 mV behind the line's 50 ohm, no slicers; ctle
*     v7 on the same run: 0.91, 1.26, 0.13 mV at tt). The level loop moves vbn_f from the
*     replica's start with its 0.85 us.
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
*   the slicers in reset, scratch run V9-op; ss and ff in brackets):
*   vt, vpc, vref   217.0, 280.0, 144.9 mV (206.2, 266.0, 137.7; 227.9, 294.0, 152.1)
*   vbp, nb         444.4, 218.2 mV (416.8, 217.0; 470.5, 219.3); the reference 149 uA (158; 186)
*                   in Nmp_bref; vbp_f, nb_f 0.09, 0.02 mV above vbp, nb (0.31, 0.03; 0.02, 0.02)
*   s1, s2          386.6, 391.6 mV (372.0, 377.8; 397.6, 407.3); tail Nmp_t1 617 uA (654; 784);
*                   Nmp_ref 606 uA (641; 759)
*   d2              254.8 mV (248.5; 255.1): Nmn_dio 277 uA (241; 346), Nmn_off 329 uA (400; 413)
*   pp, x1, x2      437.0, 549.5, 511.3 mV (421.5, 524.0, 464.5; 463.9, 572.6, 535.5); Nmp_pd
*                   1192 uA (1030; 1508), Nmp_out 2510 uA (2286; 3147), of which Nmn_ks 906 uA
*                   (957; 1127)
*   out             224.6 mV (223.3; 226.3)
*   level loop      so, si 225.11, 225.15 mV (219.79, 219.51; 230.61, 230.79); vbo, vbn_f 217.13,
*                   217.02 mV (222.30, 222.14; 219.41, 219.32); the OTA's diode 218.2 mV (217.4;
*                   223.6); its tail 60 uA (64; 75)
*   start-up loop   rep, vbn 218.4, 217.1 mV (209.2, 222.4; 229.2, 219.3); its OTA's tail 58 uA
*                   (62; 73)
*   supply current  5.63 mA (5.30; 7.10)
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
* | Rf_bn                | level loop's filter     | 100 Mohm        | with Cf_bn the loop's dominant pole, 1.6 kHz:   | the main sink on vbn (ctle v7's start-up |
* |                      |                         |                 |   its time constant 0.85 us at a loop gain of   |   loop): the replica's offsets on slin one |
* |                      |                         |                 |   118 (LG1, LS1)                                |   for one (11 of 20 seeds unsplit, MC1)  |
* | Rf_bp, Rf_nb         | bias filters            | 2 Mohm          | with the capacitors 4 and 6 us: they hold their | 200 kohm (ctle v7's): slin 3.8 mV off at |
* |                      |                         |                 |   start-up values over the lane's 30 ns; 0.31   |   30 ns at tt as they settled beside     |
* |                      |                         |                 |   mV of leakage at ss                           |   Rf_bn; 10 Mohm: the homotopy run stopped |
* |                      |                         |                 |                                                 |   at ss (V9-S, HF1)                      |
* | Cf_bn (h + l)        | vbn_f's capacitor       | 1 pF, split     | 1 pF: the replica's loop (OTA, Ccm) charges it  | all three filters at 3 pF: slin 12 mV    |
* |                      |                         |   0.32 / 0.68   |   within the start-up                           |   from its end at 5 ns at ss (V7H-q1)    |
* | Cf_bp, Cf_nb (h + l) | vbp_f's, nb_f's         | 2, 3 pF, split  | the drain-gate coupling of Nmp_t2 and Nmn_ks    | 1 pF each (and the cascodes on vpc, 50 fF|
* |                      |   capacitors            |   0.628, 0.325  |   into them 2 and 3 times smaller than at 1 pF: |   of load, vpc at 0.36): the fitted step |
* |                      |                         |                 |   the characterisation's step 0.992 of DC       |   0.982 .. 0.985 of DC, the reset code's |
* |                      |                         |                 |                                                 |   sub-eyes 2.7 .. 3.8 mV lower (V7-P)    |
* | Nmn_sw_*, Nmp_sw_*   | bypass gates            | slvt, 16 + 16   | vbp_f, nb_f follow vbp, nb and vbn_f the        |                                          |
* |                      |                         |                 |   replica's vbn while en is high (V7-S_start);  |                                          |
* |                      |                         |                 |   off at every operating point                  |                                          |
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
* | Nmp_*_r, Nmn_*_r     | start-up replica        | 1/40 of each    | integer fins at 1/40; sets vbn_f only while en  | 1/80: fractional fins of the sink        |
* |                      |                         |                 |   is high, so its offsets do not reach slin     |                                          |
* |                      |                         |                 |   once the level loop has settled               |                                          |
* | Rdeg_r, Rload_r      | replica resistors       | 24.8 k, 5.6 k   | 40 times Rdeg and Rload                         |                                          |
* | Nmp_ota_*, Nmn_ota_* | start-up OTA            | lvt pair 32,    | 4 x v4's (58 uA at tt): the loop settles with   |                                          |
* |                      |                         |   slvt 24, 32   |   1.56 pF on vbn during the start-up            |                                          |
* | Ccm (h + l)          | its compensation        | 560 fF, split   | 4 x v4's 140 fF with the 4 x OTA: v4's loop     |                                          |
* |                      |                         |   0.32 / 0.68   |   dynamics                                      |                                          |
* | Rso_*, Rsi_*         | level loop's sense      | 187.5 kohm      | so = 0.6 out + 0.129 vdd, si = 0.7493 in +      | so = 0.75 out, no vdd share (scratch a1): |
* |                      |                         |   Thevenin each |   0.161 vdd: 1.2489 and 0.0534 vdd put ctle     |   at the pad's 0 V the OTA's pair left   |
* |                      |                         |                 |   v7's level at the pad's 150 mV at every       |   saturation, slin 6.8 mV off the line   |
* |                      |                         |                 |   corner (within 0.1 mV); 1 Mohm on slin        |                                          |
* | Cso, Csi (h + l)     | their capacitors        | 53.3 fF each,   | 10 ns alike on both, so that the data's swing   |                                          |
* |                      |                         |   split 0.32    |   reaches the OTA 60 times smaller at 1 GHz     |                                          |
* | Nmp_ol_a, Nmp_ol_b   | level loop's pair       | lvt, 128 fins   | 1.33 mV a device: with the mirror 3.0 .. 4.9    | 32 fins, mirror 18 (scratch a1): 8.9 ..  |
* |                      |                         |                 |   mV rms at slin (MC6)                          |   9.8 mV rms                             |
* | Nmn_ol_d, Nmn_ol_m   | its mirror              | slvt, 72 fins   | 1.77 mV a device; Rol_d, Rol_m 1.65 kohm lift   | 72 fins without Rol: the output 48 mV    |
* | Rol_d, Rol_m         | its source resistors    | 1.65 kohm       |   its balanced output to vbn_f's level and      |   below vbn_f's, slin 3.5 mV high (a2)   |
* |                      |                         |                 |   halve its share of the offset                 |                                          |
* | Nmp_ol_t             | its tail                | slvt, 24 fins   | 60 uA at tt on vbp (the start-up OTA's)         |                                          |
* | Nmp_ik1 .. Nmn_io01  | decode                  | slvt, 1 fin     | static gates                                    |                                          |
* | Cw_NET               | wire loads              | wire_local      | every inner net is a local net                  |                                          |
* The alternatives in the last column were simulated in scratch runs (build/v7 and build/scratch,
* not committed: the ctle bench's circuit or the equaliser alone with a candidate, docs/runs.md,
* "ctle v7, a quiet and wide receive equaliser (2026-12-21)" and "The receive equaliser's level
* loop (2026-12-22)"), except where a reason is given without a run.
*
* Results of ctle v9 (signoff sim signoff/ebb_quad.toml ctle --corner C --out build/sim/V9-1b_C,
*   deck benches/ctle.sp with its post script, 2026-12-22; runs V9-1b of docs/runs.md, "The
*   receive equaliser's level loop (2026-12-22)"), at the reset code 1; ctle v7 on the same deck
*   before its nodeset, and cells (V7C), in brackets:
*   | figure                         | tt                  | ss                  | ff                  |
*   |--------------------------------|---------------------|---------------------|---------------------|
*   | dc_gain_db (pad 150 mV)        | 1.93 (1.93)         | 1.21 (1.22)         | 2.06 (2.06)         |
*   | peaking_db (4 GHz against DC)  | 7.06 (7.06)         | 7.18 (7.18)         | 5.87 (5.87)         |
*   | held levels, pad 0/100/200/300 mV | 42.0, 162.4, 286.6, 402.3 | 55.0, 165.7, 279.9, 377.0 | 40.5, 163.0, 289.1, 410.1 |
*   | (ctle v7's, held)              | 42.0, 162.4, 286.7, 402.5 | 54.9, 165.7, 279.8, 377.0 | 40.4, 163.0, 289.2, 410.3 |
*   | rlm of those levels            | 0.964 (0.964)       | 0.905 (0.905)       | 0.982 (0.982)       |
*   | power_uw                       | 3939 (3897)         | 3522 (3479)         | 5216 (5160)         |
*   | rise_ps (10-90 %, pad 100 -> 200 mV) | 11.9 (11.9)   | 16.0 (16.1)         | 9.4 (9.4)           |
*   | kick_pp_mv (six slicers clocked) | 2.98 (2.98)       | 2.39 (2.38)         | 3.84 (3.85)         |
*   | noise_rms_mv (10 MHz .. 35 GHz)| 1.87 (1.87)         | 1.83 (1.83)         | 1.91 (1.92)         |
*   | fall / rise slew ratio (pad 300 <-> 0 mV) | 0.56 (0.56) | 0.57 (0.58)      | 0.54 (0.54)         |
*   The held levels: slin 1.5 ns into each level from the operating point at the pad's 150 mV
*   (the level loop settled there and held), as the slicers see it with data; ctle v7's DC sweep
*   gave 40.1, 162.0, 287.2, 403.4 mV at tt (its filters settled at each level), and v9's DC sweep
*   gives the level loop's line (36.8, 162.1, 287.2, 412.4 mV at tt), which no figure reads.
*   The level table (the bench's AC about the pad's 0, 150 and 300 mV at code 1, each about its
*   own DC operating point): DC gain (dB), peaking at 4 GHz against DC (dB), -3 dB bandwidth (GHz):
*   | pad    | tt                  | ss                  | ff                  |
*   |--------|---------------------|---------------------|---------------------|
*   | 0 mV   | +1.09, 6.17, 16.6   | -0.01, 5.89, 12.2   | +1.33, 5.30, 22.1   |
*   | 150 mV | +1.93, 7.06, 26.8   | +1.21, 7.18, 19.0   | +2.06, 5.87, 35.7   |
*   | 300 mV | -0.11, 6.87, 26.8   | -4.33, 7.11, 20.0   | +0.96, 5.79, 36.1   |
*   | spread | peaking 0.89 dB     | 1.29 dB             | 0.57 dB             |
*   At 0 and 300 mV that operating point is not the one that the data's mean holds: the level loop
*   has moved the main sink to put slin on its line there (at ss slin 36.6 mV at the pad's 0 mV
*   against 55.0 mV held), so the bottom level's d2 diode carries less current and the top
*   level's output stack more than with data; ctle v7's table, whose loop held the sink at every
*   level, read +0.36, 6.33, 13.6 and -2.16, 7.07, 19.5 at ss. The small-signal response about
*   the held bottom and top levels is not measured (signoff/pending, ctle_level_table); the
*   model's level steps are taken about them (model/ctle_levels.py, from the pad's 150 mV).
*   Each peaking code (peaking at 4 GHz against DC, dB): code 0 / 1 / 2 / 3 at tt 7.84 / 7.06 /
*   6.57 / 6.00, ss 7.72 / 7.18 / 6.83 / 6.40, ff 6.81 / 5.87 / 5.31 / 4.69 (v4: 7.43 / 6.60 /
*   6.10 / 5.51 at tt). The held levels are those of code 1 at every code within 0.20 .. 0.33 mV
*   (tt), 0.20 .. 0.23 (ss), 0.37 .. 0.44 (ff) at 1 ns holds (the characterisation's check,
*   run CH11; ctle_kK_dc_vs_reset_mv).
*   Noise: slin's noise from the bench's .noise (every source of the bench) over 10 MHz .. 35 GHz:
*   1.87 / 1.83 / 1.91 mV rms at tt / ss / ff at code 1; at every code the characterisation's
*   own .noise gives 1.865 .. 1.867 (tt), 1.822 .. 1.833 (ss), 1.912 .. 1.913 mV (ff) (run CH11).
*   The level loop's and the filters' noise lies below 0.1 MHz; ctle v7's budget device by device
*   at tt (V7-N_tt, 1.862 mV: the main path 96.9 % of the power, Nmn_off 26.5 %, Nmn_dio 19.3,
*   Nmp_t2 16.8; the slicers, line and termination 1.4 %) was not made again on v9.
*   The step: the model's characterisation fits it at every code against the held static curve
*   (CH11: the fitted step ends at 0.997 .. 0.998 (tt), 0.999 .. 1.000 (ss), 0.996 (ff); ctle
*   v7's against its DC sweep 0.989 .. 0.993, V7-P4).
*   The model's linear ceiling (model/eye.py linear_ceiling, level 2/3, the best de-emphasis;
*   smallest sub-eye's height mV / width UI) at codes 0 / 1 / 2 / 3 on CH11's parameter files,
*   against ctle v7's committed ones (V7-L7):
*   tt 71.1/0.489, 76.5/0.511, 75.7/0.516, 74.5/0.507 against 68.8/0.452, 74.3/0.512, 73.5/0.519, 72.5/0.502
*   ss 51.3/0.267, 59.9/0.359, 62.7/0.391, 65.0/0.385 against 50.9/0.261, 59.1/0.345, 61.0/0.394, 63.4/0.388
*   ff 76.5/0.588, 75.2/0.558, 74.7/0.527, 62.7/0.519 against 74.6/0.584, 73.0/0.553, 73.1/0.527, 61.8/0.483
*   (run V9-L): the same main path, read through the held static curve and its step.
*   Over the 48 skewed corners (V9-sweep, CE13's sweep): all 48 measured (2 of them, at tt,
*   res_scale 1.2, 0 C, 0.735 V, on the bench with its nodeset of the level loop, without which
*   their held levels' operating point failed; the other 46 without it, which moved no figure of
*   tt, ss, ff beyond 1e-3 of itself, V9-1b); slin at the pad's 150 mV 222.4 .. 227.2 mV (ctle
*   v7 222.2 .. 229.2, V7-sweep2); the held levels 30.4 .. 68.2, 158.1 .. 172.9, 272.0 .. 292.0,
*   345.6 .. 420.6 mV; noise 1.49 .. 2.45 mV (none above 3); peaking at code 1 4.77 .. 9.11 dB
*   (above 8 at 9 runs, all at res_scale 1.2); the largest AC gain over DC at any code 9.89 dB;
*   RLM of the held levels 0.795 .. 0.989; power 2814 .. 6638 uW (above 4000 at 30); kick 2.14 ..
*   4.05 mV; the bottom level's bandwidth at its own operating point 12.2 .. 22.1 GHz.
*   Under the specification's mismatch (the mismatch bench's equaliser part, every device drawn,
*   20 fixed seeds at tt, run MC6 of docs/runs.md): 0 of 20 seeds with a sub-eye that no
*   threshold code splits; the smallest margin 55.7 mV (seed s12) against the copy without
*   mismatch's 56.6 mV; the levels' sigma 4.9, 3.5, 3.0, 3.1 mV and the largest move of a level
*   10.9 mV (ctle v7: 11 of 20, 85 .. 109 mV rms, MC1).
*   Not met: the power at ff (5.22 mW against the project's 4 mW; tt 3.94, ss 3.52): the load's
*   current (slin's 226 mV over 112 ohm at ff, 2.0 mA) and the class-A sink at the bottom level
*   (1.1 mA, 1.7 mA with the mirror's share) are what a 4 mV kickback and a 13 GHz bottom level
*   cost here, and the level loop's OTA 75 uA; the levels' RLM at ss (0.905 held, v4 0.920 on its
*   DC sweep): the output stack's headroom with 3.3 mA in it at the top level; a large fall still
*   slews at 0.54 .. 0.57 of the rise (v4 0.42 .. 0.46): the output's only pull-down is Rload
*   once the chain's current reaches zero; the model's sub-eyes at tt and ff against ctle v4's
*   (above); the level table about the held levels (above).
* Cost of the bench: 64.4 / 59.9 / 79.5 CPU-s at tt / ss / ff (V9-1, three at once beside three
*   characterisations, load about 6), against ctle v7 on the deck before its held levels' run
*   71.7 / 58.8 / 72.0 (V7-2, load about 6).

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
Rf_bn vbo vbn_f {100e6*res_scale}
Cf_bn_h vbn_f vdd {320f*cap_scale}
Cf_bn_l vbn_f vss {680f*cap_scale}
Nmn_sw_bn vbn en vbn_f vss nmos_slvt l=21n nfin=16 asej=11664e-18 adej=11664e-18 psej=918e-9 pdej=918e-9
Nmp_sw_bn vbn enb vbn_f vdd pmos_slvt l=21n nfin=16 asej=11664e-18 adej=11664e-18 psej=918e-9 pdej=918e-9
Rf_bp vbp vbp_f {2e6*res_scale}
Cf_bp_h vbp_f vdd {1256f*cap_scale}
Cf_bp_l vbp_f vss {744f*cap_scale}
Nmn_sw_bp vbp en vbp_f vss nmos_slvt l=21n nfin=16 asej=11664e-18 adej=11664e-18 psej=918e-9 pdej=918e-9
Nmp_sw_bp vbp enb vbp_f vdd pmos_slvt l=21n nfin=16 asej=11664e-18 adej=11664e-18 psej=918e-9 pdej=918e-9
Rf_nb nb nb_f {2e6*res_scale}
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
* ---- level loop: so = 0.6 out + 0.129 vdd and si = 0.7493 in + 0.161 vdd (resistor shares, 187.5 kohm
* each, 10 ns with their split capacitors); the OTA holds so = si through vbo, Rf_bn and the main
* sink's gate vbn_f, so that out = 1.2489 in + 0.0534 vdd at the data's mean
Rso_out out so {312.5e3*res_scale}
Rso_vdd vdd so {1.453e6*res_scale}
Rso_vss so vss {691.9e3*res_scale}
Cso_h so vdd {17.1f*cap_scale}
Cso_l so vss {36.2f*cap_scale}
Rsi_in in si {250.2e3*res_scale}
Rsi_vdd vdd si {1.164e6*res_scale}
Rsi_vss si vss {2.092e6*res_scale}
Csi_h si vdd {17.1f*cap_scale}
Csi_l si vss {36.2f*cap_scale}
Nmp_ol_t olt vbp vdd vdd pmos_slvt l=21n nfin=24 asej=17496e-18 adej=17496e-18 psej=1350e-9 pdej=1350e-9
Nmp_ol_a old so olt vdd pmos_lvt l=21n nfin=128 asej=93312e-18 adej=93312e-18 psej=6966e-9 pdej=6966e-9
Nmp_ol_b vbo si olt vdd pmos_lvt l=21n nfin=128 asej=93312e-18 adej=93312e-18 psej=6966e-9 pdej=6966e-9
Nmn_ol_d old old olds vss nmos_slvt l=21n nfin=72 asej=52488e-18 adej=52488e-18 psej=3942e-9 pdej=3942e-9
Nmn_ol_m vbo old olms vss nmos_slvt l=21n nfin=72 asej=52488e-18 adej=52488e-18 psej=3942e-9 pdej=3942e-9
Rol_d olds vss {1650*res_scale}
Rol_m olms vss {1650*res_scale}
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
Cw_old old vss {wire_local*cap_scale}
Cw_olds olds vss {wire_local*cap_scale}
Cw_olms olms vss {wire_local*cap_scale}
Cw_olt olt vss {wire_local*cap_scale}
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
Cw_si si vss {wire_local*cap_scale}
Cw_so so vss {wire_local*cap_scale}
Cw_tm tm vss {wire_local*cap_scale}
Cw_vbn vbn vss {wire_local*cap_scale}
Cw_vbn_f vbn_f vss {wire_local*cap_scale}
Cw_vbo vbo vss {wire_local*cap_scale}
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
