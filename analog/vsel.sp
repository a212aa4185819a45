* vsel: 5-bit selector of one slicer threshold from 32 ladder taps
*
* Function: passes tap v(j) of its window to vth, j = c0 + 2 c1 + 4 c2 + 8 c3 + 16 c4 (c0 the
* LSB; code 0 selects v0, code 31 v31), and holds vth on a capacitor against the slicer's
* kickback. Static: the code bits are register outputs; no clock.
*
* Ports (direction, domain, swing):
*   c0 .. c4     in   vdd_rx  CMOS static   code bits, c0 the LSB (a bit at vdd is 1)
*   v0 .. v31    in   -       one window of vladder: 35 .. 115, 110 .. 190 or 185 .. 265 mV
*                             at tt (80 mV a window, 2.58 mV a tap)
*   vth          out  -       35 .. 265 mV  the selected tap, to a slicer's inn
*   vdd vss                   supply (vdd_rx in the lane) and ground
*
* Topology: an inverter a code bit gives its complement cb_k; a binary tree of NMOS pass
* devices, five levels, level k switched by c(k) and cb_k: 32 taps -> m0_0..15 -> m1_0..7 ->
* m2_0..3 -> m3_0..1 -> vth. At level k the even input passes while c(k) = 0 (gate cb_k), the
* odd one while c(k) = 1 (gate c(k)). One path of five on-devices from the selected tap to
* vth; every other device is off with its gate at 0 V and its source and drain at tap voltages
* (Vgs <= -35 mV). Chold at vth holds the threshold against kickback.
* Inner nodes: cb_0 .. cb_4 (complements, at vdd or 0 V); m0_0 .. m0_15, m1_0 .. m1_7,
* m2_0 .. m2_3, m3_0, m3_1 (tree nodes, each at a tap voltage, 35 .. 265 mV, with no DC current
* but leakage). Every inner net and vth carry a wire load Cw_NET (wire_local).
* Settling after a code change (estimate, not simulated): the ladder's Thevenin resistance
* (3.3 .. 16.5 kohm at tt) plus five on-devices of about 4 kohm each (estimate) charge the
* 500 fF: a time constant of about 12 .. 18 ns; a change of 31 codes settles to 0.1 LSB in
* ln(310) = 5.7 time constants, about 65 .. 105 ns.
*
* Results at tt, 2026-12-18:
*   signoff sim build/rxrev/rxrev.toml rx_vsel_dc --corner tt (benches/vsel_dc.sp; codes 0, 15,
*   16, 31 of each window, each vth loaded by a slicer in reset): vth within 0.0013 mV of its
*   ideal tap; step 2.5806 mV; midpoints of codes 15 and 16 at 75.000, 150.001, 225.000 mV.
*   signoff sim build/rxrev/rxrev.toml rx_slicer_tran --corner tt (benches/slicer_tran.sp; a
*   slicer clocked at 4 GHz on vth): kickback 0.816 .. 1.142 mV peak to peak on vth; mean vth
*   0.30 .. 0.39 mV above its tap; vth 10 ps after the clock edge 0.023 .. 0.069 mV below it.
*   Not in these runs: ss (105 C, where leakage is highest) and ff.
*
* Devices (ASAP7 BSIM-CMG, l=21n, nf=1; junctions asej=adej=nfin*27n*27n, psej=pdej=2*(nfin*27n+27n)):
*   name                    role          device         size        reason                              alternative rejected
*   Nmn_pass_Lk_ia/b        pass device,  nmos_lvt       nfin=2      Vgs >= 0.40 V even at ss (0.665 V    transmission gates: the PMOS
*   (62: 32+16+8+4+2)       level k,                                  gate, 265 mV tap): about 4 kohm on   half sees |Vgs| <= 0.3 V at
*                           pair i                                    (estimate); its leakage moved vth    these taps, adds capacitance,
*                                                                     by <= 0.0013 mV at tt (vsel_dc)      not conductance
*   Nmp_inv_k / Nmn_inv_k   complement    pmos_lvt /     nfin=1      static complement of c(k); no        a larger inverter: the code
*   (k = 0 .. 4)            of c(k)       nmos_lvt                   speed needed                          is static
*   Chold                   hold          ideal C        500f x      the slicer kicks about 0.4 .. 0.6 fC  100 fF: the run of
*                           capacitor                    cap_scale   onto inn an evaluation (the 0.82 ..  slicer_tran gave 4.6 .. 6.4 mV
*                                                                    1.14 mV peak to peak at tt times     peak to peak and up to 2.8 mV
*                                                                    500 fF), under an LSB; vth at the    at the decision instant
*                                                                    decision within 0.07 mV of its tap
*   Cw_NET                  wire load     wire_local x cap_scale     every inner net and vth
* Of the alternatives, only the 100 fF hold capacitor was simulated ("Design failures met",
* Receiver: kickback moved the threshold); the others were reasoned.

.subckt vsel c0 c1 c2 c3 c4 v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 v16 v17 v18 v19
+ v20 v21 v22 v23 v24 v25 v26 v27 v28 v29 v30 v31 vth vdd vss
* complements of the code bits (static)
Nmp_inv_0 cb_0 c0 vdd vdd pmos_lvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmn_inv_0 cb_0 c0 vss vss nmos_lvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmp_inv_1 cb_1 c1 vdd vdd pmos_lvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmn_inv_1 cb_1 c1 vss vss nmos_lvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmp_inv_2 cb_2 c2 vdd vdd pmos_lvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmn_inv_2 cb_2 c2 vss vss nmos_lvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmp_inv_3 cb_3 c3 vdd vdd pmos_lvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmn_inv_3 cb_3 c3 vss vss nmos_lvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmp_inv_4 cb_4 c4 vdd vdd pmos_lvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
Nmn_inv_4 cb_4 c4 vss vss nmos_lvt l=21n nfin=1 asej=729e-18 adej=729e-18 psej=108e-9 pdej=108e-9
* level 0: selected by c0 (even input while c0 = 0, odd while c0 = 1)
Nmn_pass_L0_0a v0 cb_0 m0_0 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_0b v1 c0 m0_0 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_1a v2 cb_0 m0_1 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_1b v3 c0 m0_1 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_2a v4 cb_0 m0_2 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_2b v5 c0 m0_2 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_3a v6 cb_0 m0_3 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_3b v7 c0 m0_3 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_4a v8 cb_0 m0_4 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_4b v9 c0 m0_4 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_5a v10 cb_0 m0_5 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_5b v11 c0 m0_5 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_6a v12 cb_0 m0_6 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_6b v13 c0 m0_6 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_7a v14 cb_0 m0_7 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_7b v15 c0 m0_7 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_8a v16 cb_0 m0_8 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_8b v17 c0 m0_8 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_9a v18 cb_0 m0_9 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_9b v19 c0 m0_9 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_10a v20 cb_0 m0_10 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_10b v21 c0 m0_10 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_11a v22 cb_0 m0_11 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_11b v23 c0 m0_11 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_12a v24 cb_0 m0_12 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_12b v25 c0 m0_12 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_13a v26 cb_0 m0_13 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_13b v27 c0 m0_13 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_14a v28 cb_0 m0_14 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_14b v29 c0 m0_14 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_15a v30 cb_0 m0_15 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L0_15b v31 c0 m0_15 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
* level 1: selected by c1 (even input while c1 = 0, odd while c1 = 1)
Nmn_pass_L1_0a m0_0 cb_1 m1_0 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L1_0b m0_1 c1 m1_0 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L1_1a m0_2 cb_1 m1_1 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L1_1b m0_3 c1 m1_1 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L1_2a m0_4 cb_1 m1_2 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L1_2b m0_5 c1 m1_2 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L1_3a m0_6 cb_1 m1_3 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L1_3b m0_7 c1 m1_3 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L1_4a m0_8 cb_1 m1_4 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L1_4b m0_9 c1 m1_4 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L1_5a m0_10 cb_1 m1_5 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L1_5b m0_11 c1 m1_5 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L1_6a m0_12 cb_1 m1_6 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L1_6b m0_13 c1 m1_6 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L1_7a m0_14 cb_1 m1_7 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L1_7b m0_15 c1 m1_7 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
* level 2: selected by c2 (even input while c2 = 0, odd while c2 = 1)
Nmn_pass_L2_0a m1_0 cb_2 m2_0 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L2_0b m1_1 c2 m2_0 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L2_1a m1_2 cb_2 m2_1 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L2_1b m1_3 c2 m2_1 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L2_2a m1_4 cb_2 m2_2 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L2_2b m1_5 c2 m2_2 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L2_3a m1_6 cb_2 m2_3 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L2_3b m1_7 c2 m2_3 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
* level 3: selected by c3 (even input while c3 = 0, odd while c3 = 1)
Nmn_pass_L3_0a m2_0 cb_3 m3_0 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L3_0b m2_1 c3 m3_0 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L3_1a m2_2 cb_3 m3_1 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L3_1b m2_3 c3 m3_1 vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
* level 4: selected by c4 (even input while c4 = 0, odd while c4 = 1)
Nmn_pass_L4_0a m3_0 cb_4 vth vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
Nmn_pass_L4_0b m3_1 c4 vth vss nmos_lvt l=21n nfin=2 asej=1458e-18 adej=1458e-18 psej=162e-9 pdej=162e-9
* hold capacitor at the threshold (sized from the slicer's kickback)
Chold vth vss {500f*cap_scale}
* wire loads of the local nets
Cw_cb_0 cb_0 vss {wire_local*cap_scale}
Cw_cb_1 cb_1 vss {wire_local*cap_scale}
Cw_cb_2 cb_2 vss {wire_local*cap_scale}
Cw_cb_3 cb_3 vss {wire_local*cap_scale}
Cw_cb_4 cb_4 vss {wire_local*cap_scale}
Cw_m0_0 m0_0 vss {wire_local*cap_scale}
Cw_m0_1 m0_1 vss {wire_local*cap_scale}
Cw_m0_2 m0_2 vss {wire_local*cap_scale}
Cw_m0_3 m0_3 vss {wire_local*cap_scale}
Cw_m0_4 m0_4 vss {wire_local*cap_scale}
Cw_m0_5 m0_5 vss {wire_local*cap_scale}
Cw_m0_6 m0_6 vss {wire_local*cap_scale}
Cw_m0_7 m0_7 vss {wire_local*cap_scale}
Cw_m0_8 m0_8 vss {wire_local*cap_scale}
Cw_m0_9 m0_9 vss {wire_local*cap_scale}
Cw_m0_10 m0_10 vss {wire_local*cap_scale}
Cw_m0_11 m0_11 vss {wire_local*cap_scale}
Cw_m0_12 m0_12 vss {wire_local*cap_scale}
Cw_m0_13 m0_13 vss {wire_local*cap_scale}
Cw_m0_14 m0_14 vss {wire_local*cap_scale}
Cw_m0_15 m0_15 vss {wire_local*cap_scale}
Cw_m1_0 m1_0 vss {wire_local*cap_scale}
Cw_m1_1 m1_1 vss {wire_local*cap_scale}
Cw_m1_2 m1_2 vss {wire_local*cap_scale}
Cw_m1_3 m1_3 vss {wire_local*cap_scale}
Cw_m1_4 m1_4 vss {wire_local*cap_scale}
Cw_m1_5 m1_5 vss {wire_local*cap_scale}
Cw_m1_6 m1_6 vss {wire_local*cap_scale}
Cw_m1_7 m1_7 vss {wire_local*cap_scale}
Cw_m2_0 m2_0 vss {wire_local*cap_scale}
Cw_m2_1 m2_1 vss {wire_local*cap_scale}
Cw_m2_2 m2_2 vss {wire_local*cap_scale}
Cw_m2_3 m2_3 vss {wire_local*cap_scale}
Cw_m3_0 m3_0 vss {wire_local*cap_scale}
Cw_m3_1 m3_1 vss {wire_local*cap_scale}
Cw_vth vth vss {wire_local*cap_scale}
.ends vsel
