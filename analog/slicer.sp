* slicer: PMOS-input StrongARM comparator with a NOR SR output latch
*
* Function: samples inp - inn on the rising edge of ck and holds the decision for the whole
* 250 ps clock period: q = 1 (qb = 0) when inp > inn. inp is the DRAM pad after its 50 ohm
* termination (PAM4 levels about 0 .. 300 mV), inn its threshold from vsel (35 .. 265 mV). The
* input common mode is low, so the input pair is PMOS with its tail to vdd.
*
* Ports (direction, domain, swing):
*   inp   in   -       0 .. 0.3 V     the pad (gate of Nmp_in_p, 16 fins)
*   inn   in   -       35 .. 265 mV   the threshold (gate of Nmp_in_n, 16 fins; driven by vsel's
*                                     500 fF hold capacitor)
*   ck    in   vdd_rx  0 .. vdd       4 GHz clock from ckdrv (ck or ckb of rx); loads it with the
*                                     gates of Nmp_ckinv + Nmn_ckinv (6 + 6 fins); the wire load
*                                     of the ck net itself is in rx
*   q qb  out  vdd_rx  CMOS           decision and its complement, held for the period; each
*                                     drives a kit cell input (BUFx2_ASAP7_75t_R)
*   vdd vss            supply (vdd_rx in the lane) and ground
*
* Clock phases (ck rail to rail, 4 GHz, 50 % duty; ckn is ck inverted inside the block):
*   reset    ck = 0, ckn = vdd (about 125 ps): Nmp_tail off; Nmn_rst_* hold mp, mm, op, om at
*            0 V; tail floats down toward the inputs through the input pair; op = om = 0
*            leaves the NOR latch holding the last decision.
*   evaluate ck = vdd, ckn = 0 (about 125 ps): tail rises toward vdd; the input pair charges
*            mp and mm, then through Nmp_lat_* the outputs op and om; the cross-coupled pairs
*            regenerate: op -> vdd, om -> 0 V when inp > inn (the inn device, Nmp_in_n, then
*            carries more current into mp, the source of Nmp_lat_p). op = 1 sets q.
*
* Topology: vdd - Nmp_tail (gate ckn) - tail - Nmp_in_p (gate inp) / Nmp_in_n (gate inn) - mm / mp
* - Nmp_lat_m / Nmp_lat_p (gates op / om) - om / op - Nmn_lat_m / Nmn_lat_p (gates op / om) - vss;
* reset NMOS from mp, mm, op, om to vss (gate ckn); a NOR SR latch (S = op, R = om) gives q, qb:
* q = NOR(om, qb), qb = NOR(op, q). The PMOS StrongARM is the NMOS one mirrored: the outputs
* reset to 0 V, so the latch that follows is a NOR latch, which holds while both outputs are low.
* Inner nodes: ckn (clock, wire_clk); tail, mp, mm, op, om (StrongARM); xq, xqb (the nodes
* between the two series PMOS of each NOR). Reset: mp = mm = op = om = 0 V, ckn = vdd, tail
* between the inputs and vdd; evaluate: tail near vdd, mp and mm rise toward vdd, one of op/om at
* vdd and the other at 0 V; xq, xqb at vdd or following their output. These node voltages are
* read from the topology: no bench prints them. No static current but leakage.
*
* Results at tt (signoff sim build/rxrev/rxrev.toml rx_slicer_tran --corner tt, 2026-12-18,
* deck benches/slicer_tran.sp: three slicers on one 4 GHz clock, inputs +-3 mV about the low,
* middle and high thresholds, 72 samples): decision_errors 0 of 72; clk_to_q 55.5 ps at most
* (ck 50 % to q/qb 50 %), inside the 250 ps period; 63.5 uW for the three slicers, 21.2 uW a
* slicer, 5.3 fJ a decision at 4 GHz; kickback onto inn 0.82 .. 1.14 mV peak to peak on vsel's
* 500 fF (about 0.4 .. 0.6 fC an evaluation), mean vth 0.30 .. 0.39 mV above its tap, vth 10 ps
* after the clock edge within 0.07 mV of its tap. The kickback is mostly the same at every
* evaluation whatever the decision, since both mid nodes charge toward vdd each time (reasoned,
* not measured). ss and ff are not in this run.
*
* Mismatch (specification: 15 mV for one fin over sqrt(nfin), on every device): each input
* device of 16 fins has 15/sqrt(16) = 3.75 mV, the pair sqrt(2) x that = 5.30 mV at the input.
* Offset estimate, stated from a bisection on a DC input at tt, 150 mV, one device at a time
* shifted by +-1 sigma through delvtrand, root sum of squares (that deck is not in the
* repository and was not rerun on 2026-12-18): input pair 3.75 mV each, PMOS latch pair
* 2.97 mV each, NMOS latch pair 0.79 mV each, resets and tail < 0.06 mV: sigma about 6.9 mV
* (sqrt(2 x (3.75^2 + 2.97^2 + 0.79^2)) = 6.86 mV) against the specification's 11 mV
* (offset_sigma). Linear estimate, not a Monte Carlo. The mismatch bench (benches/mismatch.py,
* run M35 of 2026-12-20 at tt: every device of the six slicers, their selectors and the WCK path
* drawn at once over 20 fixed seeds, each offset by a bisection) measured 5.58 mV sigma over 120
* offsets, mean -3.61 mV (the nominal devices read -3 to -4 mV from the kickback through the
* equaliser's output impedance), largest 20.8 mV: the estimate is 19 % high.
*
* Input-referred noise (an estimate by hand, not a simulation: ngspice's devices are silent in a
* transient and no periodic noise analysis was run on this block): the integration nodes mp and
* mm hold about 1.1 to 1.3 fF each (an estimate of the input devices' drains, the latch PMOS
* sources and their wire); kT/C on one such node is 1.9 mV rms at tt (1.2 fF, 25 C). The noise
* sampled on the two nodes, referred to the input through the gain of the integration and with
* the input pair's channel noise over the aperture, is of that order: about 2 to 2.5 mV rms at
* tt and 2.3 to 3 mV at ss (105 C, the nodes charged more slowly). The model keeps the
* specification's 2 mV rms for the slicers (model/rx.py SLICER_NOISE_V), to which it adds the
* receive equaliser's own output noise in quadrature.
*
* Devices (ASAP7 BSIM-CMG, l=21n, nf=1; junctions asej=adej=nfin*27n*27n, psej=pdej=2*(nfin*27n+27n)):
*   name         role                 device     nfin  reason                                     alternative rejected
*   Nmp_in_p/n   input pair           pmos_lvt   16    offset: 5.30 mV from the pair, well inside  8 fins: 7.5 mV from the pair alone, too
*                                                      the specification's 11 mV; |Vgs| = tail    near 11 mV with the latch's share; NMOS
*                                                      - input, 0.4 .. 0.7 V with the tail near   pair: off below 0.3 V
*                                                      vdd and the inputs at 0 .. 0.3 V
*   Nmp_tail     tail switch          pmos_lvt   16    as wide as one input device: the tail      wider: more kickback through the tail
*                                                      stays near vdd while the pair integrates  node for little more speed
*   Nmp_lat_p/m  PMOS of the latch    pmos_lvt   8     half the input: passes the pair's current  as wide as the pair: more capacitance
*                (from mp/mm)                          to op/om, its offset divided by the gain   on mp/mm, slower
*                                                      of the integration phase
*   Nmn_lat_p/m  NMOS of the latch    nmos_lvt   4     regeneration to vss; NMOS is about twice  8 fins: more load on op/om, slower
*                                                      as strong a fin as PMOS                    rise of the winning side
*   Nmn_rst_mp/mm reset of mp, mm     nmos_lvt   2     clears the mid nodes in 125 ps with margin 1 fin: a slow reset at ss leaves
*   Nmn_rst_op/om reset of op, om     nmos_lvt   2     clears the outputs in 125 ps                memory of the last decision
*   Nmp_ckinv    clock inverter       pmos_lvt   6     drives ckn: tail gate (16) and 4 resets    driving the tail from ck directly:
*   Nmn_ckinv                         nmos_lvt   6     (2+2+2+2), 24 fins from 12: fan-out 2      the tail then evaluates on ck low
*   Nmp_norq_a/b, Nmp_norqb_a/b  NOR PMOS  pmos_lvt 4  two in series, twice the NMOS             a NAND latch: needs inverters after
*   Nmn_norq_a/b, Nmn_norqb_a/b  NOR NMOS  nmos_lvt 2  pull q/qb down against the held state     the StrongARM (its outputs reset low)
*   Cw_NET       wire loads           wire_clk x cap_scale on ckn, wire_local x cap_scale on every
*                                     other inner net and on q, qb
* The alternatives in the last column were reasoned from the sizes, not simulated.

.subckt slicer inp inn ck q qb vdd vss
* clock inverter: ckn is low while ck is high (evaluate)
Nmp_ckinv ckn ck vdd vdd pmos_lvt l=21n nfin=6 asej=4374e-18 adej=4374e-18 psej=378e-9 pdej=378e-9
Nmn_ckinv ckn ck vss vss nmos_lvt l=21n nfin=6 asej=4374e-18 adej=4374e-18 psej=378e-9 pdej=378e-9
* PMOS tail and input pair
Nmp_tail tail ckn vdd vdd pmos_lvt l=21n nfin=16 asej=11664e-18 adej=11664e-18 psej=918e-9 pdej=918e-9
Nmp_in_p mm inp tail vdd pmos_lvt l=21n nfin=16 asej=11664e-18 adej=11664e-18 psej=918e-9 pdej=918e-9
Nmp_in_n mp inn tail vdd pmos_lvt l=21n nfin=16 asej=11664e-18 adej=11664e-18 psej=918e-9 pdej=918e-9
* regenerative pair: PMOS from the mid nodes, NMOS to vss, cross-coupled
Nmp_lat_p op om mp vdd pmos_lvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Nmp_lat_m om op mm vdd pmos_lvt l=21n nfin=8 asej=5832e-18 adej=5832e-18 psej=486e-9 pdej=486e-9
Nmn_lat_p op om vss vss nmos_lvt l=21n nfin=4 asej=2916e-18 adej=2916e-18 psej=270e-9 pdej=270e-9
Nmn_lat_m om op vss vss nmos_lvt l=21n nfin=4 asej=2916e-18 adej=2916e-18 psej=270e-9 pdej=270e-9
* reset: mid and output nodes to vss while ck is low
Nmn_rst_mp mp ckn vss vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_rst_mm mm ckn vss vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_rst_op op ckn vss vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_rst_om om ckn vss vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
* NOR SR latch: op sets q, om resets it; both low (reset) holds
Nmp_norq_a xq om vdd vdd pmos_lvt l=21n nfin=4 asej=2916e-18 adej=2916e-18 psej=270e-9 pdej=270e-9
Nmp_norq_b q qb xq vdd pmos_lvt l=21n nfin=4 asej=2916e-18 adej=2916e-18 psej=270e-9 pdej=270e-9
Nmn_norq_a q om vss vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_norq_b q qb vss vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmp_norqb_a xqb op vdd vdd pmos_lvt l=21n nfin=4 asej=2916e-18 adej=2916e-18 psej=270e-9 pdej=270e-9
Nmp_norqb_b qb q xqb vdd pmos_lvt l=21n nfin=4 asej=2916e-18 adej=2916e-18 psej=270e-9 pdej=270e-9
Nmn_norqb_a qb op vss vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_norqb_b qb q vss vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
* wire loads: ckn is a clock net, the others local
Cw_ckn ckn vss {wire_clk*cap_scale}
Cw_tail tail vss {wire_local*cap_scale}
Cw_mp mp vss {wire_local*cap_scale}
Cw_mm mm vss {wire_local*cap_scale}
Cw_op op vss {wire_local*cap_scale}
Cw_om om vss {wire_local*cap_scale}
Cw_xq xq vss {wire_local*cap_scale}
Cw_xqb xqb vss {wire_local*cap_scale}
Cw_q q vss {wire_local*cap_scale}
Cw_qb qb vss {wire_local*cap_scale}
.ends slicer
