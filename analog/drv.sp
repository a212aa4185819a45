* drv: one-slice PMOS current-mode PAM4 driver with a main and a post-cursor tap whose weights are
* set by steering tail current between them, the total held constant.
*
* Function: the pad is driven by four current taps, MSB main (mm), LSB main (lm), MSB post (mp)
* and LSB post (lp), into the 50 ohm back-termination inside this block and the line (50 ohm,
* terminated at the far end): 12 mA full scale (MSB rail 8 mA, LSB rail 4 mA) gives about 0.3 V
* at the pad. The de-emphasis code d0..d6 is a 7-bit thermometer: code k moves k of the 17 equal
* tail units of each rail from the main tap to the post tap, so the post fraction is a = k/17 and
* the de-emphasis 20*log10((1-a)/(1-2a)) is 0 dB at code 0 and 10.5 dB (ideal, no compression)
* at code 7, against the specification's "adjustable from 0 to >= 6 dB".
* How the rows read it: as the field defines a transmitter's de-emphasis, the ratio of the
* transition to the non-transition swing at its pins into its reference load, not into a
* particular channel, whose near end reshapes the first UI (the project's notes, "Known on this
* machine", "Definitions the field uses"). The driver bench (benches/driver.sp) reads deemph_off
* and deemph_max at the pad into 50 ohm to vss and the pad's 200 fF, beside this block's Rterm
* (25 ohm in all at tt): code 0 -0.09, -0.10, -0.03 dB and code 7 9.27, 8.78, 9.37 dB at tt, ss,
* ff (runs DE8 .. DE10, "Runs behind the figures", "De-emphasis into the reference load
* (2026-12-20)"). Into the channel, printed beside them as reported figures, the same codes read
* -0.96, -1.60, -0.24 dB and 8.46, 7.14, 9.40 dB: the channel's near end (the controller
* package's 45 ohm for the first UI, the line and the far end's 50 ohm {50*res_scale} once
* settled, "Design failures met", Driver) takes 0.87 dB (tt) and 1.50 dB (ss) from code 0 and
* 0.20 dB at ff. The range is wider than 6 dB because the tail units were sized while the rows
* were read into the channel: with 19 units (7.6 dB ideal) code 7 gave 5.10 dB into the channel
* at ss (6.60 dB into the ideal load of benches/drv_step.sp), with 17 it gives 7.14 dB there and
* 8.78 dB into the reference load. This follows "Design of
* a PAM4 transmitter for a PAM4-binary bridge", Sections 3.1 and 3.3.5: the FFE coefficient is
* set by the tap currents of one slice (no multi-slice FFE, so no skew between slices), the
* MSB legs are twice the LSB legs, and the output is PMOS into a VSS-terminated line.
*
* Clock phases: none (8 GBd data on the tap inputs, static code bits).
*
* Ports (direction, domain, swing):
*   mmp mmn  in   vdd_drv  pre-driver levels: vdd (off) .. VL (on), VL about 0.10..0.20 V set by
*   lmp lmn                the pre-driver's level code; differential pairs of the MSB main, LSB
*   mpp mpn                main, MSB post and LSB post taps. True sense: a tap sources current
*   lpp lpn                into the pad when its p input is above its n input (its pad switch's
*                          gate is the n input, its dump switch's gate the p input).
*   d0..d6   in   vdd_drv  static CMOS, de-emphasis thermometer (code k: d0..d(k-1) high)
*   iref     in   -        DC current into the block from outside the IP: 100 uA/res_scale
*                          (a voltage over an on-die resistor of the terminations' kind, so that
*                          I*R and the pad swing hold over res_scale); node at about 0.44 V (the
*                          gate of an NMOS diode), so a current source from vdd_drv feeds it
*   pad      out  -        0 .. ~0.3 V, current-mode into 50 ohm here || the 50 ohm line
*   vdd vss  supplies (vdd_drv in the lane)
*
* Topology:
*   Bias: iref flows into the NMOS diode Nmn_ref (7 fins); its mirror Nmn_mir (9 fins) draws
*     about 128 uA (9/7 of 100 uA) from the PMOS diode Nmp_ref (10 fins), whose gate vbp biases
*     every tail unit (an LSB unit is 22 fins, an MSB unit 44). The biased tail fins (440 + 220
*     main-only, and 7 x (44 + 22) of the steerable units, one copy each) are 112 times the
*     reference's 10, which would give 14.4 mA at the reference's Vsd of 0.40 V; the tails sit
*     at 0.23 to 0.29 V of Vsd, and the sum of the four tap currents is 11.91 mA at code 0 and
*     12.09 to 12.39 mA at codes 1 to 7 at tt (benches/drv_dc.sp): the total is held within 4 %
*     over the codes.
*     The bias holds through a step: in benches/drv_step.sp a full-scale step kicks vbp by at
*     most +2.5 mV (tt) and +1.8 / -1.4 mV (ss), and the pad into an ideal 25 ohm || 200 fF moves
*     by 0.01 % (tt) and 0.14 % (ss) from 250 ps to 1 ns after its edge ("Runs behind the
*     figures", Driver attempts).
*     The NMOS input stage takes a current sourced into the block, as the lane's bench gives it.
*   Tail of each rail: 17 units of equal current. 10 are main-only (Nmp_src_mm_base,
*     Nmp_src_lm_base). Each of the 7 steerable units (segment k, k = 0..6, one MSB and one LSB
*     unit) has two copies, one with its drain on the main tail node and one on the post tail
*     node; the code bit dk steers the unit's current by its gates: dk = 0 passes the bias to the
*     main copy (gate gm<k>) and pulls the post copy's gate gp<k> to vdd, dk = 1 the opposite.
*     Gate steering keeps the code switches out of the current path: the tail source and the
*     data switch share about 0.4 V at the top level (0.7 V supply less the 0.3 V pad), and a
*     series code switch would take 30 to 50 mV of it.
*   Switch pairs: each tap's tail node (tail_mm, tail_lm, tail_mp, tail_lp) feeds a pad switch
*     (gate = the tap's n input) and a dump switch (gate = its p input). The pre-driver's low
*     level VL sets the switches' gate, so the tail node sits at about VL + 0.34 V: the switch
*     works as a cascode for the soft 21 nm tail source, and the level code trims each rail's
*     current through the tail source's Vds.
*   Dump: one node shared by the four dump switches with Rdump = 25 ohm {25*res_scale} and
*     200 fF {200f*cap_scale} to vss, a replica of the pad's load (50 ohm || the 50 ohm line, and
*     the pad's 200 fF). Since the total current is constant, V(dump) = 0.3 V - V(pad): a tail
*     sees 0 to 0.3 V whichever way it is steered (0.1 to 0.3 V in the states it meets), the
*     supply current is nearly constant (within 2 % over the symbols at one code and 3.7 % over
*     the codes at tt, benches/drv_dc.sp), and a tail node does not have to slew when its pair
*     switches. Dumping to vss directly was rejected: the tail
*     node would drop by up to 0.3 V each time its tap is off and recover slowly when it turns on.
*   Back-termination: Rterm = 50 ohm {50*res_scale} from pad to vss.
*
* Inner nodes (tt, 0.7 V, iref = 100 uA, level codes lm = 2, ll = 3 so VL = 0.128 / 0.114 V;
* operating points of benches/drv_dc.sp, pad into 25 ohm, symbols held):
*   iref               0.44 V (Vgs of Nmn_ref at 14 uA a fin)
*   vbp (bias)         0.30 V (Vsg of Nmp_ref 0.40 V at 12.8 uA a fin)
*   tail_mm, tail_lm   code 0: 0.473 / 0.463 V in symbols 0 and 3 (the taps on 0 and 0.3 V
*                      nodes), 0.462 / 0.445 V in symbols 1 and 2 (on 0.1 and 0.2 V nodes);
*                      code 7: 0.419 to 0.420 / 0.406 to 0.408 V
*   tail_mp, tail_lp   code 7: 0.457 to 0.458 / 0.445 to 0.448 V; code 0 (no tail current):
*                      0.129 to 0.137 / 0.116 to 0.198 V, where the leakage of the two switches
*                      leaves them, between the pad and dump levels
*   dump               0.3 V - V(pad) at code 0: 0.292, 0.197, 0.101, 0.000 V for symbols 0..3
*   gm<k>, gp<k>       vbp = 0.30 V (biased) or vdd (unit off)
*   db<k>              not dk, CMOS
*   Supply (from vdd_drv, with the 0.1 mA of iref): 11.90 mA in symbols 0 and 3 and 12.13 mA in
*   symbols 1 and 2 at code 0, 12.51 to 12.52 mA at code 7 (a split tap has more headroom on
*   its switches): within 2 % over the symbols at one code.
*   Tap currents at code 0: mm 7.87, lm 4.03 mA; at code 7: mm 4.91, mp 3.28, lm 2.49, lp 1.67 mA
*   (post fraction 0.40, against 7/17 = 0.41 unloaded); at code 2: mm 7.07, mp 1.03, lm 3.61,
*   lp 0.52 mA (post fraction 0.13, against 2/17 = 0.12); at code 4 (the lane's): post fraction
*   0.24 (4/17 = 0.235). Pad levels at code 0: 0.000, 0.101, 0.197, 0.292 V (RLM 0.977 at DC).
*
* Devices (l = 21 nm; junctions by the project rule: asej = adej = nfin*27n*27n,
* psej = pdej = 2*(nfin*27n + 27n)):
*   | device                      | role                         | size          | reason for the size                                   | alternative rejected |
*   |-----------------------------|------------------------------|---------------|-------------------------------------------------------|----------------------|
*   | Nmn_ref, Nmn_mir            | NMOS input mirror (lvt)      | nfin=7, 9     | 14 uA a fin at 100 uA; the ratio 9/7 sets ~12 mA at tt | PMOS diode on iref: needs the current drawn out of the block |
*   | Nmp_ref                     | reference diode (slvt)       | nfin=10       | 12.8 uA a fin (the tails carry 10.6 at their lower Vsd): Vsg 0.4 V, | 1 or 2 fins: 60 uA a fin, Vsg 0.6 V, |
*   |                             |                              |               | a low overdrive keeps the 21 nm source saturated at    | the tail would need 0.3 V of Vds; |
*   |                             |                              |               | 0.25 V of Vds                                          | 100 fins on a 90-fin mirror (1.28 mA, a bias ten times |
*   |                             |                              |               |                                                        | stiffer): de-emphasis at ss moved by +0.04 dB (code 0) |
*   |                             |                              |               |                                                        | and +0.12 dB (code 7), benches/driver.sp into the |
*   |                             |                              |               |                                                        | channel ("Runs behind the figures", Driver attempts, |
*   |                             |                              |               |                                                        | A); not worth 0.8 mW |
*   | Nmp_src_mm_base             | MSB main-only tail, 10 units | nfin=440      | 44 fins an MSB unit: 8 mA/17 = 0.47 mA at ~10.7 uA a fin; | fewer, denser fins: more compression at the top level; |
*   |                             |                              |               | 17 units a rail, so that code 7 (7/17 on the post tap) | 19 units (12 main-only, 40 and 20 fins a unit): code 7 |
*   |                             |                              |               | reads >= 6 dB at ss into the channel (7.14 dB; 8.78 dB | read 5.10 dB at ss into the channel ("Runs behind |
*   |                             |                              |               | into the reference load, which the rows read)          | the figures", B) |
*   | Nmp_src_lm_base             | LSB main-only tail, 10 units | nfin=220      | 22 fins an LSB unit, half the MSB unit                 |  |
*   | Nmp_src_mm<k>, Nmp_src_mp<k>| MSB segment k, main/post copy| nfin=44 each  | one MSB unit; only one copy is biased                  | one source and series code switches: headroom |
*   | Nmp_src_lm<k>, Nmp_src_lp<k>| LSB segment k, main/post copy| nfin=22 each  | one LSB unit                                           |  |
*   | Nmp_sw_mm_pad, _dump        | MSB main switch pair (slvt)  | nfin=1200     | 8 mA at Vsg 0.35 V (tt): ~6.7 uA a fin                 | 600 fins: tail node 60 mV higher, more compression |
*   | Nmp_sw_lm_pad, _dump        | LSB main switch pair         | nfin=600      | half the MSB (legs twice the LSB's); one LSB pre-driver | |
*   |                             |                              |               | drives ~27 fF of its gates                             |  |
*   | Nmp_sw_mp_pad, _dump        | MSB post switch pair         | nfin=500      | at most 7/17 of 8 mA (3.3 mA): 7/17 of the main's 1200 fins, | main size: twice the load on the post pre-drivers |
*   |                             |                              |               | the main's current density at code 7                   |  |
*   | Nmp_sw_lp_pad, _dump        | LSB post switch pair         | nfin=250      | half the MSB post                                      |  |
*   | Nmn_pgm<k>, Nmp_pgm<k>      | pass gate vbp -> gm<k>       | nfin=2 each   | static; only charges 66 fins of gate (~3 fF)           | NMOS only: does not pass 0.30 V well at ss |
*   | Nmp_offm<k>                 | pulls gm<k> to vdd (dk = 1)  | nfin=2        | static                                                 |  |
*   | Nmn_pgp<k>, Nmp_pgp<k>, Nmp_offp<k> | the same for gp<k>   | nfin=2 each   | static                                                 |  |
*   | Nmn_inv_d<k>, Nmp_inv_d<k>  | code inverter dk -> db<k>    | nfin=1        | static                                                 |  |
*   | Rterm                       | back-termination             | 50 ohm        | matches the 50 ohm line (the thesis used 40 ohm for     | 40 ohm: less swing (0.27 V) for no gain at 8 GBd |
*   |                             |                              |               | speed)                                                 |  |
*   | Rdump, Cdump                | replica load of the dump     | 25 ohm, 200 fF| 50 || 50 ohm and the pad's capacitance                  | dump to vss: tail node slews |
*   | Cdec_vbp                    | bias decoupling, vbp to vdd  | 400 fF        | holds the tail's Vsg against the Miller kick of the    | none: bias glitches on each edge |
*   |                             |                              |               | tail nodes: vbp moves by at most 2.5 mV at a full-scale |  |
*   |                             |                              |               | step (benches/drv_step.sp, tt)                         |  |
*
* The "alternative rejected" column is design reasoning: where it names no run, its alternative
* was not simulated in the benches kept, and its figures are estimates.
*
* Wire loads: wire_local on every inner net (vbp, db<k>, gm<k>, gp<k>, the four tail nodes, dump)
* and on the port iref; the eight input nets and the pad net carry theirs in the level above
* (analog/tx.sp), where the channel's 200 fF pad capacitance also sits.
* The code nets d0..d6 are static and carry none.
*
* What was run: benches/drv_dc.sp at tt (tail currents per code, pad levels and the inner nodes
* above, DC) and at ss and ff (the taps sum to 9.04 and 15.61 mA at code 0, against the 10 and
* 15 mA that hold I*R with iref = 100 uA/res_scale: at ss the 0.665 V supply leaves the tails
* and switches less headroom; pad levels 0 to 0.264 V and 0 to 0.307 V, RLM at DC 0.967 and
* 0.982); benches/driver_rlm.sp at tt (pad levels and RLM in a transient through the channel:
* RLM 0.962 at code 0 and 0.985 at code 4, pad levels 0 to 0.309 V at code 0); benches/driver.sp
* (bench `driver`) at tt, ss, ff on 2026-12-20 (runs DE8 .. DE10): de-emphasis at the pad into
* the reference load (the rows), code 0 -0.09, -0.10, -0.03 dB and code 7 9.27, 8.78, 9.37 dB,
* and into the channel, code 0 -0.96, -1.60, -0.24 dB and code 7 8.46, 7.14, 9.40 dB (the rows'
* figures until then: 8.47, 7.12, 9.42 dB at code 7); benches/drv_step.sp at tt and ss: the same
* path into an ideal 25 ohm || 200 fF (50 ohm {50*res_scale}, so 60 ohm at ss, where the driver
* bench's reference load keeps 50), code 0 -0.09 and -0.13 dB, code 7 9.28 and 8.62 dB, and into
* the channel the driver bench's figures of then (the difference is the channel's near end,
* "Design failures met", Driver); the others of 2026-12-19 ("Runs behind the figures", Driver
* attempts and Driver checks), with their figures in their headers; the driver as the load of the s2d in
* benches/s2d_tran.sp at tt (the s2d's figures of its header again, "Runs behind the figures",
* s2d trials) and, with 19 tail units, of the serialiser in benches/mux4_tran.sp (its header). Not run: benches/driver_rlm.sp at ss and ff, mismatch of the tail units.

.subckt drv mmp mmn lmp lmn mpp mpn lpp lpn d0 d1 d2 d3 d4 d5 d6 iref pad vdd vss
* bias: iref flows into the NMOS diode; its mirror draws the PMOS reference's current
Nmn_ref iref iref vss vss nmos_lvt l=21n nfin=7 asej={7*27n*27n} adej={7*27n*27n} psej={2*(7*27n+27n)} pdej={2*(7*27n+27n)}
Nmn_mir vbp iref vss vss nmos_lvt l=21n nfin=9 asej={9*27n*27n} adej={9*27n*27n} psej={2*(9*27n+27n)} pdej={2*(9*27n+27n)}
Nmp_ref vbp vbp vdd vdd pmos_slvt l=21n nfin=10 asej={10*27n*27n} adej={10*27n*27n} psej={2*(10*27n+27n)} pdej={2*(10*27n+27n)}
Cdec_vbp vbp vdd {400f*cap_scale}
* main-only tail units (10 of 17 of each rail)
Nmp_src_mm_base tail_mm vbp vdd vdd pmos_slvt l=21n nfin=440 asej={440*27n*27n} adej={440*27n*27n} psej={2*(440*27n+27n)} pdej={2*(440*27n+27n)}
Nmp_src_lm_base tail_lm vbp vdd vdd pmos_slvt l=21n nfin=220 asej={220*27n*27n} adej={220*27n*27n} psej={2*(220*27n+27n)} pdej={2*(220*27n+27n)}
* segment 0: d0=0 biases its main copies (gate gm0=vbp), d0=1 its post copies
Nmp_inv_d0 db0 d0 vdd vdd pmos_lvt l=21n nfin=1 asej={1*27n*27n} adej={1*27n*27n} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)}
Nmn_inv_d0 db0 d0 vss vss nmos_lvt l=21n nfin=1 asej={1*27n*27n} adej={1*27n*27n} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)}
Nmn_pgm0 gm0 db0 vbp vss nmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_pgm0 gm0 d0 vbp vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_offm0 gm0 db0 vdd vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmn_pgp0 gp0 d0 vbp vss nmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_pgp0 gp0 db0 vbp vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_offp0 gp0 d0 vdd vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_src_mm0 tail_mm gm0 vdd vdd pmos_slvt l=21n nfin=44 asej={44*27n*27n} adej={44*27n*27n} psej={2*(44*27n+27n)} pdej={2*(44*27n+27n)}
Nmp_src_mp0 tail_mp gp0 vdd vdd pmos_slvt l=21n nfin=44 asej={44*27n*27n} adej={44*27n*27n} psej={2*(44*27n+27n)} pdej={2*(44*27n+27n)}
Nmp_src_lm0 tail_lm gm0 vdd vdd pmos_slvt l=21n nfin=22 asej={22*27n*27n} adej={22*27n*27n} psej={2*(22*27n+27n)} pdej={2*(22*27n+27n)}
Nmp_src_lp0 tail_lp gp0 vdd vdd pmos_slvt l=21n nfin=22 asej={22*27n*27n} adej={22*27n*27n} psej={2*(22*27n+27n)} pdej={2*(22*27n+27n)}
Cw_db0 db0 vss {wire_local*cap_scale}
Cw_gm0 gm0 vss {wire_local*cap_scale}
Cw_gp0 gp0 vss {wire_local*cap_scale}
* segment 1: d1=0 biases its main copies (gate gm1=vbp), d1=1 its post copies
Nmp_inv_d1 db1 d1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*27n*27n} adej={1*27n*27n} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)}
Nmn_inv_d1 db1 d1 vss vss nmos_lvt l=21n nfin=1 asej={1*27n*27n} adej={1*27n*27n} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)}
Nmn_pgm1 gm1 db1 vbp vss nmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_pgm1 gm1 d1 vbp vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_offm1 gm1 db1 vdd vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmn_pgp1 gp1 d1 vbp vss nmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_pgp1 gp1 db1 vbp vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_offp1 gp1 d1 vdd vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_src_mm1 tail_mm gm1 vdd vdd pmos_slvt l=21n nfin=44 asej={44*27n*27n} adej={44*27n*27n} psej={2*(44*27n+27n)} pdej={2*(44*27n+27n)}
Nmp_src_mp1 tail_mp gp1 vdd vdd pmos_slvt l=21n nfin=44 asej={44*27n*27n} adej={44*27n*27n} psej={2*(44*27n+27n)} pdej={2*(44*27n+27n)}
Nmp_src_lm1 tail_lm gm1 vdd vdd pmos_slvt l=21n nfin=22 asej={22*27n*27n} adej={22*27n*27n} psej={2*(22*27n+27n)} pdej={2*(22*27n+27n)}
Nmp_src_lp1 tail_lp gp1 vdd vdd pmos_slvt l=21n nfin=22 asej={22*27n*27n} adej={22*27n*27n} psej={2*(22*27n+27n)} pdej={2*(22*27n+27n)}
Cw_db1 db1 vss {wire_local*cap_scale}
Cw_gm1 gm1 vss {wire_local*cap_scale}
Cw_gp1 gp1 vss {wire_local*cap_scale}
* segment 2: d2=0 biases its main copies (gate gm2=vbp), d2=1 its post copies
Nmp_inv_d2 db2 d2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*27n*27n} adej={1*27n*27n} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)}
Nmn_inv_d2 db2 d2 vss vss nmos_lvt l=21n nfin=1 asej={1*27n*27n} adej={1*27n*27n} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)}
Nmn_pgm2 gm2 db2 vbp vss nmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_pgm2 gm2 d2 vbp vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_offm2 gm2 db2 vdd vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmn_pgp2 gp2 d2 vbp vss nmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_pgp2 gp2 db2 vbp vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_offp2 gp2 d2 vdd vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_src_mm2 tail_mm gm2 vdd vdd pmos_slvt l=21n nfin=44 asej={44*27n*27n} adej={44*27n*27n} psej={2*(44*27n+27n)} pdej={2*(44*27n+27n)}
Nmp_src_mp2 tail_mp gp2 vdd vdd pmos_slvt l=21n nfin=44 asej={44*27n*27n} adej={44*27n*27n} psej={2*(44*27n+27n)} pdej={2*(44*27n+27n)}
Nmp_src_lm2 tail_lm gm2 vdd vdd pmos_slvt l=21n nfin=22 asej={22*27n*27n} adej={22*27n*27n} psej={2*(22*27n+27n)} pdej={2*(22*27n+27n)}
Nmp_src_lp2 tail_lp gp2 vdd vdd pmos_slvt l=21n nfin=22 asej={22*27n*27n} adej={22*27n*27n} psej={2*(22*27n+27n)} pdej={2*(22*27n+27n)}
Cw_db2 db2 vss {wire_local*cap_scale}
Cw_gm2 gm2 vss {wire_local*cap_scale}
Cw_gp2 gp2 vss {wire_local*cap_scale}
* segment 3: d3=0 biases its main copies (gate gm3=vbp), d3=1 its post copies
Nmp_inv_d3 db3 d3 vdd vdd pmos_lvt l=21n nfin=1 asej={1*27n*27n} adej={1*27n*27n} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)}
Nmn_inv_d3 db3 d3 vss vss nmos_lvt l=21n nfin=1 asej={1*27n*27n} adej={1*27n*27n} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)}
Nmn_pgm3 gm3 db3 vbp vss nmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_pgm3 gm3 d3 vbp vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_offm3 gm3 db3 vdd vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmn_pgp3 gp3 d3 vbp vss nmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_pgp3 gp3 db3 vbp vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_offp3 gp3 d3 vdd vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_src_mm3 tail_mm gm3 vdd vdd pmos_slvt l=21n nfin=44 asej={44*27n*27n} adej={44*27n*27n} psej={2*(44*27n+27n)} pdej={2*(44*27n+27n)}
Nmp_src_mp3 tail_mp gp3 vdd vdd pmos_slvt l=21n nfin=44 asej={44*27n*27n} adej={44*27n*27n} psej={2*(44*27n+27n)} pdej={2*(44*27n+27n)}
Nmp_src_lm3 tail_lm gm3 vdd vdd pmos_slvt l=21n nfin=22 asej={22*27n*27n} adej={22*27n*27n} psej={2*(22*27n+27n)} pdej={2*(22*27n+27n)}
Nmp_src_lp3 tail_lp gp3 vdd vdd pmos_slvt l=21n nfin=22 asej={22*27n*27n} adej={22*27n*27n} psej={2*(22*27n+27n)} pdej={2*(22*27n+27n)}
Cw_db3 db3 vss {wire_local*cap_scale}
Cw_gm3 gm3 vss {wire_local*cap_scale}
Cw_gp3 gp3 vss {wire_local*cap_scale}
* segment 4: d4=0 biases its main copies (gate gm4=vbp), d4=1 its post copies
Nmp_inv_d4 db4 d4 vdd vdd pmos_lvt l=21n nfin=1 asej={1*27n*27n} adej={1*27n*27n} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)}
Nmn_inv_d4 db4 d4 vss vss nmos_lvt l=21n nfin=1 asej={1*27n*27n} adej={1*27n*27n} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)}
Nmn_pgm4 gm4 db4 vbp vss nmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_pgm4 gm4 d4 vbp vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_offm4 gm4 db4 vdd vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmn_pgp4 gp4 d4 vbp vss nmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_pgp4 gp4 db4 vbp vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_offp4 gp4 d4 vdd vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_src_mm4 tail_mm gm4 vdd vdd pmos_slvt l=21n nfin=44 asej={44*27n*27n} adej={44*27n*27n} psej={2*(44*27n+27n)} pdej={2*(44*27n+27n)}
Nmp_src_mp4 tail_mp gp4 vdd vdd pmos_slvt l=21n nfin=44 asej={44*27n*27n} adej={44*27n*27n} psej={2*(44*27n+27n)} pdej={2*(44*27n+27n)}
Nmp_src_lm4 tail_lm gm4 vdd vdd pmos_slvt l=21n nfin=22 asej={22*27n*27n} adej={22*27n*27n} psej={2*(22*27n+27n)} pdej={2*(22*27n+27n)}
Nmp_src_lp4 tail_lp gp4 vdd vdd pmos_slvt l=21n nfin=22 asej={22*27n*27n} adej={22*27n*27n} psej={2*(22*27n+27n)} pdej={2*(22*27n+27n)}
Cw_db4 db4 vss {wire_local*cap_scale}
Cw_gm4 gm4 vss {wire_local*cap_scale}
Cw_gp4 gp4 vss {wire_local*cap_scale}
* segment 5: d5=0 biases its main copies (gate gm5=vbp), d5=1 its post copies
Nmp_inv_d5 db5 d5 vdd vdd pmos_lvt l=21n nfin=1 asej={1*27n*27n} adej={1*27n*27n} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)}
Nmn_inv_d5 db5 d5 vss vss nmos_lvt l=21n nfin=1 asej={1*27n*27n} adej={1*27n*27n} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)}
Nmn_pgm5 gm5 db5 vbp vss nmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_pgm5 gm5 d5 vbp vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_offm5 gm5 db5 vdd vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmn_pgp5 gp5 d5 vbp vss nmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_pgp5 gp5 db5 vbp vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_offp5 gp5 d5 vdd vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_src_mm5 tail_mm gm5 vdd vdd pmos_slvt l=21n nfin=44 asej={44*27n*27n} adej={44*27n*27n} psej={2*(44*27n+27n)} pdej={2*(44*27n+27n)}
Nmp_src_mp5 tail_mp gp5 vdd vdd pmos_slvt l=21n nfin=44 asej={44*27n*27n} adej={44*27n*27n} psej={2*(44*27n+27n)} pdej={2*(44*27n+27n)}
Nmp_src_lm5 tail_lm gm5 vdd vdd pmos_slvt l=21n nfin=22 asej={22*27n*27n} adej={22*27n*27n} psej={2*(22*27n+27n)} pdej={2*(22*27n+27n)}
Nmp_src_lp5 tail_lp gp5 vdd vdd pmos_slvt l=21n nfin=22 asej={22*27n*27n} adej={22*27n*27n} psej={2*(22*27n+27n)} pdej={2*(22*27n+27n)}
Cw_db5 db5 vss {wire_local*cap_scale}
Cw_gm5 gm5 vss {wire_local*cap_scale}
Cw_gp5 gp5 vss {wire_local*cap_scale}
* segment 6: d6=0 biases its main copies (gate gm6=vbp), d6=1 its post copies
Nmp_inv_d6 db6 d6 vdd vdd pmos_lvt l=21n nfin=1 asej={1*27n*27n} adej={1*27n*27n} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)}
Nmn_inv_d6 db6 d6 vss vss nmos_lvt l=21n nfin=1 asej={1*27n*27n} adej={1*27n*27n} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)}
Nmn_pgm6 gm6 db6 vbp vss nmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_pgm6 gm6 d6 vbp vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_offm6 gm6 db6 vdd vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmn_pgp6 gp6 d6 vbp vss nmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_pgp6 gp6 db6 vbp vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_offp6 gp6 d6 vdd vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_src_mm6 tail_mm gm6 vdd vdd pmos_slvt l=21n nfin=44 asej={44*27n*27n} adej={44*27n*27n} psej={2*(44*27n+27n)} pdej={2*(44*27n+27n)}
Nmp_src_mp6 tail_mp gp6 vdd vdd pmos_slvt l=21n nfin=44 asej={44*27n*27n} adej={44*27n*27n} psej={2*(44*27n+27n)} pdej={2*(44*27n+27n)}
Nmp_src_lm6 tail_lm gm6 vdd vdd pmos_slvt l=21n nfin=22 asej={22*27n*27n} adej={22*27n*27n} psej={2*(22*27n+27n)} pdej={2*(22*27n+27n)}
Nmp_src_lp6 tail_lp gp6 vdd vdd pmos_slvt l=21n nfin=22 asej={22*27n*27n} adej={22*27n*27n} psej={2*(22*27n+27n)} pdej={2*(22*27n+27n)}
Cw_db6 db6 vss {wire_local*cap_scale}
Cw_gm6 gm6 vss {wire_local*cap_scale}
Cw_gp6 gp6 vss {wire_local*cap_scale}
* switch pairs: the pad switch conducts when the tap's n input is low (p above n)
Nmp_sw_mm_pad pad mmn tail_mm vdd pmos_slvt l=21n nfin=1200 asej={1200*27n*27n} adej={1200*27n*27n} psej={2*(1200*27n+27n)} pdej={2*(1200*27n+27n)}
Nmp_sw_mm_dump dump mmp tail_mm vdd pmos_slvt l=21n nfin=1200 asej={1200*27n*27n} adej={1200*27n*27n} psej={2*(1200*27n+27n)} pdej={2*(1200*27n+27n)}
Cw_tail_mm tail_mm vss {wire_local*cap_scale}
Nmp_sw_lm_pad pad lmn tail_lm vdd pmos_slvt l=21n nfin=600 asej={600*27n*27n} adej={600*27n*27n} psej={2*(600*27n+27n)} pdej={2*(600*27n+27n)}
Nmp_sw_lm_dump dump lmp tail_lm vdd pmos_slvt l=21n nfin=600 asej={600*27n*27n} adej={600*27n*27n} psej={2*(600*27n+27n)} pdej={2*(600*27n+27n)}
Cw_tail_lm tail_lm vss {wire_local*cap_scale}
Nmp_sw_mp_pad pad mpn tail_mp vdd pmos_slvt l=21n nfin=500 asej={500*27n*27n} adej={500*27n*27n} psej={2*(500*27n+27n)} pdej={2*(500*27n+27n)}
Nmp_sw_mp_dump dump mpp tail_mp vdd pmos_slvt l=21n nfin=500 asej={500*27n*27n} adej={500*27n*27n} psej={2*(500*27n+27n)} pdej={2*(500*27n+27n)}
Cw_tail_mp tail_mp vss {wire_local*cap_scale}
Nmp_sw_lp_pad pad lpn tail_lp vdd pmos_slvt l=21n nfin=250 asej={250*27n*27n} adej={250*27n*27n} psej={2*(250*27n+27n)} pdej={2*(250*27n+27n)}
Nmp_sw_lp_dump dump lpp tail_lp vdd pmos_slvt l=21n nfin=250 asej={250*27n*27n} adej={250*27n*27n} psej={2*(250*27n+27n)} pdej={2*(250*27n+27n)}
Cw_tail_lp tail_lp vss {wire_local*cap_scale}
* back-termination and the dump's replica of the line load
Rterm pad vss {50*res_scale}
Rdump dump vss {25*res_scale}
Cdump dump vss {200f*cap_scale}
Cw_dump dump vss {wire_local*cap_scale}
Cw_iref iref vss {wire_local*cap_scale}
Cw_vbp vbp vss {wire_local*cap_scale}
.ends drv
