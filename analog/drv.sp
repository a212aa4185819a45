* drv: one-slice PMOS current-mode PAM4 driver with a main and a post-cursor tap whose weights are
* set by steering tail current between them, the total held constant.
*
* Function: the pad is driven by four current taps, MSB main (mm), LSB main (lm), MSB post (mp)
* and LSB post (lp), into the 50 ohm back-termination inside this block and the line (50 ohm,
* terminated at the far end): 12 mA full scale (MSB rail 8 mA, LSB rail 4 mA) gives about 0.3 V
* at the pad. The de-emphasis code d0..d6 is a 7-bit thermometer: code k moves k of the 19 equal
* tail units of each rail from the main tap to the post tap, so the post fraction is a = k/19 and
* the de-emphasis 20*log10((1-a)/(1-2a)) is 0 dB at code 0 and 7.6 dB (ideal, no compression)
* at code 7, against the specification's "adjustable from 0 to >= 6 dB". This follows "Design of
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
*     every tail unit (an LSB unit is 20 fins, twice the reference; an MSB unit 40). The biased
*     tail fins (480 + 240 main-only, and 7 x (40 + 20) of the steerable units, one copy each)
*     are 114 times the reference's 10, which would give 14.7 mA at the reference's Vsd of
*     0.40 V; the tails sit at 0.23 to 0.29 V of Vsd, and the sum of the four tap currents is
*     12.07 mA at code 0 and 12.24 to 12.58 mA at codes 1 to 7 at tt (benches/drv_dc.sp): the
*     total is held within 4 % over the codes.
*     The NMOS input stage takes a current sourced into the block, as the lane's bench gives it.
*   Tail of each rail: 19 units of equal current. 12 are main-only (Nmp_src_mm_base,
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
*     supply current is nearly constant (within 2 % over the symbols at one code and 3.5 % over
*     the codes at tt, benches/drv_dc.sp), and a tail node does not have to slew when its pair
*     switches. Dumping to vss directly was rejected: the tail
*     node would drop by up to 0.3 V each time its tap is off and recover slowly when it turns on.
*   Back-termination: Rterm = 50 ohm {50*res_scale} from pad to vss.
*
* Inner nodes (tt, 0.7 V, iref = 100 uA, level codes lm = 2, ll = 3 so VL = 0.128 / 0.114 V;
* operating points of benches/drv_dc.sp, pad into 25 ohm, symbols held):
*   iref               0.44 V (Vgs of Nmn_ref at 14 uA a fin)
*   vbp (bias)         0.30 V (Vsg of Nmp_ref 0.40 V at 12.8 uA a fin)
*   tail_mm, tail_lm   code 0: 0.475 / 0.465 V in symbols 0 and 3 (the taps on 0 and 0.3 V
*                      nodes), 0.464 / 0.446 V in symbols 1 and 2 (on 0.1 and 0.2 V nodes);
*                      code 7: 0.426 to 0.428 / 0.412 to 0.416 V
*   tail_mp, tail_lp   code 7: 0.448 to 0.450 / 0.437 to 0.440 V; code 0 (no tail current):
*                      0.127 to 0.136 / 0.114 to 0.200 V, where the leakage of the two switches
*                      leaves them, between the pad and dump levels
*   dump               0.3 V - V(pad) at code 0: 0.296, 0.200, 0.102, 0.000 V for symbols 0..3
*   gm<k>, gp<k>       vbp = 0.30 V (biased) or vdd (unit off)
*   db<k>              not dk, CMOS
*   Supply (from vdd_drv, with the 0.1 mA of iref): 12.05 mA in symbols 0 and 3 and 12.30 mA in
*   symbols 1 and 2 at code 0, 12.72 to 12.73 mA at code 7 (a split tap has more headroom on
*   its switches): within 2 % over the symbols at one code.
*   Tap currents at code 0: mm 7.98, lm 4.09 mA; at code 7: mm 5.31, mp 3.01, lm 2.70, lp 1.53 mA
*   (post fraction 0.36, against 7/19 = 0.37 unloaded); at code 2: mm 7.25, mp 0.94, lm 3.71,
*   lp 0.47 mA (post fraction 0.11, against 2/19 = 0.105). Pad levels at code 0: 0.000, 0.102,
*   0.200, 0.296 V (RLM 0.975 at DC).
*
* Devices (l = 21 nm; junctions by the project rule: asej = adej = nfin*27n*27n,
* psej = pdej = 2*(nfin*27n + 27n)):
*   | device                      | role                         | size          | reason for the size                                   | alternative rejected |
*   |-----------------------------|------------------------------|---------------|-------------------------------------------------------|----------------------|
*   | Nmn_ref, Nmn_mir            | NMOS input mirror (lvt)      | nfin=7, 9     | 14 uA a fin at 100 uA; the ratio 9/7 sets 12 mA at tt  | PMOS diode on iref: needs the current drawn out of the block |
*   | Nmp_ref                     | reference diode (slvt)       | nfin=10       | 12.8 uA a fin (the tails carry 10.6 at their lower Vsd): Vsg 0.4 V, | 1 or 2 fins: 60 uA a fin, Vsg 0.6 V, |
*   |                             |                              |               | a low overdrive keeps the 21 nm source saturated at    | the tail would need 0.3 V of Vds |
*   |                             |                              |               | 0.25 V of Vds                                          |  |
*   | Nmp_src_mm_base             | MSB main-only tail, 12 units | nfin=480      | 40 fins an MSB unit: 8 mA/19 = 0.42 mA at ~10.5 uA a fin | fewer, denser fins: more compression at the top level |
*   | Nmp_src_lm_base             | LSB main-only tail, 12 units | nfin=240      | 20 fins an LSB unit, half the MSB unit                 |  |
*   | Nmp_src_mm<k>, Nmp_src_mp<k>| MSB segment k, main/post copy| nfin=40 each  | one MSB unit; only one copy is biased                  | one source and series code switches: headroom |
*   | Nmp_src_lm<k>, Nmp_src_lp<k>| LSB segment k, main/post copy| nfin=20 each  | one LSB unit                                           |  |
*   | Nmp_sw_mm_pad, _dump        | MSB main switch pair (slvt)  | nfin=1200     | 8 mA at Vsg 0.35 V (tt): ~6.7 uA a fin                 | 600 fins: tail node 60 mV higher, more compression |
*   | Nmp_sw_lm_pad, _dump        | LSB main switch pair         | nfin=600      | half the MSB (legs twice the LSB's); one LSB pre-driver | |
*   |                             |                              |               | drives ~27 fF of its gates                             |  |
*   | Nmp_sw_mp_pad, _dump        | MSB post switch pair         | nfin=500      | at most 7/19 of 8 mA, with 10 % more fins than 7/19    | main size: twice the load on the post pre-drivers |
*   | Nmp_sw_lp_pad, _dump        | LSB post switch pair         | nfin=250      | half the MSB post                                      |  |
*   | Nmn_pgm<k>, Nmp_pgm<k>      | pass gate vbp -> gm<k>       | nfin=2 each   | static; only charges 60 fins of gate (~3 fF)           | NMOS only: does not pass 0.30 V well at ss |
*   | Nmp_offm<k>                 | pulls gm<k> to vdd (dk = 1)  | nfin=2        | static                                                 |  |
*   | Nmn_pgp<k>, Nmp_pgp<k>, Nmp_offp<k> | the same for gp<k>   | nfin=2 each   | static                                                 |  |
*   | Nmn_inv_d<k>, Nmp_inv_d<k>  | code inverter dk -> db<k>    | nfin=1        | static                                                 |  |
*   | Rterm                       | back-termination             | 50 ohm        | matches the 50 ohm line (the thesis used 40 ohm for     | 40 ohm: less swing (0.27 V) for no gain at 8 GBd |
*   |                             |                              |               | speed)                                                 |  |
*   | Rdump, Cdump                | replica load of the dump     | 25 ohm, 200 fF| 50 || 50 ohm and the pad's capacitance                  | dump to vss: tail node slews |
*   | Cdec_vbp                    | bias decoupling, vbp to vdd  | 400 fF        | holds the tail's Vsg against the Miller kick of the    | none: bias glitches on each edge |
*   |                             |                              |               | tail nodes                                             |  |
*
* The "alternative rejected" column is design reasoning: its alternatives were not simulated in
* the benches kept, and its figures are estimates.
*
* Wire loads: wire_local on every inner net (vbp, db<k>, gm<k>, gp<k>, the four tail nodes, dump)
* and on the port iref; the eight input nets and the pad net carry theirs in the level above
* (analog/tx.sp), where the channel's 200 fF pad capacitance also sits.
* The code nets d0..d6 are static and carry none.
*
* What was run (tt): benches/drv_dc.sp (tail currents per code, pad levels and the inner nodes
* above, DC), benches/driver_rlm.sp (pad levels and RLM in a transient through the channel:
* RLM 0.960 at code 0, 0.982 at code 4, pad levels 0 to 0.313 V at code 0), and
* the driver as the load of the serialiser in benches/mux4_tran.sp and of the s2d in
* benches/s2d_tran.sp; their figures are in their headers. benches/driver.sp (bench `driver`,
* de-emphasis per code) gave no figure to this header. Not run: ss and ff, mismatch of the tail
* units.

.subckt drv mmp mmn lmp lmn mpp mpn lpp lpn d0 d1 d2 d3 d4 d5 d6 iref pad vdd vss
* bias: iref flows into the NMOS diode; its mirror draws the PMOS reference's current
Nmn_ref iref iref vss vss nmos_lvt l=21n nfin=7 asej={7*27n*27n} adej={7*27n*27n} psej={2*(7*27n+27n)} pdej={2*(7*27n+27n)}
Nmn_mir vbp iref vss vss nmos_lvt l=21n nfin=9 asej={9*27n*27n} adej={9*27n*27n} psej={2*(9*27n+27n)} pdej={2*(9*27n+27n)}
Nmp_ref vbp vbp vdd vdd pmos_slvt l=21n nfin=10 asej={10*27n*27n} adej={10*27n*27n} psej={2*(10*27n+27n)} pdej={2*(10*27n+27n)}
Cdec_vbp vbp vdd {400f*cap_scale}
* main-only tail units (12 of 19 of each rail)
Nmp_src_mm_base tail_mm vbp vdd vdd pmos_slvt l=21n nfin=480 asej={480*27n*27n} adej={480*27n*27n} psej={2*(480*27n+27n)} pdej={2*(480*27n+27n)}
Nmp_src_lm_base tail_lm vbp vdd vdd pmos_slvt l=21n nfin=240 asej={240*27n*27n} adej={240*27n*27n} psej={2*(240*27n+27n)} pdej={2*(240*27n+27n)}
* segment 0: d0=0 biases its main copies (gate gm0=vbp), d0=1 its post copies
Nmp_inv_d0 db0 d0 vdd vdd pmos_lvt l=21n nfin=1 asej={1*27n*27n} adej={1*27n*27n} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)}
Nmn_inv_d0 db0 d0 vss vss nmos_lvt l=21n nfin=1 asej={1*27n*27n} adej={1*27n*27n} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)}
Nmn_pgm0 gm0 db0 vbp vss nmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_pgm0 gm0 d0 vbp vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_offm0 gm0 db0 vdd vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmn_pgp0 gp0 d0 vbp vss nmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_pgp0 gp0 db0 vbp vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_offp0 gp0 d0 vdd vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_src_mm0 tail_mm gm0 vdd vdd pmos_slvt l=21n nfin=40 asej={40*27n*27n} adej={40*27n*27n} psej={2*(40*27n+27n)} pdej={2*(40*27n+27n)}
Nmp_src_mp0 tail_mp gp0 vdd vdd pmos_slvt l=21n nfin=40 asej={40*27n*27n} adej={40*27n*27n} psej={2*(40*27n+27n)} pdej={2*(40*27n+27n)}
Nmp_src_lm0 tail_lm gm0 vdd vdd pmos_slvt l=21n nfin=20 asej={20*27n*27n} adej={20*27n*27n} psej={2*(20*27n+27n)} pdej={2*(20*27n+27n)}
Nmp_src_lp0 tail_lp gp0 vdd vdd pmos_slvt l=21n nfin=20 asej={20*27n*27n} adej={20*27n*27n} psej={2*(20*27n+27n)} pdej={2*(20*27n+27n)}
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
Nmp_src_mm1 tail_mm gm1 vdd vdd pmos_slvt l=21n nfin=40 asej={40*27n*27n} adej={40*27n*27n} psej={2*(40*27n+27n)} pdej={2*(40*27n+27n)}
Nmp_src_mp1 tail_mp gp1 vdd vdd pmos_slvt l=21n nfin=40 asej={40*27n*27n} adej={40*27n*27n} psej={2*(40*27n+27n)} pdej={2*(40*27n+27n)}
Nmp_src_lm1 tail_lm gm1 vdd vdd pmos_slvt l=21n nfin=20 asej={20*27n*27n} adej={20*27n*27n} psej={2*(20*27n+27n)} pdej={2*(20*27n+27n)}
Nmp_src_lp1 tail_lp gp1 vdd vdd pmos_slvt l=21n nfin=20 asej={20*27n*27n} adej={20*27n*27n} psej={2*(20*27n+27n)} pdej={2*(20*27n+27n)}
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
Nmp_src_mm2 tail_mm gm2 vdd vdd pmos_slvt l=21n nfin=40 asej={40*27n*27n} adej={40*27n*27n} psej={2*(40*27n+27n)} pdej={2*(40*27n+27n)}
Nmp_src_mp2 tail_mp gp2 vdd vdd pmos_slvt l=21n nfin=40 asej={40*27n*27n} adej={40*27n*27n} psej={2*(40*27n+27n)} pdej={2*(40*27n+27n)}
Nmp_src_lm2 tail_lm gm2 vdd vdd pmos_slvt l=21n nfin=20 asej={20*27n*27n} adej={20*27n*27n} psej={2*(20*27n+27n)} pdej={2*(20*27n+27n)}
Nmp_src_lp2 tail_lp gp2 vdd vdd pmos_slvt l=21n nfin=20 asej={20*27n*27n} adej={20*27n*27n} psej={2*(20*27n+27n)} pdej={2*(20*27n+27n)}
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
Nmp_src_mm3 tail_mm gm3 vdd vdd pmos_slvt l=21n nfin=40 asej={40*27n*27n} adej={40*27n*27n} psej={2*(40*27n+27n)} pdej={2*(40*27n+27n)}
Nmp_src_mp3 tail_mp gp3 vdd vdd pmos_slvt l=21n nfin=40 asej={40*27n*27n} adej={40*27n*27n} psej={2*(40*27n+27n)} pdej={2*(40*27n+27n)}
Nmp_src_lm3 tail_lm gm3 vdd vdd pmos_slvt l=21n nfin=20 asej={20*27n*27n} adej={20*27n*27n} psej={2*(20*27n+27n)} pdej={2*(20*27n+27n)}
Nmp_src_lp3 tail_lp gp3 vdd vdd pmos_slvt l=21n nfin=20 asej={20*27n*27n} adej={20*27n*27n} psej={2*(20*27n+27n)} pdej={2*(20*27n+27n)}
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
Nmp_src_mm4 tail_mm gm4 vdd vdd pmos_slvt l=21n nfin=40 asej={40*27n*27n} adej={40*27n*27n} psej={2*(40*27n+27n)} pdej={2*(40*27n+27n)}
Nmp_src_mp4 tail_mp gp4 vdd vdd pmos_slvt l=21n nfin=40 asej={40*27n*27n} adej={40*27n*27n} psej={2*(40*27n+27n)} pdej={2*(40*27n+27n)}
Nmp_src_lm4 tail_lm gm4 vdd vdd pmos_slvt l=21n nfin=20 asej={20*27n*27n} adej={20*27n*27n} psej={2*(20*27n+27n)} pdej={2*(20*27n+27n)}
Nmp_src_lp4 tail_lp gp4 vdd vdd pmos_slvt l=21n nfin=20 asej={20*27n*27n} adej={20*27n*27n} psej={2*(20*27n+27n)} pdej={2*(20*27n+27n)}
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
Nmp_src_mm5 tail_mm gm5 vdd vdd pmos_slvt l=21n nfin=40 asej={40*27n*27n} adej={40*27n*27n} psej={2*(40*27n+27n)} pdej={2*(40*27n+27n)}
Nmp_src_mp5 tail_mp gp5 vdd vdd pmos_slvt l=21n nfin=40 asej={40*27n*27n} adej={40*27n*27n} psej={2*(40*27n+27n)} pdej={2*(40*27n+27n)}
Nmp_src_lm5 tail_lm gm5 vdd vdd pmos_slvt l=21n nfin=20 asej={20*27n*27n} adej={20*27n*27n} psej={2*(20*27n+27n)} pdej={2*(20*27n+27n)}
Nmp_src_lp5 tail_lp gp5 vdd vdd pmos_slvt l=21n nfin=20 asej={20*27n*27n} adej={20*27n*27n} psej={2*(20*27n+27n)} pdej={2*(20*27n+27n)}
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
Nmp_src_mm6 tail_mm gm6 vdd vdd pmos_slvt l=21n nfin=40 asej={40*27n*27n} adej={40*27n*27n} psej={2*(40*27n+27n)} pdej={2*(40*27n+27n)}
Nmp_src_mp6 tail_mp gp6 vdd vdd pmos_slvt l=21n nfin=40 asej={40*27n*27n} adej={40*27n*27n} psej={2*(40*27n+27n)} pdej={2*(40*27n+27n)}
Nmp_src_lm6 tail_lm gm6 vdd vdd pmos_slvt l=21n nfin=20 asej={20*27n*27n} adej={20*27n*27n} psej={2*(20*27n+27n)} pdej={2*(20*27n+27n)}
Nmp_src_lp6 tail_lp gp6 vdd vdd pmos_slvt l=21n nfin=20 asej={20*27n*27n} adej={20*27n*27n} psej={2*(20*27n+27n)} pdej={2*(20*27n+27n)}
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
