* ctle: receive continuous-time linear equaliser between the DRAM pad and the six slicers
*
* Function: a linear amplifier of the single-ended pad voltage with a shelf of high-frequency
*   boost: DC gain +1.45 dB and gain at 4 GHz 6.40 dB above DC at tt (the pad at 150 mV, reset
*   code 1), not inverting (a pad above a threshold gives slin above it, so q = 1 of a slicer
*   still means the pad is above that threshold, and a higher threshold code is still a higher
*   threshold in pad terms). Its output, slin in rx, is the slicer input of all six slicers. No
*   clock; no bias from outside (a constant-gm reference inside); its output common mode is held
*   by a loop on a replica at 0.31 of vdd for a pad at its reference level (0.207 of vdd), the
*   same kind of ratio as the threshold ladder's taps (analog/vladder.sp), so that the ladder's
*   windows follow it over res_scale, vdd, process and temperature.
*   A 2-bit peaking code k = pk0 + 2*pk1 (0 .. 3) sets the boost's zero by switching shares of
*   the degeneration capacitance: 36.8, 30.4, 27.2, 24 fF at codes 0 .. 3 (times cap_scale), so
*   the zero 1/(2 pi Rdeg Cdeg) moves up with the code. Rdeg x Cdeg spreads by 0.72 .. 1.32 over
*   the corners (res_scale 0.8 .. 1.2 with cap_scale 0.9 .. 1.1), so the codes span the zero
*   1.06 .. 1.62 GHz at ss, 1.40 .. 2.14 GHz at tt (1.69 at the reset code 1) and 1.94 .. 2.97
*   GHz at ff by that formula. The DC transfer, and so the ladder's centring, is the same at
*   every code (the switched capacitors carry no DC).
*   ctle v5 (2026-12-20): ctle v4 with an active pull-down at the output for the slow corner's
*   low sub-eye (docs/runs.md, "The receive equaliser v5 for the slow corner's width
*   (2026-12-20)"; docs/failures.md, "The receive equaliser v5"); ctle v4 and v3 are described
*   in docs/failures.md, "Receive equaliser" and "The receive equaliser for the slow corner
*   (ctle v4, 2026-12-20)".
*
* Ports (direction, domain, swing):
*   in    in   -       0 .. 0.3 V    the DRAM pad after its 50 ohm termination (rx's Rterm); the
*                                    gate of Nmp_in (64 fins, about 3 fF): no DC current
*   out   out  vdd_rx  0.05 .. 0.41 V  slin: the six slicers' inp (16-fin PMOS gates, 0.34 fF
*                                    each in reset, 1.0 fF evaluating) and the net's wire load
*                                    (both in rx); 700 ohm with 1 fF of its own at every code;
*                                    the slicers' kickback 14 .. 20 mV peak to peak (see Results)
*   pk0 pk1 in vdd_rx static CMOS    the peaking code (0 or vdd), code = pk0 + 2*pk1, reset code 1:
*                                    register outputs; each drives the gates of the decode
*                                    (1-fin NAND and NOR inputs, pk1 also an inverter's: 0.2 ..
*                                    0.3 fF by estimate); no DC current
*   vdd vss                          supply (vdd_rx in the lane) and ground
*
* Topology (one signal path, a 1/16 replica of it for the common mode, a bias):
*   input pair: Nmp_in, a PMOS follower on the pad (tail Nmp_t1), and Nmp_ref, a PMOS common-gate
*     device whose gate is the reference vref (tail Nmp_t2), their sources s1 and s2 joined by
*     the degeneration Rdeg || Cdeg. The current i = (s1 - s2)/Zdeg moves from the in side to the
*     reference side: a higher pad gives more current in Nmp_ref. Nmp_in's drain goes to vss
*     (its current is not used), so that its source can follow a pad down to 0 V; a pad at vref
*     balances the pair (equal current densities, i = 0). Rdeg sets the DC gain with the loads,
*     and Cdeg shorts it above its zero: the boost, whose shelf is 1 + Rdeg/(1/gm_in + 1/gm_ref).
*   degeneration shares: Cdeg (24 fF, fixed) and three shares a, b, c of 3.2, 3.2 and 6.4 fF, on
*     at codes 0 .. 2, 0 .. 1 and 0 alone. Each share is two capacitors of twice its value, from
*     s1 to na1 and from na2 to s2, with a transmission gate between na1 and na2 (NMOS gate the
*     decode's output nd3, pk1b or nr0, PMOS gate its complement a3, pk1 or o01), and each inner
*     node held at its own side's DC level by 1 Mohm to s1 or s2: no path to a fixed potential
*     that the signal sees, the inner nodes follow s1 and s2 at start-up, and no switch junction
*     sits on s1 or s2 themselves (an off share leaves its gate's junctions in series with 6.4 or
*     12.8 fF).
*   current chain: Nmp_ref's drain d2 feeds an NMOS diode Nmn_dio in parallel with a sink Nmn_off
*     (the offset current, set by the loop), mirrored 1:4 by Nmn_mir into the input of a
*     low-voltage cascode PMOS mirror (Nmp_pd / Nmp_pcd, cascode gate vpc) whose output
*     (Nmp_out / Nmp_pco) is 2 times larger and feeds Rload to vss: out = 8 x Rload x (Nmp_ref's
*     current - Nmn_off's current), less the output sink below. The offset sink lets Nmp_ref
*     carry 133 uA at tt while the load needs only out/Rload.
*   output sink and active pull-down (new in v5): the load's only pull-down in ctle v4 was Rload,
*     so that a large fall into the bottom level, whose boost asks the output to overshoot below
*     that level, ended on Rload x Cout with the chain's current near its least; ctle v4's
*     standing sink (Nmn_ks, 32 fins at x2, the output mirror's cascode node) kept the mirrors in
*     class A but not the output cascode. Nmn_pdn (32 fins, slvt) sinks from out itself: its gate
*     gk sits at the DC of ng (a bias diode of the nb kind, Nmn_gd fed by Nmp_gs from vbp) through
*     Rgk (30 kohm) and follows the PMOS mirror's gate pp through Cgk (4 fF) above about 1 GHz.
*     At DC it is the standing sink (87 uA at tt: the chain, the cascode included, carries
*     out/Rload + 87 uA, class A at the bottom level); when out falls fast, pp rises, gk with it,
*     and Nmn_pdn's current grows (weak inversion: about e times for 40 mV), pulling out down:
*     the boost's undershoot of a large fall is no longer cut off at the chain's least current,
*     and for small signals the path adds gain at high frequency in phase with the chain's, most
*     at the bottom level (pp moves most per mV of out there). Its gate bias ng is its own diode,
*     not nb: with Rgk on nb the charge that Cgk pushes through Rgk moved nb, the replica's sink
*     and through the loop the output, a tail of about 2 % 0.9 ns after a step that the model's
*     characterisation refused (see Devices).
*   class A for the mirrors: the load's current is out/Rload, 60 .. 570 uA over the pad's range;
*     with the output sink the PMOS output device carries out/Rload + 87 uA at tt and the diodes a
*     standing share, and the PMOS ratio is 2 (ctle v3: 8). The PMOS devices are 80 + 80 and
*     160 + 160 fins (ctle v4: 96 + 96, 192 + 192): the same currents in less gate and junction
*     capacitance on pp, x1 and x2 (in weak inversion gm follows the current, not the fins).
*   replica and loop: the replica copies tails, pair, Rdeg, d2 chain, mirrors, the output sink's
*     DC (Nmn_pdn_r on ng) and load at 1/16 (Nmp_*_r, Nmn_*_r, Rdeg_r, Rload_r; no Cdeg), with its
*     input at vref, so its output rep is the main output for a pad at vref. A 5-transistor OTA
*     (PMOS pair Nmp_ota_a on rep, Nmp_ota_b on vt; NMOS mirror; tail Nmp_ota_t) sets vbn, the
*     gates of Nmn_off and Nmn_off_r, so that rep = vt; Ccm (170 fF) on vbn is the loop's
*     dominant pole. The loop slews vbn from 0 V at start-up with the OTA's 16 uA: the output
*     within 1.8, 0.4, 0.0 mV of its end 5 ns after a 200 ps supply ramp at ss, tt, ff (scratch),
*     the length of the transient operating point with which each lane segment starts
*     (benches/lane.py, OPTRAN).
*   reference string: Rstr_top, Rstr_pt, Rstr_tr, Rstr_bot from vdd to vss: vpc = 0.36, vt =
*     0.310, vref = 0.207 of vdd (252, 217, 145 mV at tt), each decoupled to vss. The cascodes'
*     gate vpc sits above vt (ctle v3: 0.26 of vdd), so that the output cascode keeps its Vsd at
*     the top level, where the output stack has vdd - out = 0.29 V at ss.
*   peaking code: the decode is five gates on vdd: pk1b = not pk1, nd3 = not (pk0 and pk1), nr0 =
*     not (pk0 or pk1), a3 = not nd3, o01 = not nr0; share a's gate is on with nd3 (codes 0, 1, 2),
*     b's with pk1b (0, 1), c's with nr0 (0). The load capacitance is fixed (Cload 1 fF).
*   why the degeneration and not the load (ctle v3 switched shares of the load capacitance): the
*     zero is what moves over corners (R x C); the first cut of a switched Cdeg (ctle v3's,
*     docs/failures.md) put transmission gates on s1 and s2 and lost 0.5 dB at 4 GHz at ss at the
*     reset code: here the gates hang behind the shares' own capacitors, off s1 and s2.
*   bias: a beta multiplier degenerated on the PMOS side (Nmp_bref diode, Nmp_bk of 4 times its
*     fins with Rbeta, NMOS mirror Nmn_bd / Nmn_bm): a current with gm x Rbeta about constant, so
*     that the pair's gm tracks the resistors over corners and the shelf holds; vbp feeds every
*     PMOS tail and Nmp_gs (nb is the multiplier's own NMOS diode). Start-up: Nmn_su (drain and
*     gate at vbp, source at nb) conducts while vbp sits near vdd and nb near 0 V (no current)
*     and pulls the loop into its working point.
*
* Inner nodes, the pad at 150 mV behind the bench's 50 ohm, code 1, a 2.5 fF load for the
*   slicers (operating point, scratch run of this file; tt, ss, ff):
*   vt, vpc, vref   217.0, 252.0, 144.9 mV; 206.2, 239.4, 137.7; 227.9, 264.6, 152.1
*   vbp, nb, ng     438.6, 221.5, 232.8 mV; 410.2, 220.5, 232.8; 462.2, 224.0, 237.6 (gk = ng)
*   s1, s2          391.3, 395.6 mV; 376.8, 380.4; 404.3, 413.8
*   d2              242.3 mV; 231.3; 243.8
*   pp, x1, x2      441.5, 528.0, 506.1 mV; 431.1, 508.9, 469.2; 467.0, 550.1, 528.2
*   out, rep, vbn   224.5, 218.5, 222.5 mV; 222.0, 209.3, 226.3; 226.7, 229.4, 227.1
*   supply current  0.98, 0.90, 1.27 mA in this scratch run; the bench: 685, 597, 933 uW (CV7)
*   (device currents of v4 at tt, for scale: tails 135 uA each, Nmp_ref 133 uA, Nmn_dio 43 uA,
*   Nmn_off 90 uA, Nmp_pd 186 uA; not measured again for v5)
*
* Devices (l = 21n all; junctions asej = adej = nfin*27n*27n, psej = pdej = 2*(nfin*27n + 27n)):
* | name                 | role                    | size            | why this size                                   | rejected alternative                     |
* |----------------------|-------------------------|-----------------|-------------------------------------------------|------------------------------------------|
* | Nmp_in               | in-side follower        | slvt, 64 fins   | 2.1 uA a fin: s1 = pad + Vsg leaves its tail    | lvt: about 0.1 V more Vsg, the tail near |
* |                      |                         |                 |   0.17 V at ss with the pad at 0.3 V; the       |   triode at ss (ctle v1's reasoning)     |
* |                      |                         |                 |   density of Nmp_ref (balance)                  |                                          |
* | Nmp_ref              | reference common gate   | slvt, 64 fins   | as Nmp_in: equal densities make a pad at vref   | half the fins: a larger 1/gm in series   |
* |                      |                         |                 |   give i = 0 at every corner                    |   with Rdeg (reasoned)                   |
* | Nmp_t1, Nmp_t2       | tails                   | slvt, 48 fins   | 8 times Nmp_bref: 135 uA each at tt, 2.8 uA a   | 32 fins on a 4-fin reference (v3): the   |
* |                      |                         |                 |   fin (v3: 4.3), a lower Vdsat for the top      |   same current at a higher density       |
* |                      |                         |                 |   level's Vsd of 0.17 V at ss (reasoned)        |                                          |
* | Rdeg                 | degeneration            | 3100 ohm        | DC gain with the loads: 8 x 700 / (3100 + 1/gm  | 2500 ohm: about 1 dB more, the outer     |
* | Rdeg                 | degeneration            | 3100 ohm        | DC gain with the loads: 8 x 700 / (3100 + 1/gm  | 2600 ohm with Rload 600 ohm and the caps |
* |                      |                         |                 |   terms) less the mirrors' losses and the sink: |   x 1.2: the same gain, ss's low sub-eye |
* |                      |                         |                 |   +1.45 dB at tt, +0.26 dB at ss (CV7)          |   0.301 UI (CVR11) but 85 uA more at ff  |
* | Cdeg                 | fixed boost capacitor   | 24 fF           | ctle v4's 30 fF x 0.8: the zero at 1.62 GHz at  | 30 fF (v4) with the pull-down: code 1's  |
* |                      |                         |                 |   ss at code 3 (R x C 1.32 of tt's); with the   |   peaking 8.76 dB at ss and 8.07 at tt,  |
* |                      |                         |                 |   pull-down's gain at high frequency the codes  |   above the 3 .. 8 dB of ctle_peaking    |
* |                      |                         |                 |   keep code 1's peaking within 3 .. 8 dB        |   (CV2); a lower zero (code 0 at 54 or   |
* |                      |                         |                 |                                                 |   62 fF): 0.238, 0.212 UI (CVR5, CVR6)   |
* | Cda/Cdb/Cdc 1, 2     | the shares a, b, c      | 6.4, 6.4, 12.8  | twice 3.2, 3.2, 6.4 fF (two in series): codes   |                                          |
* |                      |                         | fF (each)       |   2, 1, 0 at 27.2, 30.4, 36.8 fF (v4 x 0.8)     |                                          |
* | Nmn_sd*, Nmp_sd*     | share gates (a, b, c)   | slvt, 4 + 4, 4  | NMOS and PMOS in parallel at the nodes' DC of   | NMOS alone with its channel at 0 V (a    |
* |                      |                         |   + 4, 8 + 8    |   about 0.39 V: in series with 6.4 .. 12.8 fF;  |   keeper or 100 kohm to vss): see the    |
* |                      |                         |                 |   off: their junctions on na1, na2 only         |   next row; 48-fin NMOS: their junctions |
* |                      |                         |                 |                                                 |   lost 0.5 dB at 4 GHz at ss (scratch)   |
* |                      |                         |                 |   share's capacitor, not to a fixed node        |   the step 3.5 % short 0.2 .. 0.4 ns     |
* |                      |                         |                 |                                                 |   after its edge at ss and the model's   |
* |                      |                         |                 |                                                 |   characterisation refused it (CE2); an  |
* |                      |                         |                 |                                                 |   off 1-fin NMOS keeper to vss: the      |
* |                      |                         |                 |                                                 |   nodes kicked up at start-up and held   |
* |                      |                         |                 |                                                 |   by leakage (CE6, docs/failures.md)     |
* | Nmn_dio              | d2 diode                | slvt, 16 fins   | 43 uA at tt: d2 at 0.24 V, Nmp_ref's Vsd 0.15 V | 8 fins: d2 higher, the loop's sink out   |
* |                      |                         |                 |                                                 |   of its range (the output at 0.26 V at  |
* |                      |                         |                 |                                                 |   ss, scratch)                           |
* | Nmn_off              | offset sink             | slvt, 48 fins   | takes 90 uA of Nmp_ref's 133 uA; 48 fins keep   | 16 fins (v1): vbn 0.33 V, the OTA's      |
* |                      |                         |                 |   vbn at 0.22 V, inside the OTA's output range  |   output device in triode                |
* | Nmn_mir              | NMOS mirror 1:4         | slvt, 64 fins   | the current gain's first factor: the PMOS diode | 1:1 with a 1:8 PMOS mirror (v3): the     |
* |                      |                         |                 |   then carries 4 times the d2 diode's current   |   diode node pp a pole near 7 GHz at ss  |
* | Nmp_pd, Nmp_pcd      | PMOS mirror input and   | slvt, 80 + 80   | 150 .. 260 uA at the middle and top levels; the | 96 + 96 with 192 + 192 (v4): the same    |
* |                      |   its cascode           |                 |   diode's gate node pp with 240 fins of gate    |   currents in 20 % more capacitance; the |
* |                      |                         |                 |   (v4: 288): the chain's poles up at the bottom |   estimate at ss 0.281 against 0.276 UI  |
* |                      |                         |                 |   level                                         |   on v4 (CVR8); 64 + 64 with 128 (v4's   |
* |                      |                         |                 |                                                 |   scratch): the top level -3.2 dB at ss  |
* | Nmp_out, Nmp_pco     | PMOS mirror output and  | slvt, 160 + 160 | 2 times the input; the cascode keeps its Vsd    | no cascode: its Vsd moves 0.3 V with out |
* |                      |   its cascode           |                 |   from moving with out                          |   and DIBL bends the top (v2); 224 fins  |
* |                      |                         |                 |                                                 |   (gain x 1.17): 0.226 UI (CVR3)         |
* | Nmn_pdn              | output sink and active  | slvt, 32 fins   | 87 uA at tt on ng (v4's Nmn_ks had 64 uA on nb  | Nmn_ks 64 fins at x2 (more standing      |
* |                      |   pull-down             |                 |   at x2): the chain's standing current, now     |   current, no pull-down): 0.258 UI       |
* |                      |                         |                 |   through the cascode as well; 16 fins: the     |   (CVR2); the sink at out with its gate  |
* |                      |                         |                 |   estimate at ss 0.313 UI against 0.328 at 32   |   at nb (no coupling): the bottom level  |
* |                      |                         |                 |   (CVR12, CVR13, with Cgk 8 fF)                 |   -1.92 dB at DC, 0.226 UI (CVR9)        |
* | Cgk                  | pull-down coupling      | 4 fF            | pp to gk: 4 fF gave 0.399 UI in the linear      | 8 fF: 0.365 (linear estimate), and the   |
* |                      |                         |                 |   estimate at ss against 0.365 at 8 fF (CVL)    |   bench's peaking at code 1 8.76 dB at   |
* |                      |                         |                 |                                                 |   ss (CV2, 32-fin sink, v4's Cdeg)       |
* | Rgk                  | pull-down gate bias     | 30 kohm         | the coupling's corner near 1 GHz: its tail gone | 56 kohm on nb: the step 1.036 of its end |
* |                      |                         |                 |   0.9 ns after a step (the model's fitted step  |   0.9 ns after its edge at ss, refused   |
* |                      |                         |                 |   ends at 1.004 .. 1.012 at tt, ss, ff, within  |   by the characterisation (CV6); 20 and  |
* |                      |                         |                 |   the 0.02 it allows: CVC4)                     |   30 kohm on nb: 1.023, 1.025 (CVC2, 3); |
* |                      |                         |                 |                                                 |   200 kohm: the noise 10.5 mV (CVN)      |
* | Nmp_gs, Nmn_gd       | gk's bias diode ng      | slvt, 3 and 4   | about nb's density (ng 12 mV above nb by the    | Rgk on nb: the tail above; ng alone with |
* |                      |                         |                 |   PMOS's larger Vsd), 8 uA; the replica's sink  |   the replica's sink on nb: the output   |
* |                      |                         |                 |   on ng too, so that the loop holds the CM      |   11 mV low at every corner (scratch)    |
* | Cdec_ng              | decoupling of ng        | 50 fF           | holds ng against Cgk's charge through Rgk       |                                          |
* | Rload                | load                    | 700 ohm         | with about 14 fF at the output: 10 ps; 8 x 700  | 800 ohm: 1.2 dB more gain, 0.225 UI      |
* |                      |                         |                 |   over Rdeg and the 1/gm terms sets the gain    |   (CVR4); 600 ohm: see Rdeg              |
* | Cload                | output capacitance      | 1 fF            | the output pole up (the estimate at ss 0.365    | 6 fF (v4): 0.343 UI (linear estimate)    |
* |                      |                         |                 |   UI against 0.343 at 6 fF); the kickback 14 .. |   with 11 .. 17 mV of kickback           |
* |                      |                         |                 |   20 mV peak to peak (CV7)                      |                                          |
* | Nmp_ik1 .. Nmn_io01  | decode (inverters, NAND,| slvt, 1 fin     | static gates; they drive the switches' gates    |                                          |
* |                      |   NOR)                  |                 |   only                                          |                                          |
* | Nmp_*_r, Nmn_*_r     | replica (Nmn_pdn_r on   | 1/16 of each    | the same densities; with its own in side at     | no in side: Nmp_in's Vsd differs from    |
* |                      |   ng, no Cgk)           |   (rounded)     |   vref it copies the main pair's balance        |   Nmp_ref's, 7 .. 15 mV of CM error (v1) |
* | Rdeg_r, Rload_r      | replica resistors       | 49.6 k, 11.2 k  | 16 times Rdeg and Rload                         |                                          |
* | Nmp_ota_a/b          | OTA pair                | lvt, 8 fins     | lvt lifts ot: room above vbn                    | slvt: the output device in triode (v1)   |
* | Nmp_ota_t            | OTA tail                | slvt, 6 fins    | 16 uA at tt: the slew of vbn at start-up (see   | 4 fins (11 uA): the output 3 mV from its |
* |                      |                         |                 |   Topology)                                     |   end 76 mV off 4 ns after the supply's  |
* |                      |                         |                 |                                                 |   ramp at ss (scratch)                   |
* | Nmn_ota_d/m          | OTA mirror              | slvt, 8 fins    |                                                 |                                          |
* | Ccm                  | loop compensation       | 170 fF          | dominant pole on vbn: the noise 9.35 mV at ss   | 140 fF (v4) with the pull-down: 10.1 mV  |
* |                      |                         |                 |   (CV7; v4 9.7 with 140 fF) and the output      |   at ss (scratch deck, Rgk 50 k); 200    |
* |                      |                         |                 |   within 1.8 mV of its end 5 ns after the       |   fF: 8 mV off 5 ns after the ramp; 500  |
* |                      |                         |                 |   supply's ramp at ss (scratch)                 |   fF: the lane started at the rail (v4,  |
* |                      |                         |                 |                                                 |   CE6)                                   |
* | Nmp_bref, Nmp_bk     | beta multiplier         | slvt, 6 and 24  | K = 4; the tails mirror Nmp_bref 8:1            | 4 and 16 (v3), with 32-fin tails         |
* | Rbeta                | its resistor            | 6000 ohm        | 16 uA at tt                                     |                                          |
* | Nmn_bd, Nmn_bm       | its NMOS mirror         | slvt, 8 fins    | nb also biases the standing sinks               |                                          |
* | Nmn_su               | start-up                | lvt, 2 fins     | on only while vbp - nb is large (no current)    | 1 Mohm from vdd to nb: 10 ns and more to |
* |                      |                         |                 |                                                 |   start (v1)                             |
* | Rstr_*               | reference string        | 40 kohm in all  | 17.5 uA at tt; vpc at 0.36 of vdd: the output   | vpc at 0.26 (v3): the output cascode in  |
* |                      |                         |                 |   cascode's Vsd at the top level                |   triode at the top level at ss          |
* | Cdec_vt/vpc/vref/vbp | decoupling              | 20, 50, 50, 50  | hold the gates against the signal's coupling    | none on vref and vbp: the response fell  |
* |                      |                         |   fF            |                                                 |   about 1.3 dB more at 4 GHz (v1); 300   |
* |                      |                         |                 |                                                 |   fF on vpc: a smaller tail in the step  |
* |                      |                         |                 |                                                 |   (0.7 % against 1.6 %, scratch) but a   |
* |                      |                         |                 |                                                 |   time constant of about 2.7 ns with the |
* |                      |                         |                 |                                                 |   string at start-up (reasoned)          |
* | Cw_NET               | wire loads              | wire_local      | every inner net is a local net                  |                                          |
* The alternatives in the last column were simulated in scratch runs of this block's prototype
* (under build/, not committed: the bench's source, a 2.5 fF load for the slicers in reset, AC at
* the three pad levels), except where a reason is given without a figure; (v1) .. (v3) name the
* earlier cuts whose figures are in docs/failures.md and docs/runs.md. The v5 figures named CV..
* are runs of docs/runs.md, "The receive equaliser v5 for the slow corner's width (2026-12-20)":
* CVR (the lane's receiver replayed on a candidate: the ctle and its six slicers driven by the
* pad, clocks and thresholds of the lane run AL2 at ss; the smallest sub-eye width at +-15 mV
* at each sub-eye's widest threshold, noiseless), CVL (a linear estimate: AL2's pad through the
* candidate's AC at the middle level, the same widths), CVC (the model's characterisation of the
* ctle part alone), CVN (a noise deck of the block alone).
*
* Results of ctle v5 (signoff sim signoff/ebb_quad.toml ctle --corner C --out build/sim/CV7_C,
* deck benches/ctle.sp with its post script, 2026-12-20; runs CV7 of docs/runs.md, "The
* receive equaliser v5 for the slow corner's width (2026-12-20)"), at the reset code 1; ctle v4
* (CE15, CE13) in brackets:
*   | figure                         | tt             | ss             | ff             |
*   |--------------------------------|----------------|----------------|----------------|
*   | dc_gain_db (pad 150 mV)        | 1.45 (1.74)    | 0.26 (0.77)    | 1.70 (1.98)    |
*   | peaking_db (4 GHz against DC)  | 6.40 (6.60)    | 7.44 (6.67)    | 4.68 (5.52)    |
*   | levels for pad 0/100/200/300 mV| 57.2, 165.5, 283.2, 391.0 | 76.9, 170.4, 272.6, 359.2 | 55.2, 166.0, 287.3, 402.2 |
*   | rlm of those levels            | 0.969 (0.959)  | 0.921 (0.920)  | 0.958 (0.975)  |
*   | power_uw                       | 685 (668)      | 597 (582)      | 933 (904)      |
*   | rise_ps (10-90 %, pad 100 -> 200 mV) | 11.1 (12.5) | 14.3 (16.9) | 9.0 (9.9)     |
*   | kick_pp_mv (six slicers clocked) | 17.0 (13.5)  | 14.4 (11.1)    | 20.4 (16.6)    |
*   | noise_rms_mv (10 MHz .. 35 GHz) | 9.93 (10.4)   | 9.35 (9.7)     | 11.63 (12.6)   |
*   The level table (the bench's AC at code 1 about the pad's 0, 150 and 300 mV): DC gain (dB),
*   peaking at 4 GHz against DC (dB), -3 dB bandwidth (GHz), 10-90 % rise of the small-signal
*   step of a 10 ps edge (ps):
*   | pad    | tt                        | ss                        | ff                        |
*   |--------|---------------------------|---------------------------|---------------------------|
*   | 0 mV   | -0.95, 5.56, 18.8, 15.4   | -2.13, 6.54, 16.4, 17.3   | -0.89, 4.22, 24.1, 12.6   |
*   | 150 mV | +1.45, 6.40, 30.7, 9.9    | +0.26, 7.44, 22.5, 12.7   | +1.70, 4.68, 39.8, 8.3    |
*   | 300 mV | -0.46, 6.43, 31.8, 9.6    | -2.97, 7.81, 24.2, 11.8   | +0.48, 4.65, 41.6, 8.0    |
*   | spread | peaking 0.87 dB, bandwidth 0.59 of the largest | 1.27 dB, 0.68 | 0.46 dB, 0.58     |
*   ctle v4 at ss (CE15): -0.14, 4.95, 10.9, 26.4 / +0.77, 6.67, 17.0, 16.7 / -2.01, 6.68, 18.6,
*   15.2: the bottom level's peaking at ss 6.54 dB (v4 4.95), its bandwidth 16.4 GHz (10.9) and
*   its small-signal rise 17.3 ps (26.4). Not met: the aim of 0 dB of DC gain at every level
*   misses at ss at the top (-2.97 dB) and the bottom (-2.13 dB): the output stack's headroom at
*   the top and, at the bottom, the output sink's conductance as its Vds falls to 77 mV
*   (docs/failures.md); the RLM of the levels holds (0.921).
*   Each peaking code (the bench's per-code AC about 150 mV; peaking at 4 GHz against DC, dB):
*   code 0 / 1 / 2 / 3 at tt 7.31 / 6.40 / 5.87 / 5.26, ss 8.14 / 7.44 / 7.02 / 6.51, ff 5.67 /
*   4.68 / 4.13 / 3.54 (CV7). The DC figures are those of code 1 at every code (within 0.03 dB).
*   Code 0 at ss peaks above the 8 dB that ctle_peaking allows at the reset code (the row reads
*   code 1 only).
*   Kickback: the load is the same at every code, so the kickback is too: 14.4 mV peak to peak at
*   ss, 17.0 at tt, 20.4 at ff (CV7; v4 11.1, 13.5, 16.6): Cload is 1 fF (v4: 6 fF), so the
*   slicers' charge moves slin more; on the lane's waveform at ss the sub-eyes gain more from the
*   output's speed than they lose to it (CVR: the receiver replayed with slin buffered from the
*   slicers, v4's widest low sub-eye on ckb 0.283 UI against 0.276 with them).
*   Noise: slin's noise from the bench's .noise (every source of the bench: the line's 50 ohm,
*   the termination, this block, the slicers in reset) over 10 MHz .. 35 GHz (the slicers' noise
*   bandwidth 1/(2 x 14.1 ps)): 9.93, 9.35, 11.63 mV rms at tt, ss, ff (CV7), below ctle v4's
*   10.4, 9.7, 12.6, beside the 2 mV rms that the model assumes at the slicer input
*   (noise_model_mv). Not met: docs/failures.md. The pull-down adds noise (the pp node's through
*   Cgk, Rgk's own) and Ccm 170 fF (v4 140) takes more off the loop's low-frequency plateau.
*   The step: the model's characterisation fits it at every code: the fitted step ends at 1.0119
*   .. 1.0090 at ss, 1.0068 .. 1.0031 at tt, 1.0036 .. 0.9998 at ff over codes 0 .. 3 (CVC4; the
*   part refuses more than 0.02 from 1; ctle v4 at ss: 1.0043 .. 1.0081).
*   Start-up (scratch: all nodes at 0 V, the supply ramped over 200 ps): slin within 1.8, 0.4,
*   0.0 mV of its end 5 ns after at ss, tt, ff (v4: 1.3, 0.3, 0.0).
*   Not run on v5: the sweep of the 48 skewed corners (v4's, CE13, is in docs/runs.md).
* Cost of the bench: 35.7, 33.2, 38.3 CPU-s at tt, ss, ff (CV7, three side by side, load average
*   about 1.3 to 4 of 8 cores), against 63.5, 66.2 at tt, ss for v4 at a load of about 14 (CE15).

.subckt ctle in out pk0 pk1 vdd vss
* ---- reference string: vpc (cascode gates), vt (output common-mode target), vref (reference
* input), all fixed shares of vdd; 16.7 uA at tt
Rstr_top vdd vpc {25600*res_scale}
Rstr_pt vpc vt {2000*res_scale}
Rstr_tr vt vref {4120*res_scale}
Rstr_bot vref vss {8280*res_scale}
Cdec_vt vt vss {20f*cap_scale}
Cdec_vpc vpc vss {50f*cap_scale}
Cdec_vref vref vss {50f*cap_scale}
* ---- constant-gm bias (beta multiplier, degenerated on the PMOS side) and its start-up
Nmp_bref vbp vbp vdd vdd pmos_slvt l=21n nfin=6 asej=4374e-18 adej=4374e-18 psej=378e-9 pdej=378e-9
Nmp_bk nb vbp rb vdd pmos_slvt l=21n nfin=24 asej=17496e-18 adej=17496e-18 psej=1350e-9 pdej=1350e-9
Rbeta vdd rb {6000*res_scale}
Nmn_bd nb nb vss vss nmos_slvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Nmn_bm vbp nb vss vss nmos_slvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Nmn_su vbp vbp nb vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Cdec_vbp vbp vdd {50f*cap_scale}
* ---- input pair: in-side follower, RC degeneration (a fixed Cdeg and three switched shares),
* reference-side common gate
Nmp_t1 s1 vbp vdd vdd pmos_slvt l=21n nfin=48 asej=34992e-18 adej=34992e-18 psej=2646e-9 pdej=2646e-9
Nmp_in vss in s1 vdd pmos_slvt l=21n nfin=64 asej=46656e-18 adej=46656e-18 psej=3510e-9 pdej=3510e-9
Rdeg s1 s2 {3100*res_scale}
Cdeg s1 s2 {24f*cap_scale}
* share a (3.2 fF, on at codes 0, 1, 2: nd3 high), b (3.2 fF, codes 0, 1: pk1b high), c (6.4 fF,
* code 0: nr0 high): two capacitors of twice the share with a transmission gate between them
* (NMOS gate the decode's output, PMOS gate its complement a3, pk1, o01); each inner node sits
* at the DC level of its own side, 1 Mohm to s1 or s2
Cda1 s1 na1 {6.4f*cap_scale}
Nmn_sda na1 nd3 na2 vss nmos_slvt l=21n nfin=4 asej=2916e-18 adej=2916e-18 psej=270e-9 pdej=270e-9
Nmp_sda na1 a3 na2 vdd pmos_slvt l=21n nfin=4 asej=2916e-18 adej=2916e-18 psej=270e-9 pdej=270e-9
Rba1 na1 s1 {1meg*res_scale}
Rba2 na2 s2 {1meg*res_scale}
Cda2 na2 s2 {6.4f*cap_scale}
Cdb1 s1 nb1 {6.4f*cap_scale}
Nmn_sdb nb1 pk1b nb2 vss nmos_slvt l=21n nfin=4 asej=2916e-18 adej=2916e-18 psej=270e-9 pdej=270e-9
Nmp_sdb nb1 pk1 nb2 vdd pmos_slvt l=21n nfin=4 asej=2916e-18 adej=2916e-18 psej=270e-9 pdej=270e-9
Rbb1 nb1 s1 {1meg*res_scale}
Rbb2 nb2 s2 {1meg*res_scale}
Cdb2 nb2 s2 {6.4f*cap_scale}
Cdc1 s1 nc1 {12.8f*cap_scale}
Nmn_sdc nc1 nr0 nc2 vss nmos_slvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Nmp_sdc nc1 o01 nc2 vdd pmos_slvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Rbc1 nc1 s1 {1meg*res_scale}
Rbc2 nc2 s2 {1meg*res_scale}
Cdc2 nc2 s2 {12.8f*cap_scale}
Nmp_t2 s2 vbp vdd vdd pmos_slvt l=21n nfin=48 asej=34992e-18 adej=34992e-18 psej=2646e-9 pdej=2646e-9
Nmp_ref d2 vref s2 vdd pmos_slvt l=21n nfin=64 asej=46656e-18 adej=46656e-18 psej=3510e-9 pdej=3510e-9
* ---- d2: NMOS diode and the loop-set offset sink; NMOS mirror 1:4 to pp
Nmn_dio d2 d2 vss vss nmos_slvt l=21n nfin=16 asej=11664e-18 adej=11664e-18 psej=918e-9 pdej=918e-9
Nmn_off d2 vbn vss vss nmos_slvt l=21n nfin=48 asej=34992e-18 adej=34992e-18 psej=2646e-9 pdej=2646e-9
Nmn_mir pp d2 vss vss nmos_slvt l=21n nfin=64 asej=46656e-18 adej=46656e-18 psej=3510e-9 pdej=3510e-9
* ---- PMOS low-voltage cascode mirror 1:2 into the load
Nmp_pd x1 pp vdd vdd pmos_slvt l=21n nfin=80 asej=58320e-18 adej=58320e-18 psej=4374e-9 pdej=4374e-9
Nmp_pcd pp vpc x1 vdd pmos_slvt l=21n nfin=80 asej=58320e-18 adej=58320e-18 psej=4374e-9 pdej=4374e-9
Nmp_out x2 pp vdd vdd pmos_slvt l=21n nfin=160 asej=116640e-18 adej=116640e-18 psej=8694e-9 pdej=8694e-9
Nmp_pco out vpc x2 vdd pmos_slvt l=21n nfin=160 asej=116640e-18 adej=116640e-18 psej=8694e-9 pdej=8694e-9
* ---- active pull-down at the output (class A at the bottom level, and a pull-down for falls):
* a sink on out whose gate gk sits at nb through Rgk and follows pp through Cgk above about
* 0.5 GHz (pp rises when out falls)
Nmn_pdn out gk vss vss nmos_slvt l=21n nfin=32 asej=23328e-18 adej=23328e-18 psej=1782e-9 pdej=1782e-9
Nmp_gs ng vbp vdd vdd pmos_slvt l=21n nfin=3 asej=2187e-18 adej=2187e-18 psej=216e-9 pdej=216e-9
Nmn_gd ng ng vss vss nmos_slvt l=21n nfin=4 asej=2916e-18 adej=2916e-18 psej=270e-9 pdej=270e-9
Cdec_ng ng vss {50f*cap_scale}
Rgk ng gk {30k*res_scale}
Cgk pp gk {4f*cap_scale}
* ---- load
Rload out vss {700*res_scale}
Cload out vss {1f*cap_scale}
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
* ---- replica at 1/16 (input at vref, no degeneration capacitor), output rep
Nmp_t1_r s1_r vbp vdd vdd pmos_slvt l=21n nfin=3 asej=2187e-18 adej=2187e-18 psej=216e-9 pdej=216e-9
Nmp_in_r vss vref s1_r vdd pmos_slvt l=21n nfin=4 asej=2916e-18 adej=2916e-18 psej=270e-9 pdej=270e-9
Rdeg_r s1_r s2_r {49600*res_scale}
Nmp_t2_r s2_r vbp vdd vdd pmos_slvt l=21n nfin=3 asej=2187e-18 adej=2187e-18 psej=216e-9 pdej=216e-9
Nmp_ref_r d2_r vref s2_r vdd pmos_slvt l=21n nfin=4 asej=2916e-18 adej=2916e-18 psej=270e-9 pdej=270e-9
* ---- d2: NMOS diode and the loop-set offset sink; NMOS mirror 1:4 to pp
Nmn_dio_r d2_r d2_r vss vss nmos_slvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmn_off_r d2_r vbn vss vss nmos_slvt l=21n nfin=3 asej=2187e-18 adej=2187e-18 psej=216e-9 pdej=216e-9
Nmn_mir_r pp_r d2_r vss vss nmos_slvt l=21n nfin=4 asej=2916e-18 adej=2916e-18 psej=270e-9 pdej=270e-9
Nmp_pd_r x1_r pp_r vdd vdd pmos_slvt l=21n nfin=5 asej=3645e-18 adej=3645e-18 psej=324e-9 pdej=324e-9
Nmp_pcd_r pp_r vpc x1_r vdd pmos_slvt l=21n nfin=5 asej=3645e-18 adej=3645e-18 psej=324e-9 pdej=324e-9
Nmp_out_r x2_r pp_r vdd vdd pmos_slvt l=21n nfin=10 asej=7290e-18 adej=7290e-18 psej=594e-9 pdej=594e-9
Nmp_pco_r rep vpc x2_r vdd pmos_slvt l=21n nfin=10 asej=7290e-18 adej=7290e-18 psej=594e-9 pdej=594e-9
* the output sink's DC share: 1/16 of Nmn_pdn on nb (its gate's DC)
Nmn_pdn_r rep ng vss vss nmos_slvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Rload_r rep vss {11200*res_scale}
* ---- common-mode loop: OTA (rep against vt) driving the offset sinks' gates vbn
Nmp_ota_t ot vbp vdd vdd pmos_slvt l=21n nfin=6 asej=4374e-18 adej=4374e-18 psej=378e-9 pdej=378e-9
Nmp_ota_a oa rep ot vdd pmos_lvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Nmp_ota_b vbn vt ot vdd pmos_lvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Nmn_ota_d oa oa vss vss nmos_slvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Nmn_ota_m vbn oa vss vss nmos_slvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Ccm vbn vss {170f*cap_scale}
* ---- wire loads: every inner net is a local net (in and out are ports: their nets are in rx)
Cw_vt vt vss {wire_local*cap_scale}
Cw_vpc vpc vss {wire_local*cap_scale}
Cw_vref vref vss {wire_local*cap_scale}
Cw_vbp vbp vss {wire_local*cap_scale}
Cw_nb nb vss {wire_local*cap_scale}
Cw_rb rb vss {wire_local*cap_scale}
Cw_s1 s1 vss {wire_local*cap_scale}
Cw_s2 s2 vss {wire_local*cap_scale}
Cw_d2 d2 vss {wire_local*cap_scale}
Cw_pp pp vss {wire_local*cap_scale}
Cw_x1 x1 vss {wire_local*cap_scale}
Cw_x2 x2 vss {wire_local*cap_scale}
Cw_gk gk vss {wire_local*cap_scale}
Cw_ng ng vss {wire_local*cap_scale}
Cw_na1 na1 vss {wire_local*cap_scale}
Cw_na2 na2 vss {wire_local*cap_scale}
Cw_nb1 nb1 vss {wire_local*cap_scale}
Cw_nb2 nb2 vss {wire_local*cap_scale}
Cw_nc1 nc1 vss {wire_local*cap_scale}
Cw_nc2 nc2 vss {wire_local*cap_scale}
Cw_s1_r s1_r vss {wire_local*cap_scale}
Cw_s2_r s2_r vss {wire_local*cap_scale}
Cw_d2_r d2_r vss {wire_local*cap_scale}
Cw_pp_r pp_r vss {wire_local*cap_scale}
Cw_x1_r x1_r vss {wire_local*cap_scale}
Cw_x2_r x2_r vss {wire_local*cap_scale}
Cw_rep rep vss {wire_local*cap_scale}
Cw_ot ot vss {wire_local*cap_scale}
Cw_oa oa vss {wire_local*cap_scale}
Cw_vbn vbn vss {wire_local*cap_scale}
Cw_pk1b pk1b vss {wire_local*cap_scale}
Cw_nd3 nd3 vss {wire_local*cap_scale}
Cw_ndm ndm vss {wire_local*cap_scale}
Cw_nrm nrm vss {wire_local*cap_scale}
Cw_nr0 nr0 vss {wire_local*cap_scale}
Cw_a3 a3 vss {wire_local*cap_scale}
Cw_o01 o01 vss {wire_local*cap_scale}
.ends ctle
