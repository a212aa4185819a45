* pi: CML current-steering phase interpolator, 2 quadrant bits and 16 thermometer unit cells.
*
* Function: the output is the sum of two of the four buffered WCK phases, weighted by how many
*   of 16 equal unit cells each gets. Code c = 16*quadrant + k (docs/conventions.md, "Codes";
*   ebbquad/codes.py): quadrant = 2*s1 + s0, k = number of t0..t(k-1) high. Phase at code c is
*   ideally 90*(quadrant + k/16) degrees of WCK after wi, 3.906 ps a code: weights (16-k) on
*   the quadrant's leading phase (the A inputs) and k on the next (the B inputs):
*     quadrant 0: A = I,  B = Q      quadrant 1: A = Q,  B = IB
*     quadrant 2: A = IB, B = QB     quadrant 3: A = QB, B = I
*   From code 63 (1 unit on QB, 15 on I) to code 0 (all 16 on I) the phase moves one more step.
*   A CML interpolator with thermometer current steps followed by an AC buffer, as in "Design of
*   a PAM4 transmitter for a PAM4-binary bridge", Section 3.3.1.
* Clock phases: none of its own; the output follows the mixed WCK phase (4 GHz).
*
* Ports (direction, domain, swing):
*   i ib q qb      in   vdd   CML from wckbuf: 0.588..0.640 V at tt (mean 0.613 V), near-
*                             triangular, 4 GHz; each drives four transmission gates (one on)
*   s0 s1          in   vdd   static CMOS, quadrant select (s0 the LSB)
*   t0..t15        in   vdd   static CMOS, thermometer; tj high puts unit j on the B inputs
*   ibias          in   -     DC current into the pin from outside the IP: 25 uA typical
*                             ({25u/res_scale} on the bench); the pin is a diode-connected NMOS
*                             at 0.356 V
*   outp outn      out  vdd   CML, mean 0.506 V (vdd - 0.19 V) at tt; per side 65 mV peak to
*                             peak at code 0, 52 mV at code 4, 40 mV at codes 8 and 24 (smallest
*                             mid-quadrant; differential +-65 .. +-40 mV), 4 GHz, to ckdrv
*                             (AC-coupled there); outp high when the selected mix is high
*   vdd vss             supply (0.7 V typical) and ground
*
* Topology: 16 unit cells on 2 kohm loads. Each cell: a mirror source (12.0..12.2 uA), an
*   inverter making tbj = not tj, two steering switches (gates tbj and tj) and two small NMOS
*   pairs, one on the A inputs and one on the B inputs; the unit's current flows in one of its
*   two pairs. Every conducting pair thus carries one unit current, so each input's share of the
*   transconductance is k/16 whatever the pairs' inversion level (up to the units' mismatch);
*   the first cut had one shared pair for A and one for B, whose gm grows slower than their
*   current, and bent the code-to-phase curve (that cut is not kept and its figure is not
*   restated here). The quadrant bits choose the phases on the A and B gates through
*   transmission-gate multiplexers: the selection sits in the signal path, not in the current
*   path, so the current path under the loads is only pair, switch and source (three devices in
*   0.665 V at the slow corner). Every path from the four inputs to the pairs is the same (one
*   gate on, three off), so the four quadrants see the same delay.
*   205 transistors, 2 resistors, 1 capacitor, 85 wire loads.
*
* Inner nodes at tt: "static" = operating point with the inputs at benches/pi.sp's t = 0 levels
*   (i = 0.523 V, ib = 0.700 V) at code 0; "balanced" = all four inputs at 0.642 V (wckbuf's
*   outputs with its inputs at vdd/2), codes 0 and 8; "clocked" = transient, 1.5..2.5 ns.
*   ap an bp bn     the selected wckbuf outputs: 0.523 / 0.700 V static, 0.642 V balanced
*   u0..u15         unit source drains: 0.254 V static, 0.292 V balanced; 12.0 uA a unit static,
*                   12.2 uA balanced (the 2:4 mirror gives less than 12.5 uA: its Vds is below
*                   the diode's 0.356 V)
*   ta0..ta15       tails of the A pairs, tb_0..tb_15 tails of the B pairs: the conducting one
*                   0.296 V static, 0.342 V balanced; the unused one floats at its gates less a
*                   threshold or at the output level (0.390 V static, 0.505 V balanced)
*   tb0..tb15       tj inverted (static CMOS; note tbj, the complement, against tb_j, the tail)
*   ibias           0.356 V, 25.0 uA in the diode
*   outp outn       0.388 / 0.628 V static at code 0; 0.505 V balanced (97.6 uA a side);
*                   mean 0.506 V clocked
*   s0b s1b, sel0..sel3 / sel0b..sel3b   decode: one-hot quadrant select and complements, rail
*                   to rail; nx0..nx3 the NAND stacks' middle nodes
*   supply current  217 uA static, 220 uA balanced, 218 uA mean clocked (25 uA of it the bias)
*
* Devices (l = 21n all; junctions asej = adej = nfin*27n*27n, psej = pdej = 2*(nfin*27n + 27n)):
* | name                  | n  | role                   | size        | why this size                                 | rejected alternative                     |
* |-----------------------|----|------------------------|-------------|-----------------------------------------------|------------------------------------------|
* | Nmn_pa_pj, Nmn_pa_nj  | 32 | unit pairs, A inputs   | slvt nfin=1 | 6.1 uA a device at balance, gm 69 uS (gm/Id   | one shared pair for A, one for B: gm not |
* | Nmn_pb_pj, Nmn_pb_nj  | 32 | unit pairs, B inputs   | slvt nfin=1 |   11.4 /V: moderate inversion), Vgs 0.30 V,   |   proportional to k; 4 pairs with        |
* |                       |    |                        |             |   tails at 0.34 V; smallest gate load on the  |   quadrant switches under them: no       |
* |                       |    |                        |             |   multiplexers (cgg 0.03..0.05 fF)            |   headroom                               |
* | Rl_outp, Rl_outn      | 2  | loads                  | 2 kohm      | 195 uA: mean 0.505 V; 40..65 mV a side from   | 1.25 kohm: the same current gives less   |
* |                       |    |                        |             |   wckbuf's 52 mV; small-signal gain 1.59,     |   swing for ckdrv                        |
* |                       |    |                        |             |   -3 dB at 7.8 GHz (code 0), 8.2 GHz (code 8) |                                          |
* | Nmn_tg_*, Nmp_tg_*    | 32 | input multiplexers     | slvt 2 + 2  | ~3.5 kohm on at 0.64 V, nearly all in the     | larger: more off-gate coupling of the    |
* |                       |    | (16 gates)             |             |   PMOS (gds 285 uS; the NMOS, at 58 mV of Vgs,|   unselected phases                      |
* |                       |    |                        |             |   gives 0.5 uS), into ~2.5 fF: ~9 ps, the same|                                          |
* |                       |    |                        |             |   for the four paths                          |                                          |
* | Nmn_swaj, Nmn_swbj    | 32 | unit steering switches | slvt nfin=2 | 12.0..12.2 uA at Vgs 0.41..0.45 V: 43..49 mV  | gate-switched sources: 3 more devices a  |
* |                       |    |                        |             |   drop                                        |   unit                                   |
* | Nmn_cs0..15           | 16 | unit current sources   | lvt nfin=2  | half the diode: 12.0..12.2 uA; Vds 0.25..0.29 | longer L: the kit's devices are 21 nm    |
* |                       |    |                        |             |   V against vdssat 0.126 V                    |   here                                   |
* | Nmn_bias              | 1  | bias diode             | lvt nfin=4  | 25 uA reference, 2:1 to each unit             |                                          |
* | Cdec_ibias            | 1  | bias decoupling        | 50 fF       | holds the mirror gate against the Cgd kicks of|                                          |
* |                       |    |                        |             |   the 16 sources (tail ripple at 8 GHz)       |                                          |
* | Nm*_tinv0..15         | 32 | tj inverters           | lvt nfin=1  | static codes; smallest devices                |                                          |
* | Nm*_inv_s0, _s1       | 4  | decoder inverters      | lvt nfin=1  | static codes; smallest devices                |                                          |
* | Nm*_nand0..3_a, _b    | 16 | decoder NANDs          | lvt nfin=1  | static codes; smallest devices                |                                          |
* | Nm*_inv_sel0..3       | 8  | decoder output invs    | lvt nfin=1  | static codes; smallest devices                |                                          |
*
* Wire loads: the pair inputs ap an bp bn and the outputs outp outn are clock nets and carry
*   {wire_clk*cap_scale*wire_wck_scale}; every other inner net and the ibias pin carry
*   {wire_local*cap_scale*wire_wck_scale} (79 nets). The inputs i ib q qb s0 s1 t0..t15 carry none
*   here.
*
* Checked figures (tt, 0.7 V, 25 C; check decks kept in the run folder build/wckrev/, which is
*   not committed; the circuit is that of benches/pi.sp, each WCK block on its own supply):
*   operating points, device currents and ac: signoff sim build/wckrev/wckrev.toml wck_op --corner tt --out build/wckrev/run_wck_op
*   clocked state, codes 0 4 8 24: signoff sim build/wckrev/wckrev.toml wck_tran --corner tt --out build/wckrev/run_wck_tran
*     (wi 50 % to ck 50 %: 113.8, 130.9, 147.7, 210.3 ps at codes 0, 4, 8, 24)
*   The code-to-phase curve over all 64 codes is benches/pi.sp's.

.subckt pi i ib q qb s0 s1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ibias outp outn vdd vss
* ---- loads: outp high when the selected phase mix is high
Rl_outp vdd outp {2000*res_scale}
Rl_outn vdd outn {2000*res_scale}
* ---- quadrant decoder: s0b s1b, one-hot sel0..sel3 (quadrant = 2*s1 + s0) and complements
Nmp_inv_s0 s0b s0 vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_inv_s0 s0b s0 vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmp_inv_s1 s1b s1 vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_inv_s1 s1b s1 vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* sel0b = nand(s1b, s0b); sel0 = not sel0b
Nmp_nand0_a sel0b s1b vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmp_nand0_b sel0b s0b vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_nand0_a sel0b s1b nx0 vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_nand0_b nx0 s0b vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmp_inv_sel0 sel0 sel0b vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_inv_sel0 sel0 sel0b vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* sel1b = nand(s1b, s0); sel1 = not sel1b
Nmp_nand1_a sel1b s1b vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmp_nand1_b sel1b s0 vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_nand1_a sel1b s1b nx1 vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_nand1_b nx1 s0 vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmp_inv_sel1 sel1 sel1b vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_inv_sel1 sel1 sel1b vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* sel2b = nand(s1, s0b); sel2 = not sel2b
Nmp_nand2_a sel2b s1 vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmp_nand2_b sel2b s0b vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_nand2_a sel2b s1 nx2 vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_nand2_b nx2 s0b vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmp_inv_sel2 sel2 sel2b vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_inv_sel2 sel2 sel2b vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* sel3b = nand(s1, s0); sel3 = not sel3b
Nmp_nand3_a sel3b s1 vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmp_nand3_b sel3b s0 vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_nand3_a sel3b s1 nx3 vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_nand3_b nx3 s0 vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmp_inv_sel3 sel3 sel3b vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_inv_sel3 sel3 sel3b vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* ---- input multiplexers (transmission gates): which buffered phase drives each pair input
*   quadrant:      0      1      2      3
*   ap (A true):   i      q      ib     qb
*   an (A comp):   ib     qb     i      q
*   bp (B true):   q      ib     qb     i
*   bn (B comp):   qb     i      q      ib
Nmn_tg_ap0 ap sel0 i vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmp_tg_ap0 ap sel0b i vdd pmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_tg_ap1 ap sel1 q vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmp_tg_ap1 ap sel1b q vdd pmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_tg_ap2 ap sel2 ib vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmp_tg_ap2 ap sel2b ib vdd pmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_tg_ap3 ap sel3 qb vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmp_tg_ap3 ap sel3b qb vdd pmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_tg_an0 an sel0 ib vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmp_tg_an0 an sel0b ib vdd pmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_tg_an1 an sel1 qb vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmp_tg_an1 an sel1b qb vdd pmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_tg_an2 an sel2 i vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmp_tg_an2 an sel2b i vdd pmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_tg_an3 an sel3 q vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmp_tg_an3 an sel3b q vdd pmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_tg_bp0 bp sel0 q vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmp_tg_bp0 bp sel0b q vdd pmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_tg_bp1 bp sel1 ib vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmp_tg_bp1 bp sel1b ib vdd pmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_tg_bp2 bp sel2 qb vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmp_tg_bp2 bp sel2b qb vdd pmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_tg_bp3 bp sel3 i vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmp_tg_bp3 bp sel3b i vdd pmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_tg_bn0 bn sel0 qb vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmp_tg_bn0 bn sel0b qb vdd pmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_tg_bn1 bn sel1 i vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmp_tg_bn1 bn sel1b i vdd pmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_tg_bn2 bn sel2 q vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmp_tg_bn2 bn sel2b q vdd pmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_tg_bn3 bn sel3 ib vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmp_tg_bn3 bn sel3b ib vdd pmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* ---- bias: ibias into a diode; 16 unit sources mirror it at half (nfin 2 against 4)
Nmn_bias ibias ibias vss vss nmos_lvt l=21n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Cdec_ibias ibias vss {50f*cap_scale}
* ---- 16 unit cells: a mirror source, two steering switches, a pair on the A inputs and one on
*      the B inputs; unit j's current flows in its B pair when tj is high, in its A pair when low
Nmp_tinv0 tb0 t0 vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_tinv0 tb0 t0 vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_cs0 u0 ibias vss vss nmos_lvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swa0 ta0 tb0 u0 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swb0 tb_0 t0 u0 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_pa_p0 outn ap ta0 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pa_n0 outp an ta0 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_p0 outn bp tb_0 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_n0 outp bn tb_0 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmp_tinv1 tb1 t1 vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_tinv1 tb1 t1 vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_cs1 u1 ibias vss vss nmos_lvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swa1 ta1 tb1 u1 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swb1 tb_1 t1 u1 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_pa_p1 outn ap ta1 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pa_n1 outp an ta1 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_p1 outn bp tb_1 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_n1 outp bn tb_1 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmp_tinv2 tb2 t2 vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_tinv2 tb2 t2 vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_cs2 u2 ibias vss vss nmos_lvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swa2 ta2 tb2 u2 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swb2 tb_2 t2 u2 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_pa_p2 outn ap ta2 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pa_n2 outp an ta2 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_p2 outn bp tb_2 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_n2 outp bn tb_2 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmp_tinv3 tb3 t3 vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_tinv3 tb3 t3 vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_cs3 u3 ibias vss vss nmos_lvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swa3 ta3 tb3 u3 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swb3 tb_3 t3 u3 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_pa_p3 outn ap ta3 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pa_n3 outp an ta3 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_p3 outn bp tb_3 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_n3 outp bn tb_3 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmp_tinv4 tb4 t4 vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_tinv4 tb4 t4 vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_cs4 u4 ibias vss vss nmos_lvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swa4 ta4 tb4 u4 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swb4 tb_4 t4 u4 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_pa_p4 outn ap ta4 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pa_n4 outp an ta4 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_p4 outn bp tb_4 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_n4 outp bn tb_4 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmp_tinv5 tb5 t5 vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_tinv5 tb5 t5 vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_cs5 u5 ibias vss vss nmos_lvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swa5 ta5 tb5 u5 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swb5 tb_5 t5 u5 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_pa_p5 outn ap ta5 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pa_n5 outp an ta5 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_p5 outn bp tb_5 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_n5 outp bn tb_5 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmp_tinv6 tb6 t6 vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_tinv6 tb6 t6 vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_cs6 u6 ibias vss vss nmos_lvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swa6 ta6 tb6 u6 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swb6 tb_6 t6 u6 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_pa_p6 outn ap ta6 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pa_n6 outp an ta6 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_p6 outn bp tb_6 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_n6 outp bn tb_6 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmp_tinv7 tb7 t7 vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_tinv7 tb7 t7 vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_cs7 u7 ibias vss vss nmos_lvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swa7 ta7 tb7 u7 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swb7 tb_7 t7 u7 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_pa_p7 outn ap ta7 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pa_n7 outp an ta7 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_p7 outn bp tb_7 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_n7 outp bn tb_7 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmp_tinv8 tb8 t8 vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_tinv8 tb8 t8 vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_cs8 u8 ibias vss vss nmos_lvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swa8 ta8 tb8 u8 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swb8 tb_8 t8 u8 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_pa_p8 outn ap ta8 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pa_n8 outp an ta8 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_p8 outn bp tb_8 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_n8 outp bn tb_8 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmp_tinv9 tb9 t9 vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_tinv9 tb9 t9 vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_cs9 u9 ibias vss vss nmos_lvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swa9 ta9 tb9 u9 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swb9 tb_9 t9 u9 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_pa_p9 outn ap ta9 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pa_n9 outp an ta9 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_p9 outn bp tb_9 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_n9 outp bn tb_9 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmp_tinv10 tb10 t10 vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_tinv10 tb10 t10 vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_cs10 u10 ibias vss vss nmos_lvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swa10 ta10 tb10 u10 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swb10 tb_10 t10 u10 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_pa_p10 outn ap ta10 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pa_n10 outp an ta10 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_p10 outn bp tb_10 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_n10 outp bn tb_10 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmp_tinv11 tb11 t11 vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_tinv11 tb11 t11 vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_cs11 u11 ibias vss vss nmos_lvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swa11 ta11 tb11 u11 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swb11 tb_11 t11 u11 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_pa_p11 outn ap ta11 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pa_n11 outp an ta11 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_p11 outn bp tb_11 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_n11 outp bn tb_11 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmp_tinv12 tb12 t12 vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_tinv12 tb12 t12 vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_cs12 u12 ibias vss vss nmos_lvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swa12 ta12 tb12 u12 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swb12 tb_12 t12 u12 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_pa_p12 outn ap ta12 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pa_n12 outp an ta12 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_p12 outn bp tb_12 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_n12 outp bn tb_12 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmp_tinv13 tb13 t13 vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_tinv13 tb13 t13 vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_cs13 u13 ibias vss vss nmos_lvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swa13 ta13 tb13 u13 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swb13 tb_13 t13 u13 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_pa_p13 outn ap ta13 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pa_n13 outp an ta13 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_p13 outn bp tb_13 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_n13 outp bn tb_13 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmp_tinv14 tb14 t14 vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_tinv14 tb14 t14 vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_cs14 u14 ibias vss vss nmos_lvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swa14 ta14 tb14 u14 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swb14 tb_14 t14 u14 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_pa_p14 outn ap ta14 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pa_n14 outp an ta14 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_p14 outn bp tb_14 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_n14 outp bn tb_14 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmp_tinv15 tb15 t15 vdd vdd pmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_tinv15 tb15 t15 vss vss nmos_lvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_cs15 u15 ibias vss vss nmos_lvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swa15 ta15 tb15 u15 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_swb15 tb_15 t15 u15 vss nmos_slvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_pa_p15 outn ap ta15 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pa_n15 outp an ta15 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_p15 outn bp tb_15 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn_pb_n15 outp bn tb_15 vss nmos_slvt l=21n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* ---- wire loads: clock nets (pair inputs, outputs) wire_clk, the rest wire_local, all * wire_wck_scale
Cw_ap ap vss {wire_clk*cap_scale*wire_wck_scale}
Cw_an an vss {wire_clk*cap_scale*wire_wck_scale}
Cw_bp bp vss {wire_clk*cap_scale*wire_wck_scale}
Cw_bn bn vss {wire_clk*cap_scale*wire_wck_scale}
Cw_outp outp vss {wire_clk*cap_scale*wire_wck_scale}
Cw_outn outn vss {wire_clk*cap_scale*wire_wck_scale}
Cw_ibias ibias vss {wire_local*cap_scale*wire_wck_scale}
Cw_s0b s0b vss {wire_local*cap_scale*wire_wck_scale}
Cw_s1b s1b vss {wire_local*cap_scale*wire_wck_scale}
Cw_sel0 sel0 vss {wire_local*cap_scale*wire_wck_scale}
Cw_sel1 sel1 vss {wire_local*cap_scale*wire_wck_scale}
Cw_sel2 sel2 vss {wire_local*cap_scale*wire_wck_scale}
Cw_sel3 sel3 vss {wire_local*cap_scale*wire_wck_scale}
Cw_sel0b sel0b vss {wire_local*cap_scale*wire_wck_scale}
Cw_sel1b sel1b vss {wire_local*cap_scale*wire_wck_scale}
Cw_sel2b sel2b vss {wire_local*cap_scale*wire_wck_scale}
Cw_sel3b sel3b vss {wire_local*cap_scale*wire_wck_scale}
Cw_nx0 nx0 vss {wire_local*cap_scale*wire_wck_scale}
Cw_nx1 nx1 vss {wire_local*cap_scale*wire_wck_scale}
Cw_nx2 nx2 vss {wire_local*cap_scale*wire_wck_scale}
Cw_nx3 nx3 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb0 tb0 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb1 tb1 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb2 tb2 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb3 tb3 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb4 tb4 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb5 tb5 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb6 tb6 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb7 tb7 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb8 tb8 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb9 tb9 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb10 tb10 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb11 tb11 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb12 tb12 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb13 tb13 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb14 tb14 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb15 tb15 vss {wire_local*cap_scale*wire_wck_scale}
Cw_u0 u0 vss {wire_local*cap_scale*wire_wck_scale}
Cw_u1 u1 vss {wire_local*cap_scale*wire_wck_scale}
Cw_u2 u2 vss {wire_local*cap_scale*wire_wck_scale}
Cw_u3 u3 vss {wire_local*cap_scale*wire_wck_scale}
Cw_u4 u4 vss {wire_local*cap_scale*wire_wck_scale}
Cw_u5 u5 vss {wire_local*cap_scale*wire_wck_scale}
Cw_u6 u6 vss {wire_local*cap_scale*wire_wck_scale}
Cw_u7 u7 vss {wire_local*cap_scale*wire_wck_scale}
Cw_u8 u8 vss {wire_local*cap_scale*wire_wck_scale}
Cw_u9 u9 vss {wire_local*cap_scale*wire_wck_scale}
Cw_u10 u10 vss {wire_local*cap_scale*wire_wck_scale}
Cw_u11 u11 vss {wire_local*cap_scale*wire_wck_scale}
Cw_u12 u12 vss {wire_local*cap_scale*wire_wck_scale}
Cw_u13 u13 vss {wire_local*cap_scale*wire_wck_scale}
Cw_u14 u14 vss {wire_local*cap_scale*wire_wck_scale}
Cw_u15 u15 vss {wire_local*cap_scale*wire_wck_scale}
Cw_ta0 ta0 vss {wire_local*cap_scale*wire_wck_scale}
Cw_ta1 ta1 vss {wire_local*cap_scale*wire_wck_scale}
Cw_ta2 ta2 vss {wire_local*cap_scale*wire_wck_scale}
Cw_ta3 ta3 vss {wire_local*cap_scale*wire_wck_scale}
Cw_ta4 ta4 vss {wire_local*cap_scale*wire_wck_scale}
Cw_ta5 ta5 vss {wire_local*cap_scale*wire_wck_scale}
Cw_ta6 ta6 vss {wire_local*cap_scale*wire_wck_scale}
Cw_ta7 ta7 vss {wire_local*cap_scale*wire_wck_scale}
Cw_ta8 ta8 vss {wire_local*cap_scale*wire_wck_scale}
Cw_ta9 ta9 vss {wire_local*cap_scale*wire_wck_scale}
Cw_ta10 ta10 vss {wire_local*cap_scale*wire_wck_scale}
Cw_ta11 ta11 vss {wire_local*cap_scale*wire_wck_scale}
Cw_ta12 ta12 vss {wire_local*cap_scale*wire_wck_scale}
Cw_ta13 ta13 vss {wire_local*cap_scale*wire_wck_scale}
Cw_ta14 ta14 vss {wire_local*cap_scale*wire_wck_scale}
Cw_ta15 ta15 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb_0 tb_0 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb_1 tb_1 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb_2 tb_2 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb_3 tb_3 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb_4 tb_4 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb_5 tb_5 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb_6 tb_6 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb_7 tb_7 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb_8 tb_8 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb_9 tb_9 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb_10 tb_10 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb_11 tb_11 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb_12 tb_12 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb_13 tb_13 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb_14 tb_14 vss {wire_local*cap_scale*wire_wck_scale}
Cw_tb_15 tb_15 vss {wire_local*cap_scale*wire_wck_scale}
.ends pi
