* pi: WCK path bench. wckbuf + pi + ckdrv loaded by the six slicers' clock inputs; all 64 codes
* in one transient, the code stepped live 0, 1, ..., 63 and back to 0.
*
* Sources (docs/conventions.md, "Bench sources"): 4 GHz quadrature WCK, 0..vdd trapezoids of
* 25 ps edges behind 100 ohm; wq lags wi by 62.5 ps, wib and wqb are their complements. The
* interpolator's bias is a current {25u/res_scale} from the WCK supply.
* Code: the training changes the PI code live through its register, so here the code bits
* s0 s1 t0..t15 (mapping of docs/conventions.md, "Codes") are 0..vdd trapezoids of 25 ps edges
* behind 100 ohm, each a PULSE with a count of pulses, and one transient steps the code through
* 0, 1, ..., 63 and back to 0. Code 0 holds from t = 0 to T_1 = pi_t1 (start-up), then code n of
* the sequence from T_n (the 50 % points of its bits' edges) to T_(n+1): pi_short for most codes,
* pi_long for a code that enters a quadrant (16, 32, 48 and the final 0), since a change of
* quadrant moves every unit and the input multiplexers and settles slower. A quadrant of codes
* 16q .. 16q+15 is thus one block of pi_block = pi_long + 15*pi_short (T_0 = pi_t0 stands for
* the start of a first block):
*   t_j (j = 0..14) high over codes 16q+j+1 .. 16q+15 of each quadrant q: four pulses, period pi_block
*   s0 high over codes 16..31 and 48..63: two pulses, period 2*pi_block;  s1 high over 32..63: one pulse
*   t15 is never high for codes 0..63: a 0 V source behind the same 100 ohm.
* Timing: pi_short = 2 WCK periods + 1 LSB (503.906 ps), pi_long = 6 periods + 1 LSB
* (1503.906 ps): a dwell one LSB longer than whole periods keeps each change at the same place
* against ck, which moves one LSB a code; pi_t1 = 3.8 ns puts it about 180 ps before the new
* code's first rising edge of ck (about 70 ps after the old code's last one). End:
* pi_t1 + 60*pi_short + 4*pi_long = 40.05 ns.
* Results (signoff sim signoff/ebb_quad.toml pi --corner C --at wire_wck_scale=W, 2026-12-20,
* runs Q21 .. Q26 of docs/runs.md, "A cheaper load for the WCK path's decks", this netlist
* through a trial configuration): dnl_lsb (wire_wck_scale 1 / 2) tt 0.283336 / 0.310385, ss
* 0.560981 / 0.555400, ff 0.243859 / 0.262340; nonmonotonic_steps 0 everywhere. Against the
* whole slicers of the deck before (Q1 .. Q6, 2026-12-20: tt 0.28328 / 0.31023, ss 0.56112 /
* 0.55536, ff 0.24395 / 0.26259, those of C3P26 .. C3P30 to the digit): dnl_lsb within 0.00025
* LSB, every step within 0.0006 LSB, every code's delay within 0.014 ps (ck 0.007 to 0.012 ps
* earlier) and settle_check_lsb within 0.0005 at all six. At tt: worst steps into codes 15, 31,
* 47 and 63, equal within 1e-5 LSB (worst_step names 14, 30 or 62 by that hair), inl_lsb 0.690,
* steps 2.80 to 4.40 ps, delay wi to ck at code 0 115.2 ps (121.4 ps at 2x), 323 uW from the WCK
* supply; 24,115 time points (as before), 74,163 Newton iterations (78,195 with the whole
* slicers); 252 CPU-s against 359 (Q21 against Q1, load average 5 to 7).
* Settling at tt (steps of 2 ps, kit cells on q and qb; decks and runs in build/pibench/, not
* committed; signoff sim build/pibench/pibench.toml pi_settle | pi_phase | pi_quad | pi_static
* --corner tt):
*   start-up: code 0 from t = 0 is within 0.04 ps of its final delay by 2.5 ns (read at 2.73 ns).
*   at ss with wire_wck_scale = 2 the first cut's start-up of 2.8 ns left code 0 0.28 LSB from
*   settled (pi_post.py refused it), so the first change is at 3.8 ns, four periods later.
*   one-code step inside a quadrant: the error of ck's delay falls about 2.8 times a WCK period
*   (ckdrv's AC coupling); at the first edge after the change it is up to 0.46 ps, and its
*   size depends on where in the period the code changes: 0.44 ps for a change 24 ps after a
*   ck edge, -0.46 ps for one 122 ps before the next, 0.02 ps for one 177 ps before the next.
*   change of quadrant: larger and slower; 63 -> 0 with the change 35 ps before a ck edge:
*   1.3 ps after 600 ps, 0.2 ps after 1.1 ns, 0.07 ps after 1.35 ns.
*   this schedule: each dwell's delay is read in its last period, 430 ps after a short change
*   and 1430 ps after a long one. The period before had still moved by up to 0.29 ps (0.075 LSB,
*   codes 14 and 15 of each quadrant) in the short dwells and 0.026 ps in the long ones; against
*   runs of one code held 4 ns (pi_static) the delays read here are 0.19 to 0.20 ps early at
*   codes 14, 15, 31, 47, 63 and within 0.025 ps at codes 0, 16, 32, 48, so a step between two
*   short dwells reads within 0.003 LSB (14 -> 15: 0.711 against 0.714 LSB) and a step into a
*   quadrant 0.047 to 0.050 LSB high (15 -> 16: 1.015 against 0.965 LSB). benches/pi_post.py
*   prints the moves (settle_check_lsb, settle_step_lsb) and fails beyond 0.25 LSB.
* Loads: as in analog/rx.sp, the 4 GHz nets between wckbuf, pi and ckdrv carry clock-net wire
* loads of the WCK path {wire_clk*cap_scale*wire_wck_scale}; ck and ckb each carry a clock-net
* wire segment {wire_clk*cap_scale} between the clock driver and the slicers, and three slicer
* clock inputs on each, as in rx: slicers 0..2 on ck, 3..5 on ckb, on their own supply. ck
* reaches a slicer (analog/slicer.sp) only at the gates of its clock inverter (Nmp_ckinv,
* Nmn_ckinv, 6 + 6 fins), whose output ckn drives the tail switch (16 fins) and the four resets
* (2 fins each). Each slicer stands here as slicer_ck: that inverter as transistors (the
* slicer's own lines, which tests/test_pi_measure.py holds equal), ckn on the slicer's clock
* wire Cw_ckn {wire_clk*cap_scale} and on c_ckn, the capacitance that a deciding slicer's tail
* and reset gates present to ckn: the charge into ckn over its swing from the middle of its low
* plateau to the middle of its high one, over that swing, less the wire: 1.325 fF at tt, 1.173
* fF at ss, 1.574 fF at ff (not scaled by cap_scale: device capacitance), picked by the corner's
* supply. Measured (runs Q7 .. Q9; deck build/piload/ckn_cap.sp, not committed: signoff sim
* build/piload/piload.toml ckn_cap --corner C) on a whole slicer deciding every cycle as the
* slicers of the deck before did (inp 160 mV behind 25 ohm, inn 140 mV behind 1 kohm, q and qb
* on 0.53 fF), its inverter feeding ckn through a 0 V source, ck a 4 GHz 0..vdd trapezoid of
* 25 ps edges behind 100 ohm: 1.6268 fC over a swing of 0.6996 V at tt, 1.5075 fC over 0.6633
* V at ss, 1.8177 fC over 0.7349 V at ff; the swing back down took the same charge within
* 0.01 %, and so did the next period. That slicer decided q = 0 every cycle at tt and ff and
* q = 1 at ss (Q30), so these inputs do not set the sign of its decision (the kickback on inn
* behind 1 kohm without the selector's 500 fF is the likely cause, not checked); the slicer is
* symmetric, so its ckn load does not depend on the side that wins (reasoned). In the same runs
* slicer_ck on an equal source took the whole slicer's charge from ck within 0.1 % at every
* corner, crossed vdd/2 on ck at the same instant (within 0.01 ps) and on ckn within 0.7 ps. A
* slicer's kickback reaches ck only through its clock inverter's gates, which stay
* transistors; its decision, held the same every cycle with these inputs, loads nothing that
* this bench reads.
* Why: ngspice's time here is mostly device loading and every time point sits at the largest
* step, so a run costs about in proportion to its devices. The six whole slicers were 126 of the
* deck's 354 transistors (and the q, qb nets carried c_qload = 0.53 fF each, a kit cell's input,
* in place of the twelve kit cells before: C3P5, C3P12 of docs/runs.md); with their clock inputs
* the deck holds 240 (wckbuf 7, pi 205, ckdrv 16, the six clock inverters 12). Tried and not
* kept: a capacitance on ck for each clock input (0.7113 fF at tt, the charge that the clock
* input took from ck over a swing, Q7), run Q27 at tt: 211 against 252 CPU-s (73,418
* iterations), but ck 0.81 to 0.83 ps later at every code, steps up to 0.0098 LSB off and
* dnl_lsb 0.28882 against 0.28328, beyond the bounds kept here (0.002 LSB on dnl_lsb, 0.003 LSB
* a step, 0.05 ps a delay): the clock input takes its charge unevenly over ck's edge (its
* gate-drain part as ckn switches), which a linear capacitance of the same charge does not
* (reasoned, not measured).
* Run: one transient to 40.05 ns, steps of at most a WCK period / 64 (3.90625 ps), KLU; the operating point is found with
* ck low and ckb high (.ic), released at t = 0, as with the whole slicers (whose StrongARMs did
* not converge with ck at mid-rail), so that the start-up and the reading of code 0 are theirs.
* The deck writes the raw time points (no linearize) of wi, ck, ckb, the code bits s0 s1 t0 t7
* t14 and the WCK supply current into pi_wave.txt, and `rusage all` writes ngspice's counts into
* the log (the post script prints the time points and iterations); the deck prints no figure of
* its own.
* Step (2026-12-20, runs PT1, PT2 of docs/runs.md, "Cost of CI, fourth cut (2026-12-20)"): a WCK
*   period / 64 = 3.90625 ps, so that every period's time points fall on the same phases (a step
*   that does not divide the period reads alternate periods on other points, runs PC2 of "Cheaper
*   PI runs (2026-12-20)"), with ck's and wi's crossings read on the cubic through the four
*   points about each (the post script's CROSSING). Against this deck at 2 ps read on the
*   straight line (PC15 at tt, PC10 at ss): every step within 0.036 LSB (0.14 ps, step 23, the
*   entry into code 7 of quadrant 1) at tt and 0.013 LSB at ss, dnl_lsb 0.2793 against 0.2833
*   and 0.5482 against 0.5610, every code's delay within 0.10 +- 0.07 ps and 0.05 +- 0.03 ps;
*   14,516 time points and 46,838 / 45,318 iterations against about 24,000 and 74,163 / 72,640,
*   119 CPU-s a run against about 245. The 0.005 LSB bound that the runs below were held to is
*   given up for this cost (six runs a CI run, about 12 CPU-minutes less); the row's limit is 1 LSB.
*   Not run against a 2 ps reference: ff and wire_wck_scale = 2.
* Step before 2026-12-20: 2 ps, as before the capacitors. The points are bound by the largest step (73 % of them
* at 2 ps) and by the four WCK sources' 8 corners a period, after each of which ngspice cuts the
* step to a tenth. Larger steps, run with the capacitors and held against the 2 ps runs (dnl_lsb
* within 0.01 LSB, every step within 0.05 LSB): 3 ps took 17,136 time points against 24,115 and
* 57,803 Newton iterations against 78,195 at tt (C3P6, C3P5), but at ss the steps into codes 15,
* 31, 47 and 63 (dnl_lsb's worst) read 0.016 LSB larger, dnl_lsb 0.545 against 0.561 (C3P15
* against C3P1); 2.5 ps (20,230 points, 14 to 15 % fewer iterations) moved dnl_lsb by -0.0085
* at ss and by -0.0112 at ff with wire_wck_scale = 2 (0.2515 against 0.2626, C3P23 against
* C3P4). About half of such a move is the post script's linear reading of ck's crossing between
* points 3 ps apart (a cubic reading of the same points moved dnl_lsb at ss by 0.007, not 0.016).
* reltol 2e-3 at 2 ps saved 2 % of the iterations (C3P7) and is not used.
* Tried for a cheaper run and not kept (runs PC10 .. PC24 of docs/runs.md, "Cheaper PI runs
* (2026-12-20)", each held against this deck at 2 ps, PC15 at tt and PC10 at ss, which read
* Z7's figures to the digit; bound: every step within 0.005 LSB): ck's crossings read on the
* cubic through four points (ebbquad/pi_measure.py, crossings, method "cubic"; the post script
* keeps the straight line, CROSSING) at 3 ps: every step within 0.0070 LSB at ss (the straight
* line 0.0154), 0.0176 LSB at tt (step 23; the straight line 0.0315), 52,995 and 54,450
* iterations against 72,640 and 74,163 (PC11, PC16); at 4 ps, 0.0147 LSB at ss (43,903
* iterations, PC14); at 2.5 ps, 0.0139 LSB at tt and 0.0050 at ss (the straight line 0.0107 and
* 0.0082; 63,878 iterations at tt, PC23, PC24). The sources as B sources of the time alone (pwl, no breakpoints, as the
* mismatch bench's) at 2 ps: 20,034 time points and 62,305 iterations at tt, but every step
* within 0.0099 LSB only and dnl_lsb 0.289877 against 0.283336 (PC19). At 2 ps the cubic and
* the straight line read every step within 0.0051 LSB of each other (PC15, PC10). Not run at ff
* or with wire_wck_scale = 2 (the tt and ss runs were over the bound already).
* Measurement: benches/pi_post.py (the bench's post script, ebbquad/pi_measure.py) checks that
* the data reach the transient's end and fits the schedule to the code bits' edges (each within
* 3 ps), takes per dwell the rising edges of ck (vdd/2) in its last WCK period, their mean delay
* from wi's previous rising edge (vdd/2), the 64 steps between codes (63 -> 0 the last, from the
* code-63 dwell to the final code-0 dwell, wrapped into half a WCK period either way), and
* prints dnl_lsb (largest |step/LSB - 1|, LSB = the measured wi period / 64 = 3.906 ps, which
* is the mean step whenever the 64 steps wind the phase once), nonmonotonic_steps (steps <= 0)
* and phase figures.

.param vdd=0.7 res_scale=1 cap_scale=1 wire_local=0.15f wire_clk=1f wire_wck_scale=1
* code schedule (benches/pi_post.py fits it to the code bits themselves)
.param pi_t1=3.8n pi_short=503.90625p pi_long=1503.90625p pi_edge=25p
.param pi_block={pi_long+15*pi_short} pi_t0={pi_t1-pi_long}
* load of each slicer's ckn besides its wire: measured per corner, told apart by vdd (0.665 V at
* ss, 0.7 V at tt, 0.735 V at ff; the header's Loads)
.param c_ckn={vdd < 0.6825 ? 1.173f : (vdd > 0.7175 ? 1.574f : 1.325f)}

* supplies: WCK path (wckbuf, pi, ckdrv) on its own source for its power
Vdd_wck vddw 0 {vdd}

* 4 GHz quadrature WCK behind 100 ohm
Vwi swi 0 PULSE(0 {vdd} 100p 25p 25p 100p 250p)
Vwib swib 0 PULSE({vdd} 0 100p 25p 25p 100p 250p)
Vwq swq 0 PULSE(0 {vdd} 162.5p 25p 25p 100p 250p)
Vwqb swqb 0 PULSE({vdd} 0 162.5p 25p 25p 100p 250p)
Rs_wi swi wi 100
Rs_wib swib wib 100
Rs_wq swq wq 100
Rs_wqb swqb wqb 100

* PI code bits, stepped live: quadrant on s1 s0, units on t0..t(k-1), each behind 100 ohm
Vs0 ss0 0 PULSE(0 {vdd} {pi_t0+pi_block-pi_edge/2} {pi_edge} {pi_edge} {pi_block-pi_edge} {2*pi_block} 2)
Vs1 ss1 0 PULSE(0 {vdd} {pi_t0+2*pi_block-pi_edge/2} {pi_edge} {pi_edge} {2*pi_block-pi_edge} {4*pi_block} 1)
Vt0 st0 0 PULSE(0 {vdd} {pi_t1+0*pi_short-pi_edge/2} {pi_edge} {pi_edge} {15*pi_short-pi_edge} {pi_block} 4)
Vt1 st1 0 PULSE(0 {vdd} {pi_t1+1*pi_short-pi_edge/2} {pi_edge} {pi_edge} {14*pi_short-pi_edge} {pi_block} 4)
Vt2 st2 0 PULSE(0 {vdd} {pi_t1+2*pi_short-pi_edge/2} {pi_edge} {pi_edge} {13*pi_short-pi_edge} {pi_block} 4)
Vt3 st3 0 PULSE(0 {vdd} {pi_t1+3*pi_short-pi_edge/2} {pi_edge} {pi_edge} {12*pi_short-pi_edge} {pi_block} 4)
Vt4 st4 0 PULSE(0 {vdd} {pi_t1+4*pi_short-pi_edge/2} {pi_edge} {pi_edge} {11*pi_short-pi_edge} {pi_block} 4)
Vt5 st5 0 PULSE(0 {vdd} {pi_t1+5*pi_short-pi_edge/2} {pi_edge} {pi_edge} {10*pi_short-pi_edge} {pi_block} 4)
Vt6 st6 0 PULSE(0 {vdd} {pi_t1+6*pi_short-pi_edge/2} {pi_edge} {pi_edge} {9*pi_short-pi_edge} {pi_block} 4)
Vt7 st7 0 PULSE(0 {vdd} {pi_t1+7*pi_short-pi_edge/2} {pi_edge} {pi_edge} {8*pi_short-pi_edge} {pi_block} 4)
Vt8 st8 0 PULSE(0 {vdd} {pi_t1+8*pi_short-pi_edge/2} {pi_edge} {pi_edge} {7*pi_short-pi_edge} {pi_block} 4)
Vt9 st9 0 PULSE(0 {vdd} {pi_t1+9*pi_short-pi_edge/2} {pi_edge} {pi_edge} {6*pi_short-pi_edge} {pi_block} 4)
Vt10 st10 0 PULSE(0 {vdd} {pi_t1+10*pi_short-pi_edge/2} {pi_edge} {pi_edge} {5*pi_short-pi_edge} {pi_block} 4)
Vt11 st11 0 PULSE(0 {vdd} {pi_t1+11*pi_short-pi_edge/2} {pi_edge} {pi_edge} {4*pi_short-pi_edge} {pi_block} 4)
Vt12 st12 0 PULSE(0 {vdd} {pi_t1+12*pi_short-pi_edge/2} {pi_edge} {pi_edge} {3*pi_short-pi_edge} {pi_block} 4)
Vt13 st13 0 PULSE(0 {vdd} {pi_t1+13*pi_short-pi_edge/2} {pi_edge} {pi_edge} {2*pi_short-pi_edge} {pi_block} 4)
Vt14 st14 0 PULSE(0 {vdd} {pi_t1+14*pi_short-pi_edge/2} {pi_edge} {pi_edge} {1*pi_short-pi_edge} {pi_block} 4)
Vt15 st15 0 0
Rs_s0 ss0 s0 100
Rs_s1 ss1 s1 100
Rs_t0 st0 t0 100
Rs_t1 st1 t1 100
Rs_t2 st2 t2 100
Rs_t3 st3 t3 100
Rs_t4 st4 t4 100
Rs_t5 st5 t5 100
Rs_t6 st6 t6 100
Rs_t7 st7 t7 100
Rs_t8 st8 t8 100
Rs_t9 st9 t9 100
Rs_t10 st10 t10 100
Rs_t11 st11 t11 100
Rs_t12 st12 t12 100
Rs_t13 st13 t13 100
Rs_t14 st14 t14 100
Rs_t15 st15 t15 100

* interpolator bias from outside the IP
Ib_pi vddw ibias {25u/res_scale}

* the WCK path
Xwck wi wib wq wqb oi oib oq oqb vddw 0 wckbuf
Xpi oi oib oq oqb s0 s1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ibias pio_p pio_n vddw 0 pi
Xckd pio_p pio_n ck ckb vddw 0 ckdrv
* wire loads of the nets between blocks
Cw_oi oi 0 {wire_clk*cap_scale*wire_wck_scale}
Cw_oib oib 0 {wire_clk*cap_scale*wire_wck_scale}
Cw_oq oq 0 {wire_clk*cap_scale*wire_wck_scale}
Cw_oqb oqb 0 {wire_clk*cap_scale*wire_wck_scale}
Cw_pio_p pio_p 0 {wire_clk*cap_scale*wire_wck_scale}
Cw_pio_n pio_n 0 {wire_clk*cap_scale*wire_wck_scale}
* clock-net segment from the clock driver to the slicers
Cw_ck ck 0 {wire_clk*cap_scale}
Cw_ckb ckb 0 {wire_clk*cap_scale}
* the six slicers' clock inputs, three on ck and three on ckb, on the slicers' own supply: each
* slicer's clock inverter as transistors, its output ckn loaded by the slicer's clock wire and
* the measured capacitance of the tail and reset gates (the header's Loads)
Vdd_rx vddr 0 {vdd}
Xsl0 ck vddr 0 slicer_ck
Xsl1 ck vddr 0 slicer_ck
Xsl2 ck vddr 0 slicer_ck
Xsl3 ckb vddr 0 slicer_ck
Xsl4 ckb vddr 0 slicer_ck
Xsl5 ckb vddr 0 slicer_ck
* The clock driver is AC-coupled, so its DC solution has ck and ckb at mid-rail; the operating
* point is found with ck low and ckb high, released at t = 0 (settled long before the first
* change), as with the whole slicers, whose StrongARMs did not converge at mid-rail.
.ic v(ck)=0 v(ckb)={vdd}

* A slicer as its clock input sees it: analog/slicer.sp's clock inverter (Nmp_ckinv, Nmn_ckinv,
* the same lines; tests/test_pi_measure.py holds them equal), ckn on the slicer's clock-net wire
* Cw_ckn and on c_ckn, the charge that the tail gate (16 fins) and the four reset gates (2 fins
* each) of a deciding slicer take over ckn's swing, over that swing (the header's Loads)
.subckt slicer_ck ck vdd vss
Nmp_ckinv ckn ck vdd vdd pmos_lvt l=21n nfin=6 asej=4374e-18 adej=4374e-18 psej=378e-9 pdej=378e-9
Nmn_ckinv ckn ck vss vss nmos_lvt l=21n nfin=6 asej=4374e-18 adej=4374e-18 psej=378e-9 pdej=378e-9
Cw_ckn ckn vss {wire_clk*cap_scale}
Cl_ckn ckn vss {c_ckn}
.ends slicer_ck

.include ../analog/wckbuf.sp
.include ../analog/pi.sp
.include ../analog/ckdrv.sp

* KLU: the sparse solver for large transients; only the vectors that the post script reads are kept.
.options klu
.save v(wi) v(ck) v(ckb) v(s0) v(s1) v(t0) v(t7) v(t14) i(vdd_wck)

.control
set noaskquit
* end = pi_t1 + 60*pi_short + 4*pi_long: code 0, 63 one-code steps up, the step 63 -> 0, one dwell of code 0
tran 1p 40.05n 0 3.90625p
* ngspice's time points, iterations and CPU time into the log
rusage all
set wr_vecnames
* the raw time points (no linearize): the post script checks from them that the run reached the end
wrdata pi_wave.txt v(wi) v(ck) v(ckb) v(s0) v(s1) v(t0) v(t7) v(t14) i(vdd_wck)
.endc
.end
