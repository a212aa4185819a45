* ctle: receive continuous-time linear equaliser between the DRAM pad and the six slicers
*
* Function: a linear amplifier of the single-ended pad voltage with a shelf of high-frequency
*   boost: DC gain +1.6 dB and gain at 4 GHz 5.6 dB above DC at tt (the pad at 150 mV), not
*   inverting (a pad above a threshold gives slin above it, so q = 1 of a slicer still means the
*   pad is above that threshold, and a higher threshold code is still a higher threshold in pad
*   terms). Its output, slin in rx, is the slicer input of all six slicers. No clock; no bias
*   from outside (a constant-gm reference inside); its output common mode is held by a loop on a
*   replica at 0.31 of vdd for a pad at its reference level (0.207 of vdd), the same kind of
*   ratio as the threshold ladder's taps (analog/vladder.sp), so that the ladder's windows follow
*   it over res_scale, vdd, process and temperature.
*   A 2-bit peaking code k = pk0 + 2*pk1 (0 .. 3) sets the boost at 4 GHz, rising with k, by
*   switching shares of the output's load capacitance: code 1, the reset code, is the response
*   of the fixed design before the code (within 0.1 dB at tt, ss, ff; see Results); code 0 adds
*   load capacitance (less boost, for the corners where code 1 peaks above 6 dB); codes 2 and 3
*   take load capacitance away (more boost at 4 GHz and the peak moved up, for the slow corner).
*   The DC transfer, and so the ladder's centring, is the same at every code.
*
* Ports (direction, domain, swing):
*   in    in   -       0 .. 0.3 V    the DRAM pad after its 50 ohm termination (rx's Rterm); the
*                                    gate of Nmp_in (64 fins, about 3 fF): no DC current
*   out   out  vdd_rx  0.05 .. 0.39 V  slin: the six slicers' inp (16-fin PMOS gates, 0.34 fF
*                                    each in reset, 1.0 fF evaluating) and the net's wire load
*                                    (both in rx); 700 ohm with 29 fF of its own at the reset
*                                    code 1 (59, 29, 17, 5 fF at codes 0 .. 3), so that the
*                                    slicers' kickback stays a few mV at the reset code (see
*                                    Results)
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
*     and Cdeg shorts it above its zero (1.14 GHz at tt): the boost. The boost's shelf is
*     1 + Rdeg/(1/gm_in + 1/gm_ref), about 4.5 at tt (gm 2.35 and 2.14 mS), with its pole near
*     5 GHz; the load's pole (Rload with about 40 fF at the output: Cload, the cascode's drain,
*     the slicers and the wire, near 6 GHz) and the mirrors' poles shape the rest.
*   current chain: Nmp_ref's drain d2 feeds an NMOS diode Nmn_dio in parallel with a sink
*     Nmn_off (the offset current, set by the loop), mirrored 1:1 by Nmn_mir into the input of a
*     low-voltage cascode PMOS mirror (Nmp_pd / Nmp_pcd, cascode gate vpc) whose output
*     (Nmp_out / Nmp_pco) is 8 times larger and feeds Rload to vss: out = 8 x Rload x (Nmp_ref's
*     current - Nmn_off's current). The sink lets Nmp_ref carry 135 uA at tt while the load
*     needs only out/Rload: its current moves by +-25 % over the pad's 0 .. 0.3 V instead of
*     7:1, which keeps 1/gm_ref (in series with Rdeg) nearly constant and the gain linear.
*   why not simpler: the first cut had the reference device's drain straight into a 2.4 kohm
*     load to vss (the same loop on its common mode): with a load current of out/RL the gain is
*     RL/(Rdeg + 1/gm_in + 1/gm_ref), and it gave -1.0 dB at ss; worse, on 2.4 .. 2.7 kohm the
*     six slicers' kickback moved their effective thresholds by -49, -25, +5 mV at 0.1, 0.2,
*     0.3 V (tt). A load of 700 ohm needs a current gain between the pair and the load, which
*     the mirrors give, and the sink keeps the pair's current, not the load's, nearly constant
*     (docs/failures.md, "Receive equaliser").
*   replica and loop: the replica copies tails, pair, Rdeg, d2 chain, mirrors and load at 1/16
*     (Nmp_*_r, Nmn_*_r, Rdeg_r, Rload_r; no Cdeg), with its input at vref, so its output rep is
*     the main output for a pad at vref. A 5-transistor OTA (PMOS pair Nmp_ota_a on rep,
*     Nmp_ota_b on vt; NMOS mirror; tail Nmp_ota_t) sets vbn, the gates of Nmn_off and
*     Nmn_off_r, so that rep = vt; Ccm on vbn is the loop's dominant pole (a step of 5 uA for
*     0.3 ns into vbn settles in about 0.6 ns, no ringing at tt, ss, ff in the scratch runs).
*   reference string: Rstr_top, Rstr_tc, Rstr_cr, Rstr_bot from vdd to vss: vt = 0.310, vpc =
*     0.260, vref = 0.207 of vdd (217, 182, 145 mV at tt), each decoupled to vss.
*   peaking code: the load capacitance at out is Cload (5 fF) and three capacitors each in
*     series with an NMOS switch to vss: Cld_b (12 fF, on while pk1 = 0: codes 0, 1), Cld_c
*     (12 fF, on at every code but 3), Cld_x (30 fF, on at code 0 only), so 59, 29, 17 and 5 fF
*     at codes 0 .. 3 (plus the switches' and the slicers' own). The decode is three gates on
*     vdd: pk1b = not pk1 (an inverter), nd3 = not (pk0 and pk1), nr0 = not (pk0 or pk1). Each
*     switch has its source at vss and its gate at 0 or vdd: the full vdd of drive whatever the
*     signal, and the capacitor's lower plate sits at 0 V, so an off switch leaves that capacitor
*     in series with its own drain junction (about 1 fF). At ss the load's pole (840 ohm with
*     about 44 fF there, near 4.3 GHz) is what turns the boost down at 2.3 GHz, so taking load
*     capacitance away raises the boost at 4 GHz and moves the peak up (to 4.4 GHz at ss, code
*     3), which the linear estimate of the lane's eye asks for (see Results).
*   why the load and not the degeneration: the first cut of the code switched shares of Cdeg,
*     each in series with a transmission gate between s1 and s2 (22 + 23 + 30 fF, 12 + 12 or
*     24 + 24 fins). At code 1 the gate that is on puts its resistance in series with its
*     capacitor and the one that is off hangs its junctions on s1 and s2: ss lost 0.5 dB at
*     4 GHz and 0.8 GHz of bandwidth while ff gained 0.2 dB; 48-fin gates lost more (their
*     junctions), 12-fin ones too (their resistance); more Cdeg (codes 2, 3) moved
*     the peak down at ss (2.0 GHz) and closed the estimate's eye there (docs/failures.md,
*     "Receive equaliser"). A series resistance on the load capacitance costs boost too (300
*     ohm on 24 fF: 0.44 dB at ss, a scratch run), hence 48-fin switches on Cld_b and Cld_c,
*     which are on at code 1 (0.07 dB); Cld_x's switch is on only at code 0, where the pole is
*     low anyway: 8 fins.
*   bias: a beta multiplier degenerated on the PMOS side (Nmp_bref diode, Nmp_bk of 4 times its
*     fins with Rbeta, NMOS mirror Nmn_bd / Nmn_bm): a current with gm x Rbeta about constant, so
*     that the pair's gm tracks the resistors over corners and the shelf 1 + Rdeg x gm / 2 holds;
*     vbp feeds every PMOS tail. Start-up: Nmn_su (drain and gate at vbp, source at nb) conducts
*     while vbp sits near vdd and nb near 0 V (no current) and pulls the loop into its working
*     point; there vbp - nb is 0.18 V at tt and it carries 0.2 uA (0.1 .. 0.4 uA at ss, ff).
*
* Inner nodes at tt, the pad at 150 mV (operating point, scratch run of this file; ss and ff in
*   brackets):
*   vt, vpc, vref   217.0, 182.0, 144.9 mV (206.2, 172.9, 137.7; 227.9, 191.1, 152.1)
*   vbp             407.6 mV (365.4; 436.5); nb 224.9 mV; rb 608.3 mV; the reference 16.9 uA
*                   (18.2; 21.2) in Nmp_bref, 15.3 uA in Nmp_bk
*   s1, s2          392.2, 395.8 mV (378.5, 380.2; 402.7, 411.6); tails 136.9, 136.6 uA (143.8,
*                   143.6; 173.7, 172.7); Nmp_in 138.1 uA, Nmp_ref 135.4 uA
*   d2              230.8 mV (215.1; 231.9): Nmn_dio 35.1 uA, Nmn_off 100.3 uA (115.3; 125.7)
*   pp, x1, x2      443.7, 495.0, 440.5 mV (437.8, 488.0, 406.2; 469.9, 515.8, 458.3); Nmp_pd
*                   38.5 uA, Nmp_out 321.4 uA (265.2; 405.3)
*   out             225.0 mV (222.7; 227.0)
*   rep, vbn        218.9, 228.6 mV (210.0, 234.6; 229.6, 230.2); ot 485.6 mV, oa 197.7 mV;
*                   OTA tail 15.9 uA
*   supply current  738 uA (684; 933), 517 uW (455; 686): run X9 (X10, X11)
*
* Devices (l = 21n all; junctions asej = adej = nfin*27n*27n, psej = pdej = 2*(nfin*27n + 27n)):
* | name                 | role                    | size            | why this size                                   | rejected alternative                     |
* |----------------------|-------------------------|-----------------|-------------------------------------------------|------------------------------------------|
* | Nmp_in               | in-side follower        | slvt, 64 fins   | 2.2 uA a fin: Vsg 0.24 V, so that s1 = pad +    | lvt: about 0.1 V more Vsg (the kit's     |
* |                      |                         |                 |   Vsg leaves its tail 0.17 V at ss with the pad |   I-V, reasoned), the tail near triode   |
* |                      |                         |                 |   at 0.3 V; gm 2.35 mS; the density of Nmp_ref  |   at ss; drain to a diode (Vds matched   |
* |                      |                         |                 |   (balance)                                     |   to Nmp_ref's): RLM 0.71, no headroom   |
* |                      |                         |                 |                                                 |   at a pad of 0 V                        |
* | Nmp_ref              | reference common gate   | slvt, 64 fins   | as Nmp_in: equal densities make a pad at vref   | half the fins: a larger 1/gm in series   |
* |                      |                         |                 |   give i = 0 at every corner                    |   with Rdeg, more spread over corners    |
* |                      |                         |                 |                                                 |   (reasoned)                             |
* | Nmp_t1, Nmp_t2       | tails                   | slvt, 32 fins   | 8 times Nmp_bref: 137 uA each at tt; Vsd of     | 48 fins on the in side: 70 uA more,      |
* |                      |                         |                 |   Nmp_t1 0.19 V (tt) and 0.17 V (ss) with the   |   for a smaller 1/gm_in only             |
* |                      |                         |                 |   pad at 0.3 V                                  |                                          |
* | Rdeg                 | degeneration            | 3100 ohm        | DC gain with the loads: 8 x 700 / (3100 + 1/gm  | 2500 ohm: about 1 dB more, the outer     |
* |                      |                         |                 |   terms), less the mirrors' losses: +1.6 dB at  |   levels at 0.017 and 0.43 V at ff       |
* |                      |                         |                 |   tt, +0.26 dB at ss                            |                                          |
* | Cdeg                 | boost capacitor         | 45 fF           | zero at 1.14 GHz: 5.6 dB at 4 GHz at tt, 4.8 at | 38 fF (ctle v1): 4.8, 4.2, 5.0 dB (X1 .. |
* |                      |                         |                 |   ss, 5.9 at ff (X9 .. X11), inside the 3 .. 6  |   X3), the estimate's smallest sub-eye   |
* |                      |                         |                 |   dB of the block list; the linear estimate of  |   at tt 59.0 mV, 0.281 UI (X12); 52 fF:  |
* |                      |                         |                 |   the lane's smallest sub-eye at tt (see        |   0.249 UI at best (scratch); 30 fF:     |
* |                      |                         |                 |   Results) 69.7 mV, 0.309 UI at de-emphasis 0   |   3.2 dB at tt (scratch)                 |
* | Nmn_dio              | d2 diode                | slvt, 16 fins   | 35 uA at tt: d2 at 0.23 V, Nmp_ref's Vsd 0.17 V | 8 fins: d2 about 0.09 V higher at the    |
* |                      |                         |                 |                                                 |   top level, Nmp_ref near triode         |
* | Nmn_off              | offset sink             | slvt, 48 fins   | takes 100 uA of Nmp_ref's 135 uA; 48 fins keep  | 16 fins: vbn 0.33 V, the OTA's output    |
* |                      |                         |                 |   vbn at 0.23 V, inside the OTA's output range  |   device in triode, 14 .. 25 mV of loop  |
* |                      |                         |                 |                                                 |   error at ss                            |
* | Nmn_mir              | NMOS mirror             | slvt, 16 fins   | 1:1 with Nmn_dio                                |                                          |
* | Nmp_pd, Nmp_pcd      | PMOS mirror input and   | slvt, 16 + 16   | 10 .. 73 uA over the pad's range: Vsg 0.26 ..   | 8 fins: pp down to 0.15 V at the top,    |
* |                      |   its cascode           |                 |   0.33 V                                        |   the cascode in triode                  |
* | Nmp_out, Nmp_pco     | PMOS mirror output and  | slvt, 128 + 128 | 8 times the input: 70 .. 560 uA into Rload; the | no cascode: its Vsd moves 0.3 V with     |
* |                      |   its cascode           |                 |   cascode keeps its Vsd from moving with out    |   out and DIBL bends the top (RLM 0.84   |
* |                      |                         |                 |                                                 |   at tt in an earlier cut)               |
* | Rload                | load                    | 700 ohm         | with about 40 fF at the output: 28 ps; the      | 2.7 kohm (the first cut): the kickback   |
* |                      |                         |                 |   kickback offset -7 mV at 0.1 V, -5 mV at      |   offset -49 mV at 0.1 V; 600 ohm: 50 uA |
* |                      |                         |                 |   0.2 V (tt)                                    |   more for about 1 mV less               |
* | Cload                | output capacitance      | 5 fF            | what stays at code 3, the least the code leaves | 6 fF: 0.06 dB less at code 3 at ss and   |
* |                      |   (fixed share)         |                 |   for the kickback; with Cld_b and Cld_c 29 fF, |   0.09 dB less at code 1 (scratch)       |
* |                      |                         |                 |   the fixed design's 30 less about 1 fF for the |                                          |
* |                      |                         |                 |   off switch of Cld_x and the on switches       |                                          |
* | Cld_b, Cld_c         | switched load shares    | 12 fF, 12 fF    | 29 fF at code 1 (the 30 fF that takes the six   | 10 fF (with 600 ohm), the fixed design's |
* |                      |                         |                 |   slicers' kickback), 17 fF at code 2, 5 fF at  |   study: -14.5 mV kickback at 0.1 V      |
* |                      |                         |                 |   code 3                                        |                                          |
* | Cld_x                | code 0's extra load     | 30 fF           | 3.1 dB at tt, 4.0 at ff, and 6 dB or less over  | 16 fins on its switch: 0.02 dB less at   |
* |                      |                         |                 |   the skewed corners where code 1 exceeds it    |   code 1 (its junction; scratch)         |
* | Nmn_slb, Nmn_slc     | switches of Cld_b/c     | slvt, 48 fins   | on at code 1: their resistance in series with   | 12 fins: 0.47 dB of ss's 4 GHz gain; 96: |
* |                      |                         |                 |   12 fF costs 0.16 dB of ss's 4 GHz gain (6 fF  |   0.10 dB, twice the junction at code 3  |
* |                      |                         |                 |   of Cload; scratch)                            |   (scratch)                              |
* | Nmn_slx              | switch of Cld_x         | slvt, 8 fins    | on only at code 0                               |                                          |
* | Nmp_ik1 .. Nmn_nr1   | decode (inverter, NAND, | slvt, 1 fin     | static gates; they drive the switches' gates    |                                          |
* |                      |   NOR)                  |                 |   only                                          |                                          |
* | Nmp_*_r, Nmn_*_r     | replica                 | 1/16 of each    | the same densities; with its own in side at     | no in side: Nmp_in's Vsd differs from    |
* |                      |                         |                 |   vref it copies the main pair's balance        |   Nmp_ref's, 7 .. 15 mV of CM error      |
* | Rdeg_r, Rload_r      | replica resistors       | 49.6 k, 11.2 k  | 16 times Rdeg and Rload                         |                                          |
* | Nmp_ota_a/b          | OTA pair                | lvt, 8 fins     | lvt lifts ot to 0.49 V: room above vbn          | slvt: ot 0.41 V, the output device in    |
* |                      |                         |                 |                                                 |   triode                                 |
* | Nmp_ota_t            | OTA tail                | slvt, 4 fins    | 16 uA: with Ccm the loop settles in about 1 ns  | 12 fins: 30 uA more for the same loop    |
* | Nmn_ota_d/m          | OTA mirror              | slvt, 8 fins    |                                                 |                                          |
* | Ccm                  | loop compensation       | 70 fF           | dominant pole on vbn; 30 fF rang at ff          |                                          |
* | Nmp_bref, Nmp_bk     | beta multiplier         | slvt, 4 and 16  | K = 4; the tails mirror Nmp_bref 8:1            | a diode with a resistor to vss: the      |
* |                      |                         |                 |                                                 |   current follows vdd - Vsg, the gain    |
* |                      |                         |                 |                                                 |   spread over corners grows              |
* | Rbeta                | its resistor            | 6000 ohm        | 17 uA at tt                                     |                                          |
* | Nmn_bd, Nmn_bm       | its NMOS mirror         | slvt, 8 fins    |                                                 |                                          |
* | Nmn_su               | start-up                | lvt, 2 fins     | on only while vbp - nb is large (no current)    | 1 Mohm from vdd to nb: 10 ns and more to |
* |                      |                         |                 |                                                 |   start, the lane idles 5 ns             |
* | Rstr_*               | reference string        | 40 kohm in all  | 17.5 uA; vt, vpc, vref settle in about 1 ns     | 60 kohm: slower start                    |
* | Cdec_vt/vpc/vref/vbp | decoupling              | 20, 50, 50, 50 fF | hold the gates against the signal's coupling  | none on vref and vbp: the response fell  |
* |                      |                         |                 |                                                 |   about 1.3 dB more at 4 GHz             |
* | Cw_NET               | wire loads              | wire_local      | every inner net is a local net                  |                                          |
* The alternatives in the last column were simulated in scratch runs of the prototype of this
* block (under build/, not committed), except where a reason is given without a figure.
*
* Results of ctle v3, the peaking code (signoff sim signoff/ebb_quad.toml ctle --corner
* tt,ss,ff -j 1 --out build/sim/X14, deck benches/ctle.sp with its post script, 2026-12-19; run
* X14; the fixed design ctle v2 of runs X9 tt, X10 ss, X11 ff in brackets), at the reset code 1:
*   | figure                         | tt       | ss       | ff       |
*   |--------------------------------|----------|----------|----------|
*   | dc_gain_db (pad 150 mV)        | 1.56 (1.56) | 0.25 (0.26) | 1.87 (1.87) |
*   | peaking_db (4 GHz against DC)  | 5.58 (5.62) | 4.76 (4.83) | 5.88 (5.91) |
*   | peak_db, peak_ghz              | 5.90, 3.32 | 5.33, 2.30 | 6.09, 4.59 |
*   | bw_ghz (-3 dB against DC)      | 14.5     | 10.2     | 19.2     |
*   | levels for pad 0/100/200/300 mV| 47.5, 164.8, 284.2, 390.9 | 74.9, 171.0, 273.1, 358.5 | 42.5, 164.7, 288.4, 402.8 |
*   | rlm of those levels            | 0.933 (0.933) | 0.903 (0.903) | 0.952 (0.952) |
*   | span_gain_db (0 to 300 mV)     | 1.17     | -0.49    | 1.59     |
*   | cm_mv (pad 150 mV)             | 225.0    | 222.7    | 227.0    |
*   | current_ua, power_uw           | 738, 517 (517) | 684, 455 (455) | 933, 686 (686) |
*   | rise_ps (10-90 %, pad 100 -> 200 mV) | 18.8 | 26.4  | 14.6     |
*   | overshoot_pct                  | 66.9     | 60.0     | 66.4     |
*   | kick_pp_mv (six slicers clocked) | 7.0    | 5.5      | 9.0      |
*   Each peaking code (the same run; the bench's op, ac and dc sweep at each code in turn):
*   peaking at 4 GHz against DC / peak's frequency / DC gain, dB, GHz, dB:
*   | code | tt                 | ss                 | ff                 |
*   |------|--------------------|--------------------|--------------------|
*   | 0    | 3.07 / 2.89 / 1.56 | 1.87 / 1.91 / 0.26 | 4.00 / 4.18 / 1.87 |
*   | 1    | 5.58 / 3.32 / 1.56 | 4.76 / 2.30 / 0.25 | 5.88 / 4.59 / 1.87 |
*   | 2    | 6.27 / 3.48 / 1.56 | 5.71 / 2.41 / 0.25 | 6.30 / 4.80 / 1.87 |
*   | 3    | 6.82 / 6.33 / 1.56 | 6.50 / 4.38 / 0.25 | 6.63 / 5.03 / 1.86 |
*   The DC levels, RLM (0.933, 0.903, 0.952) and power (517, 455, 686 uW) are those of code 1
*   at every code (the switched capacitors carry no DC). At code 3 at tt (X19, the bench with
*   peaking_code 3): rise 13.6 ps, overshoot 90.6 %, slin 13.2 mV peak to peak with the six
*   slicers clocked (7.0 mV at code 1): the kickback grows as the load capacitance goes.
*   Over the skewed corners of X6 at each code (X17; 44 of the 48 runs measured, 4 voided by a
*   failed operating point, docs/failures.md): at every one of the 44 some code gives 3 .. 6 dB
*   at 4 GHz (code 0 where code 1 exceeds 6 dB: 5.57 dB at most); peaking over the 44 at codes
*   0 / 1 / 2 / 3: 1.05 .. 5.57, 3.50 .. 8.78, 3.88 .. 9.86, 4.18 .. 10.80 dB; DC gain -1.88 ..
*   +2.26 dB (below 0 dB at the 6 corners of X6, the same at every code), RLM 0.837 .. 0.961,
*   371 .. 871 uW. At ff with res_scale 1.2, 105 C, 0.735 V the common-mode loop resonates
*   (a peak of 19.6 dB at 4.8 GHz at code 1 with cap_scale 0.9, scratch; docs/failures.md): open.
*   Linear estimate of the lane's eye at the slicer input at each code (X18: the estimate of X12
*   on this run's AC and DC sweeps of each code, the model's parameter files of the corner, level
*   codes 4/3, 2/3, 1/4, 3/3 and de-emphasis 0 .. 3 searched, the best kept): smallest sub-eye
*   at +-15 mV
*   | code | tt               | ss               | ff               |
*   |------|------------------|------------------|------------------|
*   | 0    | 53.4 mV 0.197 UI | 30.6 mV 0 UI     | 51.7 mV 0.133 UI |
*   | 1    | 56.6 mV 0.302 UI | 41.6 mV 0.106 UI | 62.3 mV 0.306 UI |
*   | 2    | 64.3 mV 0.364 UI | 47.2 mV 0.164 UI | 64.7 mV 0.356 UI |
*   | 3    | 62.5 mV 0.400 UI | 50.7 mV 0.158 UI | 64.2 mV 0.397 UI |
*   (the model's own equaliser section in place of this run's gives 70.6 mV 0.302 UI, 41.1 mV
*   0.102 UI, 63.3 mV 0.310 UI at tt, ss, ff). At ss no code reaches the specification's 0.30 UI
*   in this estimate: more boost at 4 GHz with the peak moved up opens ss from 0.106 to 0.16 UI,
*   and the estimate's width stays near there with more bandwidth still (a further zero and
*   pole multiplied into the response of the fixed design with a 15 fF load, scratch: 0.21 UI
*   at most). On L12's trained codes (2/3, de-emphasis 1, PI
*   1, thresholds 22 13 5 / 22 13 6) the estimate gives 41.6, 44.1, 44.0 mV and 0.045, 0.110, 0
*   UI at codes 1, 2, 3: code 2 is the estimate's pick at ss; on L11's codes at tt 66.7, 64.3,
*   62.5 mV and 0.300, 0.364, 0.420 UI: code 3 at tt. The estimate has no kickback.
*   In the transistor lane at ss on L12's trained codes (level 2/3, de-emphasis 1, PI 1,
*   thresholds 22 13 5 / 22 13 6) at peaking code 2 (docs/runs.md, L16): 1 symbol error of 144,
*   smallest sub-eye at slin 38.8 mV and 0 UI wide at +-15 mV about its threshold (L12 at the
*   fixed design: 0 errors, 37.2 mV, 0 UI), heights 38.8 .. 52.3 mV, widths at the thresholds
*   themselves 0.340 UI at least (L12: 0.262); its report puts the thresholds 2.5 to 10.5 mV under
*   code 2's sub-eye centres and ck 11.3 ps early: the codes were trained at code 1.
*   With the PI and thresholds that L16's report put nearest the centres (PI 4, 24 14 9 /
*   24 14 9; L18): 3 errors of 144, smallest sub-eye 39.9 mV and 0 UI wide at +-15 mV (ckb's low
*   sub-eye), the others 0.10 .. 0.25 UI, at least 0.361 UI at the thresholds themselves. The
*   specification's 40 mV and 0.30 UI at ss stay unmet at code 2 on hand-set codes; code 3 in
*   the lane, the lane at tt on code 3 and a training of the code were not run here.
*
* Results of the fixed design before the code, ctle v2 (signoff sim signoff/ebb_quad.toml ctle
* --corner C --out build/sim/ctle_C, the bench before its per-code sweeps, 2026-12-19; runs X9
* tt, X10 ss, X11 ff):
*   | figure                         | tt       | ss       | ff       |
*   |--------------------------------|----------|----------|----------|
*   | dc_gain_db (pad 150 mV)        | 1.56     | 0.26     | 1.87     |
*   | peaking_db (4 GHz against DC)  | 5.62     | 4.83     | 5.91     |
*   | peak_db, peak_ghz              | 5.93, 3.32 | 5.36, 2.30 | 6.13, 4.59 |
*   | bw_ghz (-3 dB against DC)      | 14.6     | 10.2     | 19.3     |
*   | levels for pad 0/100/200/300 mV| 47.5, 164.8, 284.2, 390.9 | 74.9, 171.0, 273.1, 358.5 | 42.5, 164.7, 288.4, 402.8 |
*   | rlm of those levels            | 0.933    | 0.903    | 0.952    |
*   | span_gain_db (0 to 300 mV)     | 1.17     | -0.49    | 1.59     |
*   | cm_mv (pad 150 mV)             | 225.0    | 222.7    | 227.0    |
*   | current_ua, power_uw           | 738, 517 | 684, 455 | 933, 686 |
*   | rise_ps (10-90 %, pad 100 -> 200 mV) | 18.8 | 26.2  | 14.5     |
*   | overshoot_pct                  | 67.5     | 60.7     | 67.1     |
*   | kick_pp_mv (six slicers clocked) | 6.6    | 5.1      | 8.6      |
*   ctle v1 had Cdeg 38 fF (runs X1, X2, X3): peaking 4.78, 4.20, 4.99 dB, the same DC figures.
*   The overshoot is the shelf: a step reaches the boosted gain first and settles to the DC
*   gain with the zero's time constant. Over skewed corners (res_scale 0.8 and 1.2 against
*   cap_scale 0.9 and 1.1, vdd 0.665 and 0.735 V, 0 and 105 C, at each process; 48 runs, X6):
*   peaking 3.55 .. 8.81 dB (12 above 6 dB, the largest at ff with res_scale 1.2 and 0.735 V),
*   DC gain -1.87 .. +2.53 dB (6 below 0 dB: ss and tt with res_scale 0.8 at 105 C), RLM 0.837
*   .. 0.967, 371 .. 871 uW (docs/runs.md, X6). The fixed design holds 3 .. 6 dB at the three
*   corners of the specification's table, not over every skew of them.
*   Linear estimate of the lane's eye at the slicer input (a scratch script, not a signoff
*   figure: the model's normalised pad step of model/params/C.json through this block's AC
*   response of X9 .. X11, pad to slin with its phase, the model's DC table through its DC
*   transfer, the re-centred ladder, PRBS7 of 127 symbols, no neighbour; model/eye.py's eye
*   centre and sub-eyes at +-15 mV), smallest sub-eye at level codes 4/3 and de-emphasis 0, 1, 2:
*     tt  69.7 mV 0.309 UI,  56.2 mV 0.289 UI,  41.7 mV 0 UI
*     ss  34.2 mV 0 UI,      39.9 mV 0.049 UI,  35.3 mV 0 UI
*     ff  62.8 mV 0.330 UI,  57.5 mV 0.253 UI,  53.9 mV 0.114 UI
*   At ss it stays below the specification's 40 mV and 0.30 UI: there the boost peaks at 2.3 GHz
*   and the bandwidth is 10.2 GHz (X10), against 3.3 and 14.6 GHz at tt; the ss corner needs
*   more boost than this fixed design gives it (docs/failures.md, "Receive equaliser").
*   In the transistor lane at tt on hand-set codes (docs/runs.md, X8 and X13; level 4/3,
*   de-emphasis 0): 0 errors of 144, smallest sub-eye at slin 65.8 mV and 0.237 UI (thresholds
*   raised for the kickback offset below) and 65.6 mV and 0.301 UI (thresholds at the sub-eye
*   centres, PI 40: 2 errors, the high sub-eye's late side); the receiver's share of energy
*   0.040 pJ/bit (it was 0.0085 without this block), the lane's 0.917 pJ/bit.
*   Kickback (ctle v1, Cdeg 38 fF, which does not touch the output node; a scratch deck: the pad
*   ramped 0 .. 0.3 V over 38 ns through this block into six
*   slicers clocked at 4 GHz, thresholds 0.1, 0.2, 0.3 V; the DC output at the ramp's value
*   where each slicer's decisions turn from 0 to 1, less its threshold): -6.7, -4.8, +0.4 mV on
*   ck and -7.9, -3.6, +1.5 mV on ckb at tt; -5.5 .. +0.5 mV at ss, -10.9 .. +0.6 mV at ff (the
*   ramp moves 2 mV a clock period: that is the resolution). The slicers thus decide a few mV
*   below the DC level at their input, most at the low threshold; the threshold training takes
*   it with their offsets. Not a signoff bench.
*   Start-up (a scratch deck: the supply ramped over 200 ps, all nodes from 0 V, as the lane
*   bench starts): the output is within 3 mV of its final level by 4 ns at tt, ss and ff (the
*   reference string's decoupling sets the tail of it).

.subckt ctle in out pk0 pk1 vdd vss
* ---- reference string: vt (output common-mode target), vpc (cascode gates), vref (reference
* input), all fixed shares of vdd; 16.7 uA at tt
Rstr_top vdd vt {27600*res_scale}
Rstr_tc vt vpc {2000*res_scale}
Rstr_cr vpc vref {2120*res_scale}
Rstr_bot vref vss {8280*res_scale}
Cdec_vt vt vss {20f*cap_scale}
Cdec_vpc vpc vss {50f*cap_scale}
Cdec_vref vref vss {50f*cap_scale}
* ---- constant-gm bias (beta multiplier, degenerated on the PMOS side) and its start-up
Nmp_bref vbp vbp vdd vdd pmos_slvt l=21n nfin=4 asej=2916e-18 adej=2916e-18 psej=270e-9 pdej=270e-9
Nmp_bk nb vbp rb vdd pmos_slvt l=21n nfin=16 asej=11664e-18 adej=11664e-18 psej=918e-9 pdej=918e-9
Rbeta vdd rb {6000*res_scale}
Nmn_bd nb nb vss vss nmos_slvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Nmn_bm vbp nb vss vss nmos_slvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Nmn_su vbp vbp nb vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Cdec_vbp vbp vdd {50f*cap_scale}
* ---- input pair: in-side follower, RC degeneration, reference-side common gate
Nmp_t1 s1 vbp vdd vdd pmos_slvt l=21n nfin=32 asej=23328e-18 adej=23328e-18 psej=1782e-9 pdej=1782e-9
Nmp_in vss in s1 vdd pmos_slvt l=21n nfin=64 asej=46656e-18 adej=46656e-18 psej=3510e-9 pdej=3510e-9
Rdeg s1 s2 {3100*res_scale}
Cdeg s1 s2 {45f*cap_scale}
Nmp_t2 s2 vbp vdd vdd pmos_slvt l=21n nfin=32 asej=23328e-18 adej=23328e-18 psej=1782e-9 pdej=1782e-9
Nmp_ref d2 vref s2 vdd pmos_slvt l=21n nfin=64 asej=46656e-18 adej=46656e-18 psej=3510e-9 pdej=3510e-9
* ---- d2: NMOS diode and the loop-set offset sink; NMOS mirror 1:1 to pp
Nmn_dio d2 d2 vss vss nmos_slvt l=21n nfin=16 asej=11664e-18 adej=11664e-18 psej=918e-9 pdej=918e-9
Nmn_off d2 vbn vss vss nmos_slvt l=21n nfin=48 asej=34992e-18 adej=34992e-18 psej=2646e-9 pdej=2646e-9
Nmn_mir pp d2 vss vss nmos_slvt l=21n nfin=16 asej=11664e-18 adej=11664e-18 psej=918e-9 pdej=918e-9
* ---- PMOS low-voltage cascode mirror 1:8 into the load
Nmp_pd x1 pp vdd vdd pmos_slvt l=21n nfin=16 asej=11664e-18 adej=11664e-18 psej=918e-9 pdej=918e-9
Nmp_pcd pp vpc x1 vdd pmos_slvt l=21n nfin=16 asej=11664e-18 adej=11664e-18 psej=918e-9 pdej=918e-9
Nmp_out x2 pp vdd vdd pmos_slvt l=21n nfin=128 asej=93312e-18 adej=93312e-18 psej=6966e-9 pdej=6966e-9
Nmp_pco out vpc x2 vdd pmos_slvt l=21n nfin=128 asej=93312e-18 adej=93312e-18 psej=6966e-9 pdej=6966e-9
Rload out vss {700*res_scale}
Cload out vss {5f*cap_scale}
* ---- peaking code: switched shares of the load capacitance, each in series with an NMOS switch to vss
Cld_b out nlb {12f*cap_scale}
Nmn_slb nlb pk1b vss vss nmos_slvt l=21n nfin=48 asej=34992e-18 adej=34992e-18 psej=2646e-9 pdej=2646e-9
Cld_c out nlc {12f*cap_scale}
Nmn_slc nlc nd3 vss vss nmos_slvt l=21n nfin=48 asej=34992e-18 adej=34992e-18 psej=2646e-9 pdej=2646e-9
Cld_x out nlx {30f*cap_scale}
Nmn_slx nlx nr0 vss vss nmos_slvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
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
* ---- replica at 1/16 (input at vref, no degeneration capacitor), output rep
Nmp_t1_r s1_r vbp vdd vdd pmos_slvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmp_in_r vss vref s1_r vdd pmos_slvt l=21n nfin=4 asej=2916e-18 adej=2916e-18 psej=270e-9 pdej=270e-9
Rdeg_r s1_r s2_r {49600*res_scale}
Nmp_t2_r s2_r vbp vdd vdd pmos_slvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmp_ref_r d2_r vref s2_r vdd pmos_slvt l=21n nfin=4 asej=2916e-18 adej=2916e-18 psej=270e-9 pdej=270e-9
Nmn_dio_r d2_r d2_r vss vss nmos_slvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmn_off_r d2_r vbn vss vss nmos_slvt l=21n nfin=3 asej=2187e-18 adej=2187e-18 psej=216e-9 pdej=216e-9
Nmn_mir_r pp_r d2_r vss vss nmos_slvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmp_pd_r x1_r pp_r vdd vdd pmos_slvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmp_pcd_r pp_r vpc x1_r vdd pmos_slvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmp_out_r x2_r pp_r vdd vdd pmos_slvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Nmp_pco_r rep vpc x2_r vdd pmos_slvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Rload_r rep vss {11200*res_scale}
* ---- common-mode loop: OTA (rep against vt) driving the offset sinks' gates vbn
Nmp_ota_t ot vbp vdd vdd pmos_slvt l=21n nfin=4 asej=2916e-18 adej=2916e-18 psej=270e-9 pdej=270e-9
Nmp_ota_a oa rep ot vdd pmos_lvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Nmp_ota_b vbn vt ot vdd pmos_lvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Nmn_ota_d oa oa vss vss nmos_slvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Nmn_ota_m vbn oa vss vss nmos_slvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Ccm vbn vss {70f*cap_scale}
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
Cw_nlb nlb vss {wire_local*cap_scale}
Cw_nlc nlc vss {wire_local*cap_scale}
Cw_nlx nlx vss {wire_local*cap_scale}
Cw_pk1b pk1b vss {wire_local*cap_scale}
Cw_nd3 nd3 vss {wire_local*cap_scale}
Cw_ndm ndm vss {wire_local*cap_scale}
Cw_nrm nrm vss {wire_local*cap_scale}
Cw_nr0 nr0 vss {wire_local*cap_scale}
.ends ctle
