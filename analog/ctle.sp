* ctle: receive continuous-time linear equaliser between the DRAM pad and the six slicers
*
* Function: a linear amplifier of the single-ended pad voltage with a shelf of high-frequency
*   boost: DC gain +1.74 dB and gain at 4 GHz 6.60 dB above DC at tt (the pad at 150 mV, reset
*   code 1), not inverting (a pad above a threshold gives slin above it, so q = 1 of a slicer
*   still means the pad is above that threshold, and a higher threshold code is still a higher
*   threshold in pad terms). Its output, slin in rx, is the slicer input of all six slicers. No
*   clock; no bias from outside (a constant-gm reference inside); its output common mode is held
*   by a loop on a replica at 0.31 of vdd for a pad at its reference level (0.207 of vdd), the
*   same kind of ratio as the threshold ladder's taps (analog/vladder.sp), so that the ladder's
*   windows follow it over res_scale, vdd, process and temperature.
*   A 2-bit peaking code k = pk0 + 2*pk1 (0 .. 3) sets the boost's zero by switching shares of
*   the degeneration capacitance: 46, 38, 34, 30 fF at codes 0 .. 3 (times cap_scale), so the
*   zero 1/(2 pi Rdeg Cdeg) moves up with the code. Rdeg x Cdeg spreads by 0.72 .. 1.32 over the
*   corners (res_scale 0.8 .. 1.2 with cap_scale 0.9 .. 1.1), so the codes span the zero 0.85 ..
*   1.30 GHz at ss, 1.12 .. 1.71 GHz at tt (1.35 at the reset code 1) and 1.55 .. 2.38 GHz at ff;
*   the model's training picks codes 1 and 2 at tt and codes 0 and 1 at ss (0.85 and 1.02 GHz
*   there by that formula, 0.91 and 1.12 GHz by a fit; see Results). The DC transfer, and so the ladder's
*   centring, is the same at every code (the switched capacitors carry no DC).
*   ctle v4 (2026-12-20); ctle v3 (the peaking code on the load capacitance, a 1:1 x 1:8 mirror
*   chain) is described in docs/failures.md, "Receive equaliser", and docs/runs.md (X14 ..).
*
* Ports (direction, domain, swing):
*   in    in   -       0 .. 0.3 V    the DRAM pad after its 50 ohm termination (rx's Rterm); the
*                                    gate of Nmp_in (64 fins, about 3 fF): no DC current
*   out   out  vdd_rx  0.04 .. 0.41 V  slin: the six slicers' inp (16-fin PMOS gates, 0.34 fF
*                                    each in reset, 1.0 fF evaluating) and the net's wire load
*                                    (both in rx); 700 ohm with 6 fF of its own at every code,
*                                    so that the slicers' kickback stays about 11 .. 17 mV peak to
*                                    peak (see Results)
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
*   degeneration shares: Cdeg (30 fF, fixed) and three shares a, b, c of 4, 4 and 8 fF, on at
*     codes 0 .. 2, 0 .. 1 and 0 alone. Each share is two capacitors of twice its value, from s1
*     to na1 and from na2 to s2, with a transmission gate between na1 and na2 (NMOS gate the
*     decode's output nd3, pk1b or nr0, PMOS gate its complement a3, pk1 or o01), and each inner
*     node held at its own side's DC level by 1 Mohm to s1 or s2: no path to a fixed potential
*     that the signal sees (0.16 % of Rdeg across it when on: the DC gain moves 0.03 dB between
*     codes), the inner nodes follow s1 and s2 at start-up, and no switch junction sits on s1 or
*     s2 themselves (an off share leaves its gate's junctions in series with 8 or 16 fF).
*   current chain: Nmp_ref's drain d2 feeds an NMOS diode Nmn_dio in parallel with a sink Nmn_off
*     (the offset current, set by the loop), mirrored 1:4 by Nmn_mir into the input of a
*     low-voltage cascode PMOS mirror (Nmp_pd / Nmp_pcd, cascode gate vpc) whose output
*     (Nmp_out / Nmp_pco) is 2 times larger and feeds Rload to vss: out = 8 x Rload x (Nmp_ref's
*     current - Nmn_off's current), less the standing sink below. The sink lets Nmp_ref carry
*     133 uA at tt while the load needs only out/Rload.
*   class A for the mirrors: the load's current is out/Rload, 60 .. 570 uA over the pad's range,
*     which starved ctle v3's mirror diodes at the bottom level (about 10 uA in its 16-fin PMOS diode:
*     bandwidth 6.7 GHz at ss against 10.1 GHz at the middle level). Here a standing sink Nmn_ks
*     (32 fins on the bias nb, 64 uA at tt) draws from x2, the output mirror's cascode node, so
*     that the output device carries out/Rload + 64 uA and the whole chain a standing share
*     (the PMOS diode about 63 uA at the bottom level at tt), and the PMOS ratio is 2 (ctle
*     v3: 8), so that the diode node pp has 96 + 192 fins of gate for its current, not 16 + 128
*     for an eighth of it: the bottom level's bandwidth at ss 10.9 GHz at code 1 (v3: 6.7).
*   replica and loop: the replica copies tails, pair, Rdeg, d2 chain, mirrors, sink and load at
*     1/16 (Nmp_*_r, Nmn_*_r, Rdeg_r, Rload_r; no Cdeg), with its input at vref, so its output rep
*     is the main output for a pad at vref. A 5-transistor OTA (PMOS pair Nmp_ota_a on rep,
*     Nmp_ota_b on vt; NMOS mirror; tail Nmp_ota_t) sets vbn, the gates of Nmn_off and
*     Nmn_off_r, so that rep = vt; Ccm (140 fF) on vbn is the loop's dominant pole. The loop
*     slews vbn from 0 V at start-up with the OTA's 16 uA: the output within 3 mV of its end 4 ns
*     after a 200 ps supply ramp at tt, ss, ff (scratch), inside the 5 ns transient operating
*     point with which each lane segment starts (benches/lane.py, OPTRAN).
*   reference string: Rstr_top, Rstr_pt, Rstr_tr, Rstr_bot from vdd to vss: vpc = 0.36, vt =
*     0.310, vref = 0.207 of vdd (252, 217, 145 mV at tt), each decoupled to vss. The cascodes'
*     gate vpc sits above vt (ctle v3: 0.26 of vdd), so that the output cascode keeps its Vsd at
*     the top level, where the output stack has vdd - out = 0.29 V at ss.
*   peaking code: the decode is five gates on vdd: pk1b = not pk1, nd3 = not (pk0 and pk1), nr0 =
*     not (pk0 or pk1), a3 = not nd3, o01 = not nr0; share a's gate is on with nd3 (codes 0, 1, 2),
*     b's with pk1b (0, 1), c's with nr0 (0). The load capacitance is fixed (Cload 6 fF).
*   why the degeneration and not the load (ctle v3 switched shares of the load capacitance): the
*     zero is what moves over corners (R x C), and a scratch estimate of the PAM4 sub-eye (the
*     model's pad step through the block's AC, peak distortion) picked the smallest load at
*     every corner once the chain was class A; the first
*     cut of a switched Cdeg (ctle v3's, docs/failures.md) put transmission gates on s1 and s2
*     and lost 0.5 dB at 4 GHz at ss at the reset code: here the gates hang behind the shares'
*     own capacitors, off s1 and s2. A larger Cdeg only lowers the zero
*     (the slow corner's post-cursor 2 over-equalised, v3's step at 1.43 one UI after its
*     edge at ss); the load is left at its smallest for the kickback (6 fF, see Results).
*   bias: a beta multiplier degenerated on the PMOS side (Nmp_bref diode, Nmp_bk of 4 times its
*     fins with Rbeta, NMOS mirror Nmn_bd / Nmn_bm): a current with gm x Rbeta about constant, so
*     that the pair's gm tracks the resistors over corners and the shelf holds; vbp feeds every
*     PMOS tail, nb the standing sinks. Start-up: Nmn_su (drain and gate at vbp, source at nb)
*     conducts while vbp sits near vdd and nb near 0 V (no current) and pulls the loop into its
*     working point.
*
* Inner nodes at tt, the pad at 150 mV, code 1 (operating point, a scratch run of this file with
*   the bench's source and a 2.5 fF load for the slicers; ss and ff in brackets):
*   vt, vpc, vref   217.0, 252.0, 144.9 mV (206.2, 239.4, 137.7; 227.9, 264.6, 152.1)
*   vbp             438.6 mV (410.2; 462.2); the reference 16.3 uA (17.1; 21.5) in Nmp_bref
*   s1, s2          391.2, 395.5 mV (376.7, 380.0; 404.3, 413.7); tail Nmp_t1 134.5 uA (140.2;
*                   178.8); Nmp_ref 132.8 uA (139.0; 173.9)
*   d2              240.3 mV (228.4; 241.4): Nmn_dio 42.5 uA (35.1; 53.2), Nmn_off 90.3 uA
*                   (103.9; 120.7)
*   pp, x1, x2      455.5, 522.0, 484.3 mV (449.7, 507.6, 439.1; 480.4, 543.8, 507.3); Nmp_pd
*                   185.9 uA (153.3; 235.9), Nmp_out 385.3 uA (332.5; 487.6), of which Nmn_ks
*                   64.2 uA (67.1; 82.8)
*   out, rep, vbn   224.8, 218.6, 223.4 mV (222.9, 209.4, 227.5; 226.7, 229.5, 228.2); OTA tail
*                   15.7 uA (16.5; 20.7)
*   supply current  955 uA (875; 1230) in this scratch run; the bench: 668 uW at tt, 582 at ss
*                   (CE15), 904 at ff (CE13)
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
* |                      |                         |                 |   terms) less the mirrors' losses and the sink: |   levels nearer the rails (v2)           |
* |                      |                         |                 |   +1.71 dB at tt, +0.75 dB at ss                |                                          |
* | Cdeg                 | fixed boost capacitor   | 30 fF           | code 3's: the zero at 1.14 GHz at ss (R x C     | 34 fF at code 3 (code 2's value): the    |
* |                      |                         |                 |   1.32 of tt's); the estimate's ss sub-eye      |   estimate at ss 48.7 mV 0.288 UI        |
* |                      |                         |                 |   49.3 mV 0.288 UI at code 3                    |                                          |
* | Cda/Cdb/Cdc 1, 2     | the shares a, b, c      | 8, 8, 16 fF     | twice 4, 4, 8 fF (two in series): codes 2, 1, 0 | share c 12 fF (code 0 at 50 fF): the     |
* |                      |                         | (each)          |   at 34, 38, 46 fF; tt's estimate best at 38,   |   estimate at ff 0.27 UI against 0.35    |
* |                      |                         |                 |   ff's at 46                                    |   UI at 46 fF (scratch)                  |
* | Nmn_sd*, Nmp_sd*     | share gates (a, b, c)   | slvt, 4 + 4, 4  | NMOS and PMOS in parallel at the nodes' DC of   | NMOS alone with its channel at 0 V (a    |
* |                      |                         |   + 4, 8 + 8    |   about 0.39 V: in series with 4 .. 8 fF; off:  |   keeper or 100 kohm to vss): see the    |
* |                      |                         |                 |   their junctions on na1, na2 only              |   next row; 48-fin NMOS: their junctions |
* |                      |                         |                 |                                                 |   lost 0.5 dB at 4 GHz at ss (scratch)   |
* | Rba..Rbc 1, 2        | share node bias         | 1 Mohm          | na1 .. nc2 at the DC of s1 or s2; across the    | 100 kohm to vss: a doublet near 0.2 GHz, |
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
* | Nmp_pd, Nmp_pcd      | PMOS mirror input and   | slvt, 96 + 96   | 150 .. 260 uA at the middle and top levels; the | 128 + 128 with a 256-fin output: the top |
* |                      |   its cascode           |                 |   diode's gate node pp with 288 fins of gate    |   level 0.4 dB better at ss, the bottom  |
* |                      |                         |                 |                                                 |   level's bandwidth 9.2 GHz against 10.8 |
* |                      |                         |                 |                                                 |   (scratch); 64 + 64 with 128: the top   |
* |                      |                         |                 |                                                 |   level at -3.2 dB at ss, RLM 0.873      |
* | Nmp_out, Nmp_pco     | PMOS mirror output and  | slvt, 192 + 192 | 2 times the input: 130 .. 640 uA at tt; the     | no cascode: its Vsd moves 0.3 V with     |
* |                      |   its cascode           |                 |   cascode keeps its Vsd from moving with out    |   out and DIBL bends the top (v2)        |
* | Nmn_ks               | standing sink at x2     | slvt, 32 fins   | 64 uA at tt (4 times Nmn_bd's current): the     | 48 fins: the bottom level +0.2 dB at 4   |
* |                      |                         |                 |   mirrors' standing current, class A at the     |   GHz and +0.4 GHz at ss (code 3) for 34 |
* |                      |                         |                 |   bottom level                                  |   uW more, the top level 0.1 dB lower    |
* | Rload                | load                    | 700 ohm         | with about 12 fF at the output: 8 ps; the       | 800 ohm: 1 dB more gain, the bottom      |
* |                      |                         |                 |   slicers' kickback a few mV                    |   level's bandwidth 7.4 GHz at ss        |
* | Cload                | output capacitance      | 6 fF            | the least for the kickback (13.5 mV peak to     | 2 fF: 0.2 dB more at 4 GHz at ss, more   |
* |                      |                         |                 |   peak at tt)                                   |   kickback (scratch)                     |
* | Nmp_ik1 .. Nmn_io01  | decode (inverters, NAND,| slvt, 1 fin     | static gates; they drive the switches' gates    |                                          |
* |                      |   NOR)                  |                 |   only                                          |                                          |
* | Nmp_*_r, Nmn_*_r     | replica                 | 1/16 of each    | the same densities; with its own in side at     | no in side: Nmp_in's Vsd differs from    |
* |                      |                         |   (rounded)     |   vref it copies the main pair's balance        |   Nmp_ref's, 7 .. 15 mV of CM error (v1) |
* | Rdeg_r, Rload_r      | replica resistors       | 49.6 k, 11.2 k  | 16 times Rdeg and Rload                         |                                          |
* | Nmp_ota_a/b          | OTA pair                | lvt, 8 fins     | lvt lifts ot: room above vbn                    | slvt: the output device in triode (v1)   |
* | Nmp_ota_t            | OTA tail                | slvt, 6 fins    | 16 uA at tt: the slew of vbn at start-up (see   | 4 fins (11 uA): the output 3 mV from its |
* |                      |                         |                 |   Topology)                                     |   end 76 mV off 4 ns after the supply's  |
* |                      |                         |                 |                                                 |   ramp at ss (scratch)                   |
* | Nmn_ota_d/m          | OTA mirror              | slvt, 8 fins    |                                                 |                                          |
* | Ccm                  | loop compensation       | 140 fF          | dominant pole on vbn; the start-up within the   | 500 fF: the noise 6.8 mV rms at tt       |
* |                      |                         |                 |   lane's 5 ns transient operating point         |   against 10.4 (CE3), but the output at  |
* |                      |                         |                 |                                                 |   the rail for 8 ns after the supply's   |
* |                      |                         |                 |                                                 |   ramp (the lane CE6 started there); 70  |
* |                      |                         |                 |                                                 |   fF (v3): the loop resonated at ff, 105 |
* |                      |                         |                 |                                                 |   C (docs/failures.md)                   |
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
* earlier cuts whose figures are in docs/failures.md and docs/runs.md.
*
* Results of ctle v4 (signoff sim signoff/ebb_quad.toml ctle --corner C --out build/sim/CE15_C,
* deck benches/ctle.sp with its post script, 2026-12-20; runs CE15 (tt, ss) of docs/runs.md,
* "The receive equaliser for the slow corner (2026-12-20)"; ff from the sweep CE13, its run at
* ff with res_scale 0.8, cap_scale 0.9, 0.735 V, 0 C, which is the ff corner), at the reset code 1:
*   | figure                         | tt       | ss       | ff       |
*   |--------------------------------|----------|----------|----------|
*   | dc_gain_db (pad 150 mV)        | 1.74     | 0.77     | 1.98     |
*   | peaking_db (4 GHz against DC)  | 6.60     | 6.67     | 5.52     |
*   | levels for pad 0/100/200/300 mV| 43.2, 163.6, 285.5, 399.3 | 62.2, 168.0, 276.8, 371.7 | 39.9, 163.9, 289.3, 409.2 |
*   | rlm of those levels            | 0.959    | 0.920    | 0.975    |
*   | power_uw                       | 668      | 582      | 904      |
*   | rise_ps (10-90 %, pad 100 -> 200 mV) | 12.5 | 16.9  | 9.9      |
*   | kick_pp_mv (six slicers clocked) | 13.5   | 11.1     | 16.6     |
*   | noise_rms_mv (10 MHz .. 35 GHz) | 10.4    | 9.7      | 12.6     |
*   The level table (the bench's AC at the deck's code about the pad's 0, 150 and 300 mV): DC
*   gain (dB), peaking at 4 GHz against DC (dB), -3 dB bandwidth (GHz), 10-90 % rise of the
*   small-signal step of a 10 ps edge (ps), at code 1:
*   | pad    | tt                        | ss                        | ff                        |
*   |--------|---------------------------|---------------------------|---------------------------|
*   | 0 mV   | +1.26, 4.68, 12.4, 23.7   | -0.14, 4.95, 10.9, 26.4   | +1.54, 4.30, 15.6, 19.3   |
*   | 150 mV | +1.74, 6.60, 24.1, 12.2   | +0.77, 6.67, 17.0, 16.7   | +1.98, 5.52, 31.6, 9.8    |
*   | 300 mV | +0.21, 6.54, 25.7, 11.5   | -2.01, 6.68, 18.6, 15.2   | +1.00, 5.55, 34.4, 9.2    |
*   | spread | peaking 1.93 dB, bandwidth 0.48 of the largest | 1.73 dB, 0.59 | 1.24 dB, 0.45     |
*   ctle v3 on the same bench at ss, code 1 (run CE0): -1.74, 1.89, 6.7, 43.2 / +0.25, 4.76, 10.2,
*   27.1 / -3.17, 5.22, 11.7, 23.3; spread 3.33 dB, 0.57; noise 13.1 mV. The bottom level now
*   peaks within 1.9 dB of the others (v3: 3.3 dB) and its bandwidth at ss is 10.9 GHz (v3: 6.7).
*   A rational fit of the level ACs at ss, code 1 (scratch, on CE3's runs of the block before its
*   last change; within 0.6 dB at the middle level):
*   the zero at 1.12 GHz at every level, the shelf's poles near 4.9 GHz, the upper poles near
*   17 GHz at the middle level, 12 GHz at the bottom and 20 GHz at the top (v3 at ss: 0.79, 2.0
*   and 5.5, 11 GHz); at code 0 the zero at 0.91 GHz, at code 3 1.45 GHz; tt code 1 1.50 GHz.
*   Not met: the aim of 0 dB of DC gain at every level misses at ss at the top level (-2.01 dB)
*   and at the bottom (-0.14 dB): the output stack's headroom (docs/failures.md); the bandwidth
*   at the bottom level is still about half the top level's (its diode at the least current).
*   Each peaking code (the bench's per-code AC about 150 mV; peaking at 4 GHz against DC, dB):
*   code 0 / 1 / 2 / 3 at tt 7.43 / 6.60 / 6.10 / 5.51, ss 7.24 / 6.67 / 6.31 / 5.88, ff 6.51 /
*   5.52 / 4.94 / 4.30
*   (CE15, CE13). The DC figures are those of code 1 at every code (within 0.03 dB: the shares'
*   1 Mohm bias).
*   The codes that the model's training picks on this block (the model bench, CE11 at ss; 8 lanes
*   with the model's slicer offsets): peaking code 0 on 5 lanes and 1 on 3, de-emphasis 0, margin
*   0.033 UI; lanes of zero offset and skew on CE11's parameter file (CE11i): code 0 on 5 and 1 on
*   3, level 2/3 or 3/3, de-emphasis 0, PI 29. At tt, on ctle v4 before its last change (CE9):
*   code 1 on 6 lanes and 2 on 2, margin 0.115 UI. The slow corner thus trains the codes with the
*   lowest zeros (0.91 and 1.12 GHz by the fit), and tt the middle of the range; no corner was
*   seen to train code 3, which stays for a corner whose R x C runs lower (ff's run was not made).
*   Kickback: the load is the same at every code, so the kickback is too: 11.1 mV peak to peak
*   at ss and 13.5 at tt at code 1 (CE15; the bench's transient runs at the reset code); ctle v3
*   gave 13.2 mV at its code 3 at tt (X19) and 7.0 at its code 1 (29 fF of load).
*   Noise: slin's noise from the bench's .noise (every source of the bench: the line's 50 ohm,
*   the termination, this block, the slicers in reset) over 10 MHz .. 35 GHz (the slicers' noise
*   bandwidth 1/(2 x 14.1 ps)): 10.4, 9.7, 12.6 mV rms at tt, ss, ff, beside the 2 mV rms that
*   the model assumes at the slicer input (noise_model_mv). Not met: docs/failures.md.
*   Noise budget at tt, device by device (a noise-only copy of the bench's deck, ngspice .noise
*   over 10 MHz .. 35 GHz, each device's integrated output noise, the terms in quadrature: run
*   QNS-v4 of docs/runs.md, "The quiet receive equaliser (2026-12-20)"; 10.33 mV in all):
*   share of the output noise power:
*   - the 1/16 replica, through the common-mode loop (vbn drives Nmn_off as well as Nmn_off_r):
*     79 %: Nmn_off_r 29.1, Nmp_t2_r 21.6, Nmn_dio_r 12.6, Rdeg_r 4.4, Nmn_mir_r 3.6, Nmp_pd_r 3.0
*   - the bias (Nmn_bd, Nmn_bm, Nmp_bref, Rbeta): 6.8 %
*   - the main path: Nmn_off 4.8 %, the mirrors 4.2 %, the tails 2.8 %, the pair 1.8 %
*   The model counts it: its noise at each decision is the root sum of squares of the slicers'
*   2 mV and this noise at the lane's peaking code, as the characterisation measures it
*   (model/README.md, "Noise"); with it the margin is 0 at every corner. A quieter cut (ctle
*   v6: the loop's control and the reference tail's bias behind RC filters, half the current
*   gain; 2.76 / 2.64 / 2.85 mV) had a smaller eye and was not kept (branches quiet and ctle6c;
*   docs/runs.md, "The quiet equaliser in the lane (2026-12-20)").
*   The step: the model's characterisation fits it at every code (CE11: the fitted step ends at
*   1.0043 .. 1.0081 at ss; the part refuses more than 0.02 from 1).
*   Start-up (scratch: all nodes at 0 V, the supply ramped over 200 ps): slin within 3.0, 1.1,
*   0.2 mV of its end 4 ns after at ss, tt, ff.
*   Common-mode loop over the 48 skewed corners (CE13): all 48 runs measured (X17 on ctle v3:
*   44, 4 voided by an operating point). The largest AC gain over DC at any code or level is
*   10.05 dB at 4.8 GHz (ff, res_scale 1.2, cap_scale 1.1, 0 C, 0.735 V), a broad peak on the
*   shelf (ctle v3's resonance at ff, res_scale 1.2, 105 C, 0.735 V: 19.6 dB at 4.8 GHz). Not
*   settled: at that corner (cap_scale 0.9) slin's noise peaks at 4.5 GHz at 515 nV/rtHz, twice
*   its low-frequency plateau (28.4 mV rms), and code 1's response ripples there (8.18 dB at 4
*   GHz, 7.1 at 5, 7.4 at 8): the loop is stable but lightly damped there (docs/failures.md).
*   Over the 48: peaking at codes 0 / 1 / 2 / 3 5.03 .. 9.95 / 4.27 .. 8.99 / 3.82 .. 8.41 /
*   3.30 .. 7.72 dB (at every run some code within 3 .. 8 dB, within 3 .. 6 dB at 34); DC gain
*   -0.60 .. +2.51 dB (below -0.5 at ss with res_scale 0.8, 105 C, 0.665 V), some level's DC
*   gain below 0 dB at 34 runs (the top level down to -4.23 dB); RLM 0.865 .. 0.985; power 469
*   .. 1167 uW (above 1000 at the 6 runs with res_scale 0.8, 105 C, 0.735 V); the level spread
*   0.61 .. 3.49 dB (above 2.5 at 12); kick 10.2 .. 17.5 mV; noise 6.5 .. 28.4 mV.
*   The transistor lane at ss on the codes of the model's ideal lanes (CE12): 0 symbol errors of 144;
*   the smallest sub-eye height at slin 57.0 mV (ck's low) and the smallest width 0.223 UI at
*   +-15 mV about its threshold (ckb's high; L21 at ss on ctle v3 and trained codes: 39.5 mV,
*   0 UI); heights ck
*   57.0, 67.2, 63.3 mV, ckb 59.4, 62.0, 60.6 mV; widths ck 0.303, 0.398, 0.345 UI, ckb 0.262,
*   0.327, 0.223 UI; RLM at the driver pad 0.982; the receiver's energy 0.042 pJ/bit. Its report
*   puts ck 7.9 ps before the mean eye centre (PI 31 nearest, 29 run) and the thresholds nearest
*   the sub-eye centres at codes 17 13 13 (12 12 12 run: the low one 12.5 mV under its centre):
*   the width at ss is held by the model's placement of the codes, which another run on the
*   report's codes would test (not made: two lane runs were the budget, CE6 and CE12).
* Cost of the bench: 63.5, 66.2 CPU-s at tt, ss (CE15, load average about 14 of 8 cores; 40.6 at
*   tt at about 15 before the shunts and the last change, CE1), against 46 .. 61 for the bench
*   before the level ACs and the noise (C3X9 .. C3X11).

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
Cdeg s1 s2 {30f*cap_scale}
* share a (4 fF, on at codes 0, 1, 2: nd3 high), b (4 fF, codes 0, 1: pk1b high), c (8 fF,
* code 0: nr0 high): two capacitors of twice the share with a transmission gate between them
* (NMOS gate the decode's output, PMOS gate its complement a3, pk1, o01); each inner node sits
* at the DC level of its own side, 1 Mohm to s1 or s2
Cda1 s1 na1 {8f*cap_scale}
Nmn_sda na1 nd3 na2 vss nmos_slvt l=21n nfin=4 asej=2916e-18 adej=2916e-18 psej=270e-9 pdej=270e-9
Nmp_sda na1 a3 na2 vdd pmos_slvt l=21n nfin=4 asej=2916e-18 adej=2916e-18 psej=270e-9 pdej=270e-9
Rba1 na1 s1 {1meg*res_scale}
Rba2 na2 s2 {1meg*res_scale}
Cda2 na2 s2 {8f*cap_scale}
Cdb1 s1 nb1 {8f*cap_scale}
Nmn_sdb nb1 pk1b nb2 vss nmos_slvt l=21n nfin=4 asej=2916e-18 adej=2916e-18 psej=270e-9 pdej=270e-9
Nmp_sdb nb1 pk1 nb2 vdd pmos_slvt l=21n nfin=4 asej=2916e-18 adej=2916e-18 psej=270e-9 pdej=270e-9
Rbb1 nb1 s1 {1meg*res_scale}
Rbb2 nb2 s2 {1meg*res_scale}
Cdb2 nb2 s2 {8f*cap_scale}
Cdc1 s1 nc1 {16f*cap_scale}
Nmn_sdc nc1 nr0 nc2 vss nmos_slvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Nmp_sdc nc1 o01 nc2 vdd pmos_slvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Rbc1 nc1 s1 {1meg*res_scale}
Rbc2 nc2 s2 {1meg*res_scale}
Cdc2 nc2 s2 {16f*cap_scale}
Nmp_t2 s2 vbp vdd vdd pmos_slvt l=21n nfin=48 asej=34992e-18 adej=34992e-18 psej=2646e-9 pdej=2646e-9
Nmp_ref d2 vref s2 vdd pmos_slvt l=21n nfin=64 asej=46656e-18 adej=46656e-18 psej=3510e-9 pdej=3510e-9
* ---- d2: NMOS diode and the loop-set offset sink; NMOS mirror 1:4 to pp
Nmn_dio d2 d2 vss vss nmos_slvt l=21n nfin=16 asej=11664e-18 adej=11664e-18 psej=918e-9 pdej=918e-9
Nmn_off d2 vbn vss vss nmos_slvt l=21n nfin=48 asej=34992e-18 adej=34992e-18 psej=2646e-9 pdej=2646e-9
Nmn_mir pp d2 vss vss nmos_slvt l=21n nfin=64 asej=46656e-18 adej=46656e-18 psej=3510e-9 pdej=3510e-9
* ---- PMOS low-voltage cascode mirror 1:2 into the load; a standing sink at x2 (class A)
Nmp_pd x1 pp vdd vdd pmos_slvt l=21n nfin=96 asej=69984e-18 adej=69984e-18 psej=5238e-9 pdej=5238e-9
Nmp_pcd pp vpc x1 vdd pmos_slvt l=21n nfin=96 asej=69984e-18 adej=69984e-18 psej=5238e-9 pdej=5238e-9
Nmp_out x2 pp vdd vdd pmos_slvt l=21n nfin=192 asej=139968e-18 adej=139968e-18 psej=10422e-9 pdej=10422e-9
Nmp_pco out vpc x2 vdd pmos_slvt l=21n nfin=192 asej=139968e-18 adej=139968e-18 psej=10422e-9 pdej=10422e-9
Nmn_ks x2 nb vss vss nmos_slvt l=21n nfin=32 asej=23328e-18 adej=23328e-18 psej=1782e-9 pdej=1782e-9
* ---- load
Rload out vss {700*res_scale}
Cload out vss {6f*cap_scale}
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
Nmp_pd_r x1_r pp_r vdd vdd pmos_slvt l=21n nfin=6 asej=4374e-18 adej=4374e-18 psej=378e-9 pdej=378e-9
Nmp_pcd_r pp_r vpc x1_r vdd pmos_slvt l=21n nfin=6 asej=4374e-18 adej=4374e-18 psej=378e-9 pdej=378e-9
Nmp_out_r x2_r pp_r vdd vdd pmos_slvt l=21n nfin=12 asej=8748e-18 adej=8748e-18 psej=702e-9 pdej=702e-9
Nmp_pco_r rep vpc x2_r vdd pmos_slvt l=21n nfin=12 asej=8748e-18 adej=8748e-18 psej=702e-9 pdej=702e-9
Nmn_ks_r x2_r nb vss vss nmos_slvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Rload_r rep vss {11200*res_scale}
* ---- common-mode loop: OTA (rep against vt) driving the offset sinks' gates vbn
Nmp_ota_t ot vbp vdd vdd pmos_slvt l=21n nfin=6 asej=4374e-18 adej=4374e-18 psej=378e-9 pdej=378e-9
Nmp_ota_a oa rep ot vdd pmos_lvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Nmp_ota_b vbn vt ot vdd pmos_lvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Nmn_ota_d oa oa vss vss nmos_slvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Nmn_ota_m vbn oa vss vss nmos_slvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Ccm vbn vss {140f*cap_scale}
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
