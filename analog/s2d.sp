* s2d: single-to-differential converter, one CMOS 8 GBd stream to a true/complement pair.
*
* Function: outp = in (true sense), outn = not in, with the two crossings aligned, for the
* differential input of a pre-driver. At tt into one pre-driver (benches/s2d_tran.sp) the
* crossings are within 10 ps (outp 7 ps early on its rise, 10 ps late on its fall), the delay
* from in to their midpoint is 30 ps, and the outputs rise in 43-45 ps and fall in 26-27 ps
* (20-80 %). Topology after "Design of a PAM4 transmitter for a
* PAM4-binary bridge", Section 3.3.5 (Fig. 3.19): inverters and a pass gate, with cross-coupled
* inverters between the outputs for skew and duty.
* One instance is the LSB strength; an MSB rail uses two instances in parallel (analog/tx.sp),
* so that its strength is twice the LSB's, as its load (two pre-drivers) is.
*
* Clock phases: none (combinational, 8 GBd data).
*
* Ports (direction, domain, swing):
*   in     in   vdd_drv  CMOS 0..vdd, 8 GBd   serial stream from a mux4 (vdd_ser and vdd_drv are both 0.7 V)
*   outp   out  vdd_drv  CMOS 0..vdd, 8 GBd   true output, to the pre-driver's inp
*   outn   out  vdd_drv  CMOS 0..vdd, 8 GBd   complement output, to the pre-driver's inn
*   vdd vss             supplies (vdd_drv in the lane; 0.7 V at tt)
*
* Topology:
*   true path        in -> inverter (Nmn_inv1, Nmp_inv1) -> a -> inverter (Nmn_outp, Nmp_outp) -> outp
*   complement path  in -> always-on pass gate (Nmn_pass, Nmp_pass) -> b -> inverter (Nmn_outn,
*                    Nmp_outn) -> outn
*   the pass gate (NMOS gate at vdd, PMOS gate at vss) stands for the first inverter's delay, so
*   both outputs are two stages from in; two small cross-coupled inverters between outp and outn
*   (Nmn_xcp/Nmp_xcp from outp to outn, Nmn_xcn/Nmp_xcn from outn to outp) pull whichever output
*   lags towards the crossing of the other, and correct the duty cycle.
*
* Inner nodes (tt, 0.7 V): a = not in and b = in, both 0..0.7 V full swing (b is the input seen
* through the pass gate, 0 and vdd at rest since the gate has both devices). No DC current.
*
* Devices (l = 21 nm, lvt; junctions by the project rule: asej = adej = nfin*27n*27n,
* psej = pdej = 2*(nfin*27n + 27n)):
*   | device             | role                                | size         | reason for the size                                 | alternative rejected |
*   |--------------------|-------------------------------------|--------------|-----------------------------------------------------|----------------------|
*   | Nmn_inv1, Nmp_inv1 | first inverter of the true path,    | nfin=2 each  | drives only the output inverter's 6 fins and the    | a chain of three inverters against two: |
*   |                    | in -> a                             |              | wire at a; 2 fins keep the load on the mux4 small   | needs a third stage and its delay on one side |
*   | Nmn_pass, Nmp_pass | always-on pass gate, in -> b        | nfin=2 each  | the same fins as the inverter it stands for, so its | NMOS-only pass gate: b would stop at vdd - Vtn, |
*   |                    | (gates at vdd and vss)              |              | RC delay is of the order of that inverter's delay   | a slow, weak high level at outn's inverter |
*   | Nmn_outp, Nmp_outp | output inverter, a -> outp          | nfin=3 each  | drives one pre-driver input (the LSB instance; an   | - |
*   |                    |                                     |              | MSB rail has two s2d for two pre-drivers): 43 ps    |  |
*   |                    |                                     |              | rise, 26 ps fall at tt (the pre-driver's 120-fin    |  |
*   |                    |                                     |              | input device is the load)                           |  |
*   | Nmn_outn, Nmp_outn | output inverter, b -> outn          | nfin=3 each  | the same as outp's: both outputs carry the same     | - |
*   |                    |                                     |              | load, a pre-driver input of the same size: 45 ps    |  |
*   |                    |                                     |              | rise, 27 ps fall at tt                              |  |
*   | Nmn_xcp, Nmp_xcp   | cross-coupled inverter, outp -> outn| nfin=1 each  | a third of the output inverter: it pulls a lagging  | no cross-coupled pair: nothing corrects the |
*   |                    |                                     |              | output without holding the edges back               | skew of the two paths |
*   | Nmn_xcn, Nmp_xcn   | cross-coupled inverter, outn -> outp| nfin=1 each  | the same                                            |  |
*   | Cw_a, Cw_b         | wire loads of a and b               | wire_local   | the project rule                                    |  |
*
* Wire loads: wire_local on the inner nets a and b; in, outp and outn carry theirs in the level
* above (analog/tx.sp).
*
* What was run (tt): benches/s2d_tran.sp (one LSB s2d driven by a kit buffer and loaded by its
* pre-driver and the driver; its figures are in its header); the six s2d of analog/tx.sp as the
* serialisers' load in benches/mux4_tran.sp and in the path of benches/driver_rlm.sp, which
* give no s2d figure. The alternatives in the table were not simulated. Not run: ss and ff,
* mismatch.

.subckt s2d in outp outn vdd vss
* true path: two inverters, in -> a -> outp
Nmn_inv1 a in vss vss nmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_inv1 a in vdd vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmn_outp outp a vss vss nmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
Nmp_outp outp a vdd vdd pmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
* complement path: always-on pass gate (the delay of one inverter), then an inverter, in -> b -> outn
Nmn_pass b vdd in vss nmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmp_pass b vss in vdd pmos_lvt l=21n nfin=2 asej={2*27n*27n} adej={2*27n*27n} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)}
Nmn_outn outn b vss vss nmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
Nmp_outn outn b vdd vdd pmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
* cross-coupled inverters between outp and outn: pull the two crossings together
Nmn_xcp outn outp vss vss nmos_lvt l=21n nfin=1 asej={1*27n*27n} adej={1*27n*27n} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)}
Nmp_xcp outn outp vdd vdd pmos_lvt l=21n nfin=1 asej={1*27n*27n} adej={1*27n*27n} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)}
Nmn_xcn outp outn vss vss nmos_lvt l=21n nfin=1 asej={1*27n*27n} adej={1*27n*27n} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)}
Nmp_xcn outp outn vdd vdd pmos_lvt l=21n nfin=1 asej={1*27n*27n} adej={1*27n*27n} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)}
* wire loads of the inner nets (in, outp and outn carry theirs in the level above)
Cw_a a vss {wire_local*cap_scale}
Cw_b b vss {wire_local*cap_scale}
.ends s2d
