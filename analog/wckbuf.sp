* wckbuf: buffer of the 4 GHz quadrature WCK for the phase interpolator.
*
* Function: two identical CML buffers (one for the I pair wi/wib, one for the Q pair wq/wqb)
*   turn the bench's rail-to-rail 4 GHz trapezoids into small, slow, near-triangular
*   differential clocks at a common mode near the top rail, which the interpolator mixes
*   linearly.
* Why a CML buffer with a resistive load and a bandwidth below the WCK rate: the interpolator
*   forms the weighted sum of two phases 90 degrees apart; the crossing of the sum moves linearly
*   with the weight only while both phases are in their edge at the crossing, i.e. when each edge
*   lasts at least the 62.5 ps between I and Q. The bench's 25 ps edges would give a staircase.
*   The load resistor and the output capacitance form one pole (tau = 2.5 kohm * ~79 fF ~ 196 ps,
*   -3 dB at 0.81 GHz), close to the 250 ps period, so each output is the integral of the tail
*   current's square wave: nearly straight ramps of 125 ps, with a small swing (52 mV peak to
*   peak a side, +-52 mV differential) that the interpolator's unit pairs take without
*   compressing it (at code 0 the interpolator's differential output is 1.25 times this input,
*   against a small-signal gain of 1.20 at 4 GHz). A linear mix (16-k)/16*(oi-oib) + k/16*(oq-oqb) of the simulated outputs
*   moves its zero crossing by steps within 0.34 LSB of the ideal 3.906 ps (largest |DNL| over
*   the 16 steps of each quadrant, 15 quadrant edges); the alternatives of the device table
*   give 1.54 LSB (first cut, 1.25 kohm and 30 fF: a ~42 ps pole, exponential edges) and
*   0.52 LSB (2.5 kohm and 45 fF). The tail current comes from Rb_bias, which scales with
*   res_scale as the loads do, so the swing Rl*I ~ Rl*(vdd - Vgs)/Rb holds over res_scale to
*   first order (argued from the netlist; not run at other res_scale here).
* Clock phases: none of its own; oi/oib follow wi/wib, oq/oqb follow wq/wqb (true sense; the
*   zero crossing of oi - oib is 50.5 ps after wi's rising 50 % point at tt).
*
* Ports (direction, domain, swing):
*   wi wib wq wqb   in   vdd   0..vdd trapezoids, 4 GHz, wq 62.5 ps after wi, wib/wqb inverted;
*                              each drives one 8-fin slvt gate (model cgg 0.18 fF with the
*                              gate low) and carries no wire load here (the driving side's)
*   oi oib oq oqb   out  vdd   CML, near-triangular: 0.588..0.640 V at tt (52 mV peak to peak a
*                              side, mean 0.613 V = vdd - 0.087 V), to the interpolator's input
*                              multiplexers (four transmission gates a phase)
*   vdd vss                    supply (0.7 V typical) and ground
*
* Topology: per phase pair, an NMOS differential pair (slvt) with 2.5 kohm loads to vdd and an
*   explicit 75 fF per output (the pole), on an NMOS tail mirror. One shared bias branch: a
*   resistor from vdd into a diode-connected NMOS (the block list gives this block no bias pin).
*   7 transistors, 5 resistors, 5 capacitors, 7 wire loads.
*
* Inner nodes and branch currents at tt:
*   nbias           0.480 V   bias diode gate and drain; bias branch 36.7 uA (at every state)
*   tail_i, tail_q  0.361 V, tail current 70.9 uA each, with the inputs at their t = 0 levels
*                   (wi = wq = 0, wib = wqb = vdd); 0.111 V and 46.6 uA with both inputs of a
*                   pair at vdd/2, where the tail device is in triode (vdssat 0.206 V); in the
*                   clocked state the tail node swings 0.116..0.371 V and the tail current dips
*                   from 71.2 to 47.8 uA at every crossing of wi and wib (mean 69.2 uA), which
*                   moves the outputs' common mode by only 2.3 mV (0.613..0.615 V)
*   oi..oqb         0.523 V (on side) / 0.700 V (off side) with the inputs static; 0.642 V with
*                   the inputs balanced at vdd/2; 0.588..0.640 V, mean 0.613 V, clocked
*   supply current  178 uA static, 130 uA balanced, 175 uA mean clocked
*
* Devices (l = 21n all; junctions asej = adej = nfin*27n*27n, psej = pdej = 2*(nfin*27n + 27n)):
* | name            | n | role                 | size        | why this size                                   | rejected alternative                      |
* |-----------------|---|----------------------|-------------|-------------------------------------------------|-------------------------------------------|
* | Nmn_in_ip/_in   | 2 | I pair               | slvt nfin=8 | switches the tail current fully with a rail-to- | lvt: higher Vgs leaves less tail headroom |
* | Nmn_qn_ip/_in   | 2 | Q pair               | slvt nfin=8 |   rail input; small gate load (0.18 fF) on the  |   at ss                                   |
* |                 |   |                      |             |   100 ohm source                                |                                           |
* | Nmn_tail_i/_q   | 2 | tail current sources | lvt nfin=4  | twice the bias diode: 70.9 uA with the inputs   | resistor tail: its current follows the    |
* |                 |   |                      |             |   at the rails; in triode at each crossing      |   tail node, which falls from 0.37 to     |
* |                 |   |                      |             |   (47.8 uA there)                               |   0.12 V at each crossing                 |
* | Nmn_bias        | 1 | bias diode           | lvt nfin=2  | sets nbias (0.480 V) for the two tails          | a bias pin: the block list gives none     |
* | Rb_bias         | 1 | bias resistor        | 6 kohm      | (vdd - Vgs)/R = 36.7 uA                         |                                           |
* | Rl_*            | 4 | loads                | 2.5 kohm    | with 71 uA: 52 mV triangle a side, mean vdd -   | 1.25 kohm and 30 fF (first cut): fast     |
* |                 |   |                      |             |   0.087 V (tail headroom in the interpolator)   |   exponential edges, 1.54 LSB of mixing   |
* | Cbw_*           | 4 | pole capacitors      | 75 fF       | tau = 2.5 k * (75 + ~4) fF ~ 196 ps (0.81 GHz)  | 45 fF: tau ~122 ps, 0.52 LSB of mixing    |
* | Cdec_bias       | 1 | bias decoupling      | 20 fF       | holds nbias against the tails' Cgd kicks        |                                           |
*
* Wire loads: the inner nets nbias, tail_i, tail_q carry {wire_local*cap_scale*wire_wck_scale};
*   the four outputs oi oib oq oqb (clock nets to the interpolator) carry
*   {wire_clk*cap_scale*wire_wck_scale}. The inputs carry none here.
*
* Checked figures (tt, 0.7 V, 25 C; check decks kept in the run folder build/wckrev/, which is
*   not committed; the circuit is that of benches/pi.sp, each WCK block on its own supply):
*   operating points and ac: signoff sim build/wckrev/wckrev.toml wck_op --corner tt --out build/wckrev/run_wck_op
*   clocked state, codes 0 4 8 24: signoff sim build/wckrev/wckrev.toml wck_tran --corner tt --out build/wckrev/run_wck_tran
*   mixing error and the alternatives: signoff sim build/wckrev/wckrev.toml wck_var --corner tt --out build/wckrev/run_wck_var,
*     then python3 build/wckrev/mix_check.py build/wckrev/run_wck_var/spec/wck_var/tt/wave_vN.txt (N = 0 design, 1, 2)

.subckt wckbuf wi wib wq wqb oi oib oq oqb vdd vss
* shared bias branch
Rb_bias vdd nbias {6k*res_scale}
Nmn_bias nbias nbias vss vss nmos_lvt l=21n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cdec_bias nbias vss {20f*cap_scale}
* I buffer: oi true with wi
Rl_oi vdd oi {2500*res_scale}
Rl_oib vdd oib {2500*res_scale}
Nmn_in_ip oib wi tail_i vss nmos_slvt l=21n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nmn_in_in oi wib tail_i vss nmos_slvt l=21n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nmn_tail_i tail_i nbias vss vss nmos_lvt l=21n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Cbw_oi oi vss {75f*cap_scale}
Cbw_oib oib vss {75f*cap_scale}
* Q buffer: oq true with wq
Rl_oq vdd oq {2500*res_scale}
Rl_oqb vdd oqb {2500*res_scale}
Nmn_qn_ip oqb wq tail_q vss nmos_slvt l=21n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nmn_qn_in oq wqb tail_q vss nmos_slvt l=21n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nmn_tail_q tail_q nbias vss vss nmos_lvt l=21n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Cbw_oq oq vss {75f*cap_scale}
Cbw_oqb oqb vss {75f*cap_scale}
* wire loads
Cw_nbias nbias vss {wire_local*cap_scale*wire_wck_scale}
Cw_tail_i tail_i vss {wire_local*cap_scale*wire_wck_scale}
Cw_tail_q tail_q vss {wire_local*cap_scale*wire_wck_scale}
Cw_oi oi vss {wire_clk*cap_scale*wire_wck_scale}
Cw_oib oib vss {wire_clk*cap_scale*wire_wck_scale}
Cw_oq oq vss {wire_clk*cap_scale*wire_wck_scale}
Cw_oqb oqb vss {wire_clk*cap_scale*wire_wck_scale}
.ends wckbuf
