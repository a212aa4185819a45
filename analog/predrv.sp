* predrv: pre-driver of one tap of the PAM4 driver; sets the LOW level of the driver's PMOS
* switch gates by a 4-bit thermometer level code (the knob of level trim).
*
* Function: a differential pair with resistive pull-ups: outp follows inp (true sense), both
* outputs swing between vdd (the PMOS switch it drives is off) and a low level VL set by the
* ratio of the pull-up {500*res_scale} and the on-resistance of the NMOS pull-downs (input
* device in series with the tail legs). The level code l0..l3 adds tail legs in parallel, so a
* higher code gives a lower VL, a larger Vsg on the driver's switches, a lower tail node in the
* driver and more current in that rail where the top levels compress. After "Design of a PAM4
* transmitter for a PAM4-binary bridge", Section 3.3.5 (Fig. 3.20). One instance is the LSB
* strength; an MSB tap uses two in parallel (analog/tx.sp), twice the strength for twice the
* switch load. Both outputs drive a switch gate of the same size in drv (pad switch and dump
* switch), so no dummy load capacitor is needed to balance them.
*
* Clock phases: none (8 GBd data, static code).
*
* Ports (direction, domain, swing):
*   inp inn   in   vdd_drv  CMOS 0..vdd, 8 GBd, complementary, from an s2d
*   l0..l3    in   vdd_drv  static CMOS, level code (thermometer: code n sets l0..l(n-1) high)
*   outp outn out  vdd_drv  vdd (high) .. VL (low), 8 GBd; outp = high when inp is high.
*                           VL at tt (0.7 V, no DC load; benches/drv_dc.sp): code 0: 0.196 V,
*                           1: 0.151 V, 2: 0.128 V, 3: 0.114 V, 4: 0.104 V; high level 0.700 V
*   vdd vss   supplies (vdd_drv in the lane)
*
* Topology: Rpu_p, Rpu_n from vdd to outp, outn; Nmn_in_p (gate inp) pulls outn down and
* Nmn_in_n (gate inn) pulls outp down, sources joined at tail; tail to vss through the always-on
* leg Nmn_lvl_base and the code legs Nmn_lvl0..3 (gates l0..l3). With CMOS inputs one side is
* always on, so the block draws a constant (vdd - VL)/R from vdd.
* Rejected: a CMOS inverter with a pull-down strength code (rail-to-rail low level 0 V: no level
* to trim; and a data-dependent supply current); NMOS pull-down legs with their own data
* devices per code bit (four more input loads on the s2d).
*
* Inner nodes (tt, 0.7 V; benches/drv_dc.sp): tail 0.147 V (code 0), 0.099, 0.075, 0.061,
* 0.051 V (code 4); supply current 1.01 mA (code 0), 1.10, 1.14, 1.17, 1.19 mA (code 4) per
* instance. In transient (benches/s2d_tran.sp, the LSB instance at code 3 driven by an s2d and
* loading the driver's LSB main switches): outputs 0.111 to 0.708 V, 19.8 ps rise and 16.9 ps
* fall (20-80 %), 8.4 ps from the s2d's crossing to the outputs'.
*
* Devices (l = 21 nm, slvt; junctions by the project rule: asej = adej = nfin*27n*27n,
* psej = pdej = 2*(nfin*27n + 27n)):
*   | device          | role                      | size     | reason for the size                                      | alternative rejected |
*   |-----------------|---------------------------|----------|----------------------------------------------------------|----------------------|
*   | Rpu_p, Rpu_n    | passive pull-ups          | 500 ohm  | rise of an LSB switch-gate load (about 40 fF with Miller  | 1 kohm: 40 ps time constant; 250 ohm: 2.4 mA |
*   |                 |                           |          | and the block's own drains): time constant ~20 ps; 19.8 ps | an instance |
*   |                 |                           |          | 20-80 % rise at tt (benches/s2d_tran.sp)                  |  |
*   | Nmn_in_p, _n    | input pair (pull-downs)   | nfin=120 | about 45 ohm on; VL under 0.2 V at code 0                | 60 fins: VL 0.26 V at code 0, too little Vsg for the switches |
*   |                 |                           |          | (about 6 fF of input load on the s2d)                    |  |
*   | Nmn_lvl_base    | always-on tail leg        | nfin=40  | sets the code-0 level (0.196 V)                          |  |
*   | Nmn_lvl0..3     | level-code tail legs      | nfin=20  | 45.7, 23.2, 13.9, 9.4 mV a step at tt (parallel legs)    | binary weights: not a thermometer, glitches on a code change |
*
* The "alternative rejected" column is design reasoning: its alternatives were not simulated in
* the benches kept, and its figures are estimates.
*
* Wire loads: wire_local on the inner net tail; the input and output nets carry theirs in the
* level above (analog/tx.sp); the static code nets l0..l3 carry none.
*
* What was run (tt): benches/drv_dc.sp (the DC levels above: six instances as in analog/tx.sp in
* front of drv, level code swept 0..4 on all six, outputs loaded only by the driver's gates);
* benches/s2d_tran.sp (the LSB instance's transient edges, driven by an s2d and loading the
* driver); the pre-drivers in the whole transmit path in benches/mux4_tran.sp and
* benches/driver_rlm.sp. Not run: ss and ff, mismatch.

.subckt predrv inp inn l0 l1 l2 l3 outp outn vdd vss
Rpu_p outp vdd {500*res_scale}
Rpu_n outn vdd {500*res_scale}
Nmn_in_p outn inp tail vss nmos_slvt l=21n nfin=120 asej={120*27n*27n} adej={120*27n*27n} psej={2*(120*27n+27n)} pdej={2*(120*27n+27n)}
Nmn_in_n outp inn tail vss nmos_slvt l=21n nfin=120 asej={120*27n*27n} adej={120*27n*27n} psej={2*(120*27n+27n)} pdej={2*(120*27n+27n)}
Nmn_lvl_base tail vdd vss vss nmos_slvt l=21n nfin=40 asej={40*27n*27n} adej={40*27n*27n} psej={2*(40*27n+27n)} pdej={2*(40*27n+27n)}
Nmn_lvl0 tail l0 vss vss nmos_slvt l=21n nfin=20 asej={20*27n*27n} adej={20*27n*27n} psej={2*(20*27n+27n)} pdej={2*(20*27n+27n)}
Nmn_lvl1 tail l1 vss vss nmos_slvt l=21n nfin=20 asej={20*27n*27n} adej={20*27n*27n} psej={2*(20*27n+27n)} pdej={2*(20*27n+27n)}
Nmn_lvl2 tail l2 vss vss nmos_slvt l=21n nfin=20 asej={20*27n*27n} adej={20*27n*27n} psej={2*(20*27n+27n)} pdej={2*(20*27n+27n)}
Nmn_lvl3 tail l3 vss vss nmos_slvt l=21n nfin=20 asej={20*27n*27n} adej={20*27n*27n} psej={2*(20*27n+27n)} pdej={2*(20*27n+27n)}
Cw_tail tail vss {wire_local*cap_scale}
.ends predrv
