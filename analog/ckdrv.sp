* ckdrv: interpolator output to the rail-to-rail clocks ck and ckb of the six slicers.
*
* Function: each of inp and inn is AC-coupled into an inverter biased at its own trip point by a
*   feedback resistor, so the inverter slices the near-triangular CML clock at its mean whatever
*   the interpolator's common mode (duty near 50 %), and the slicing point does not move with
*   the mix's amplitude, which changes with the code (40..65 mV peak to peak a side). Three more
*   inverters, all with the same n/p fins (same trip point), follow; the small-signal gain from
*   x to ck is 1800 at 4 GHz (ac at the trip point, ck loaded by its wire only), and z is already
*   near rail to rail in the clocked state. The last inverter drives the clock net. This is an AC
*   buffer after a CML interpolator, as in "Design of a PAM4 transmitter for a PAM4-binary
*   bridge", Section 3.3.1 (which shows such a buffer and does not detail it).
* Clock phases: ck rises as inp rises through its mean (true sense), ckb half a WCK period
*   later (125.1..125.7 ps at codes 0 4 8 24); three slicers sample on the rising edge of ck,
*   three on that of ckb.
*
* Ports (direction, domain, swing):
*   inp inn   in   vdd   CML from pi: mean 0.506 V (vdd - 0.19 V), 40..65 mV peak to peak a
*                        side, 4 GHz; each drives Cc (40 fF) and carries no wire load here
*   ck ckb    out  vdd   rail-to-rail 4 GHz clocks, each loading three slicer clock inputs
*                        (Nmp_ckinv + Nmn_ckinv, 6 + 6 fins each) and its clock net (wire_clk);
*                        at tt 12.3 ps rise and 9.8 ps fall (20-80 %), high 123.3..124.7 ps of
*                        the 250 ps period at codes 0 4 8 24
*   vdd vss              supply (0.7 V typical) and ground
*
* Topology (per path): Cc (40 fF) -> x (self-biased by Rf = 20 kohm from y) -> inv1 -> y -> inv2
*   -> z -> inv3 -> w -> inv4 -> ck (four inversions: ck in phase with inp). The two paths are
*   identical and not coupled. 16 transistors, 2 resistors, 2 capacitors, 10 wire loads.
* DC: the operating point of the chain is every node at the trip point (0.337 V at tt), ck and
*   ckb included; a bench that loads ck with StrongARMs finds its operating point with ck and
*   ckb held at the rails (.ic) and releases them at t = 0.
*
* Inner nodes at tt (DC = operating point, ck and ckb loaded by their wire only; clocked =
*   benches/pi.sp's circuit, 1.5..2.5 ns, codes 0 and 8):
*   xp xn   DC 0.337 V; clocked 0.305..0.369 V (code 0), 0.316..0.360 V (code 8): x follows inp
*           (ratio 1.01 at 4 GHz, high-pass corner 0.82 GHz, ac)
*   yp yn   DC 0.337 V; clocked 0.230..0.435 V (code 0), 0.269..0.398 V (code 8)
*   zp zn   DC 0.337 V; clocked 0.011..0.694 V (code 0), 0.026..0.677 V (code 8)
*   wp wn   DC 0.337 V (not probed clocked)
*   ck ckb  DC 0.337 V; clocked -0.007..0.708 V (codes 0 4 8 24, with the slicers' kickback)
*   currents  at DC 9.7 uA in inv1 and in inv2, 14.6 uA in inv3, 29.1 uA in inv4: 126 uA for
*           the two paths; 66..68 uA mean clocked (codes 0 4 8 24)
*
* Devices (l = 21n all, lvt; junctions asej = adej = nfin*27n*27n, psej = pdej = 2*(nfin*27n + 27n)):
* | name              | n | role                | size (n/p fins) | why this size                                 | rejected alternative                       |
* |-------------------|---|---------------------|-----------------|-----------------------------------------------|--------------------------------------------|
* | Cc_p, Cc_n        | 2 | AC coupling         | 40 fF           | with Rf seen through inv1's gain, a high-pass | DC-coupled NMOS-input converter: its       |
* |                   |   |                     |                 |   corner of 0.82 GHz, well below 4 GHz; some  |   mirror's slew asymmetry skews the duty   |
* |                   |   |                     |                 |   230 times inv1's gates (0.17 fF): no loss   |                                            |
* | Rf_p, Rf_n        | 2 | self-bias feedback  | 20 kohm         | holds x at y's DC level (the trip point); sets|                                            |
* |                   |   |                     |                 |   the corner with Cc. inv1's own output       |                                            |
* |                   |   |                     |                 |   resistance is 113 kohm, so Rf, not inv1,    |                                            |
* |                   |   |                     |                 |   sets y's low-frequency load                 |                                            |
* | Nm*_inv1p/n       | 4 | slicing inverter    | 2 / 2           | gm 252 uS: gain 3.3 at 1 GHz, 2.9 at 4 GHz    | larger: static current for no more gain    |
* |                   |   |                     |                 |   (ac); 9.7 uA at the trip point              |                                            |
* | Nm*_inv2p/n       | 4 | gain inverter       | 2 / 2           | y's 0.13..0.21 V peak to peak to z's near     |                                            |
* |                   |   |                     |                 |   rail-to-rail swing                          |                                            |
* | Nm*_inv3p/n       | 4 | pre-driver          | 3 / 3           | fan-out 1.5 from inv2, 2 into inv4            |                                            |
* | Nm*_inv4p/n       | 4 | clock driver        | 6 / 6           | three slicer clock inputs (6 + 6 fins each,   |                                            |
* |                   |   |                     |                 |   fan-out 3) and the wire: 12.3 ps rise,      |                                            |
* |                   |   |                     |                 |   9.8 ps fall (20-80 %)                       |                                            |
* | (none)            |   | cross-coupled       |                 |                                               | half-size keepers between zp and zn (first |
* |                   |   |   keepers           |                 |                                               |   cut): latched at this input swing        |
*
* Wire loads: the inner nets xp yp zp wp xn yn zn wn carry {wire_local*cap_scale}; ck and ckb
*   carry {wire_clk*cap_scale}. ckdrv is outside wckbuf and pi, so no wire_wck_scale here.
*
* Checked figures (tt, 0.7 V, 25 C; check decks kept in the run folder build/wckrev/, which is
*   not committed):
*   operating point, device currents and ac: signoff sim build/wckrev/wckrev.toml wck_op --corner tt --out build/wckrev/run_wck_op
*   clocked state, codes 0 4 8 24: signoff sim build/wckrev/wckrev.toml wck_tran --corner tt --out build/wckrev/run_wck_tran

.subckt ckdrv inp inn ck ckb vdd vss
* ---- ck path from inp: AC coupling, self-biased inverter (inv1), three inverters (inv2..inv4) to the rail-to-rail clock
Cc_p inp xp {40f*cap_scale}
Rf_p yp xp {20k*res_scale}
Nmp_inv1p yp xp vdd vdd pmos_lvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_inv1p yp xp vss vss nmos_lvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmp_inv2p zp yp vdd vdd pmos_lvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_inv2p zp yp vss vss nmos_lvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmp_inv3p wp zp vdd vdd pmos_lvt l=21n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nmn_inv3p wp zp vss vss nmos_lvt l=21n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nmp_inv4p ck wp vdd vdd pmos_lvt l=21n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Nmn_inv4p ck wp vss vss nmos_lvt l=21n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
* ---- ckb path from inn: AC coupling, self-biased inverter (inv1), three inverters (inv2..inv4) to the rail-to-rail clock
Cc_n inn xn {40f*cap_scale}
Rf_n yn xn {20k*res_scale}
Nmp_inv1n yn xn vdd vdd pmos_lvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_inv1n yn xn vss vss nmos_lvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmp_inv2n zn yn vdd vdd pmos_lvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmn_inv2n zn yn vss vss nmos_lvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmp_inv3n wn zn vdd vdd pmos_lvt l=21n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nmn_inv3n wn zn vss vss nmos_lvt l=21n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nmp_inv4n ckb wn vdd vdd pmos_lvt l=21n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Nmn_inv4n ckb wn vss vss nmos_lvt l=21n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
* ---- wire loads: inner nets wire_local, clock outputs wire_clk
Cw_xp xp vss {wire_local*cap_scale}
Cw_yp yp vss {wire_local*cap_scale}
Cw_zp zp vss {wire_local*cap_scale}
Cw_wp wp vss {wire_local*cap_scale}
Cw_xn xn vss {wire_local*cap_scale}
Cw_yn yn vss {wire_local*cap_scale}
Cw_zn zn vss {wire_local*cap_scale}
Cw_wn wn vss {wire_local*cap_scale}
Cw_ck ck vss {wire_clk*cap_scale}
Cw_ckb ckb vss {wire_clk*cap_scale}
.ends ckdrv
