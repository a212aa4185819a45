* mux4: quarter-rate 4:1 serialiser, four 2 GBd CMOS streams to one 8 GBd CMOS stream.
*
* Function: y = d_i while ck_(90i) is high and ck_(90(i+1)) is low (d0 in 0..125 ps after ck0
* rises, d1 in 125..250 ps, d2 in 250..375 ps, d3 in 375..500 ps), true sense. The stimulus (the
* logic's 8:4 stage) changes d_i 250 ps after its window opens, so each d_i is settled for
* 250 ps before its window and 125 ps after it.
*
* Clock phases: ck0 ck90 ck180 ck270 at 2 GHz, 50 % duty, rising at 0, 125, 250, 375 ps. With
* four phases, "ck_(90(i+1)) low" is "ck_(90(i-1)) high" (ck270 is the complement of ck90), so
* window i is the overlap of two high phases for the NMOS stack (ck_(90i), ck_(90(i-1))) and of
* two low phases for the PMOS stack (ck_(90(i+2)), ck_(90(i+1))). A window opens on the rising
* edge of ck_(90i) and the falling edge of ck_(90(i+2)), and closes on the rising edge of
* ck_(90(i+1)) and the falling edge of ck_(90(i-1)): the four windows tile the period, the
* closing edges of one window are the opening edges of the next, so the shared node always has
* exactly one driver (no keeper, no precharge, no float) and the timing rests on the bench's
* clock edges alone.
*
* Ports (direction, domain, swing):
*   d0 d1 d2 d3            in   vdd_ser  CMOS 0..vdd, 2 GBd   data of windows 0..3
*   ck0 ck90 ck180 ck270   in   vdd_ser  CMOS 0..vdd, 2 GHz   quarter-rate phases, 125 ps apart
*   y                      out  vdd_ser  CMOS 0..vdd, 8 GBd   serial stream, true (y = d_i in window i)
*   vdd vss                supplies (vdd_ser in the lane; 0.7 V at tt)
*
* Topology: four clocked inverters (3-high NMOS and 3-high PMOS stacks: clock device at the
* shared node, the other clock device in the middle, the data device at the rail) into one
* shared node x (x = not d_i in window i), then one inverter drives y. The opening clock device
* sits at x so that, when a window opens, the nodes below it already hold the rail that d_i
* selects (d_i has been settled for 250 ps) and x sees only the drains of eight clock devices.
*
* Inner nodes (tt, 0.7 V):
*   x               not d_i, 0..0.7 V full swing, always driven by one branch
*   xn{i}a xn{i}b   between the NMOS stack devices: 0 V when the stack conducts, floating
*                   between 0 V and about vdd - Vtn otherwise
*   xp{i}a xp{i}b   between the PMOS stack devices: 0.7 V when the stack conducts, floating
*                   between 0.7 V and about |Vtp| otherwise
*   y               0..0.7 V; on the MSB rail (two s2d) at tt: 42.1 ps after the clock edge on
*                   average, edges within 8.6 ps of that, 17.8 ps rise and fall (20-80 %)
*   Supply of four mux4 with their loads at tt: 26.8 uW from vdd_ser (1.7 fJ a bit of the
*   lane's 16 Gb/s); the clock nets take 4.4 fC each a period (benches/mux4_tran.sp).
*
* Devices (l = 21 nm, lvt; junctions by the project rule: asej = adej = nfin*27n*27n,
* psej = pdej = 2*(nfin*27n + 27n)):
*   | device                 | role                        | size   | reason for the size                         | alternative rejected |
*   |------------------------|-----------------------------|--------|---------------------------------------------|----------------------|
*   | Nmn_open{i}            | NMOS opening clock, at x    | nfin=3 | a 3-high stack of 3 fins drives x about as a | nfin=2: a slower x edge; nfin=4: more clock load and x cap |
*   |                        | (gate ck_(90i))             |        | 1-fin inverter (x, about 1 fF, is not measured) | (neither simulated in the benches kept) |
*   | Nmn_close{i}           | NMOS closing clock          | nfin=3 | same stack strength                          | merged single clock (pre-decoded window): needs an AND gate per window and its skew |
*   |                        | (gate ck_(90(i-1)))         |        |                                             |  |
*   | Nmn_d{i}               | NMOS data device, at vss    | nfin=3 | same stack strength                          | data device at x: charge sharing of the clock devices onto x |
*   | Nmp_open{i}            | PMOS opening clock, at x    | nfin=3 | ASAP7 PMOS is about as strong as NMOS a fin  | 4-fin PMOS: no need, edges already balanced |
*   |                        | (gate ck_(90(i+2)))         |        |                                             |  |
*   | Nmp_close{i}           | PMOS closing clock          | nfin=3 | same                                         |  |
*   |                        | (gate ck_(90(i+1)))         |        |                                             |  |
*   | Nmp_d{i}               | PMOS data device, at vdd    | nfin=3 | same                                         |  |
*   | Nmn_out, Nmp_out       | output inverter x -> y      | nfin=4 | drives two s2d inputs (MSB rail, about 1.5 fF with wire): 17.8 ps 20-80 % edges at tt (benches/mux4_tran.sp) | a buffer of more stages: an odd count after x keeps y true, so three stages, more energy |
*
* The "alternative rejected" column is design reasoning: its alternatives were not simulated in
* the benches kept, and its figures are estimates.
*
* Wire loads: wire_local on every local net inside the block (x, the data pins' wiring, the
* stack nodes), wire_clk on each clock pin's wiring inside the block; the net y between mux4 and
* its s2d loads carries its wire_local in the level above (analog/tx.sp).
*
* What was run (tt): benches/mux4_tran.sp, the four mux4 of analog/tx.sp in the whole tx (loaded
* by its s2d, pre-drivers and driver), a 32-bit pattern with runs of one to four bits, 64 UI
* measured; its figures are in its header. The mux4 also runs in the path of
* benches/driver_rlm.sp. Not run: ss and ff, mismatch, the clock phases' skew.

.subckt mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 y vdd vss
* branch 0: passes d0 while ck0 is high and ck90 is low
Nmn_open0 x ck0 xn0a vss nmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
Nmn_close0 xn0a ck270 xn0b vss nmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
Nmn_d0 xn0b d0 vss vss nmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
Nmp_open0 x ck180 xp0a vdd pmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
Nmp_close0 xp0a ck90 xp0b vdd pmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
Nmp_d0 xp0b d0 vdd vdd pmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
* branch 1: passes d1 while ck90 is high and ck180 is low
Nmn_open1 x ck90 xn1a vss nmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
Nmn_close1 xn1a ck0 xn1b vss nmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
Nmn_d1 xn1b d1 vss vss nmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
Nmp_open1 x ck270 xp1a vdd pmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
Nmp_close1 xp1a ck180 xp1b vdd pmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
Nmp_d1 xp1b d1 vdd vdd pmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
* branch 2: passes d2 while ck180 is high and ck270 is low
Nmn_open2 x ck180 xn2a vss nmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
Nmn_close2 xn2a ck90 xn2b vss nmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
Nmn_d2 xn2b d2 vss vss nmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
Nmp_open2 x ck0 xp2a vdd pmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
Nmp_close2 xp2a ck270 xp2b vdd pmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
Nmp_d2 xp2b d2 vdd vdd pmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
* branch 3: passes d3 while ck270 is high and ck0 is low
Nmn_open3 x ck270 xn3a vss nmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
Nmn_close3 xn3a ck180 xn3b vss nmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
Nmn_d3 xn3b d3 vss vss nmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
Nmp_open3 x ck90 xp3a vdd pmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
Nmp_close3 xp3a ck0 xp3b vdd pmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
Nmp_d3 xp3b d3 vdd vdd pmos_lvt l=21n nfin=3 asej={3*27n*27n} adej={3*27n*27n} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)}
* output inverter: y = not x = d_i
Nmn_out y x vss vss nmos_lvt l=21n nfin=4 asej={4*27n*27n} adej={4*27n*27n} psej={2*(4*27n+27n)} pdej={2*(4*27n+27n)}
Nmp_out y x vdd vdd pmos_lvt l=21n nfin=4 asej={4*27n*27n} adej={4*27n*27n} psej={2*(4*27n+27n)} pdej={2*(4*27n+27n)}
* wire loads
Cw_x x vss {wire_local*cap_scale}
Cw_d0 d0 vss {wire_local*cap_scale}
Cw_d1 d1 vss {wire_local*cap_scale}
Cw_d2 d2 vss {wire_local*cap_scale}
Cw_d3 d3 vss {wire_local*cap_scale}
Cw_xn0a xn0a vss {wire_local*cap_scale}
Cw_xn0b xn0b vss {wire_local*cap_scale}
Cw_xp0a xp0a vss {wire_local*cap_scale}
Cw_xp0b xp0b vss {wire_local*cap_scale}
Cw_xn1a xn1a vss {wire_local*cap_scale}
Cw_xn1b xn1b vss {wire_local*cap_scale}
Cw_xp1a xp1a vss {wire_local*cap_scale}
Cw_xp1b xp1b vss {wire_local*cap_scale}
Cw_xn2a xn2a vss {wire_local*cap_scale}
Cw_xn2b xn2b vss {wire_local*cap_scale}
Cw_xp2a xp2a vss {wire_local*cap_scale}
Cw_xp2b xp2b vss {wire_local*cap_scale}
Cw_xn3a xn3a vss {wire_local*cap_scale}
Cw_xn3b xn3b vss {wire_local*cap_scale}
Cw_xp3a xp3a vss {wire_local*cap_scale}
Cw_xp3b xp3b vss {wire_local*cap_scale}
Cw_ck0 ck0 vss {wire_clk*cap_scale}
Cw_ck90 ck90 vss {wire_clk*cap_scale}
Cw_ck180 ck180 vss {wire_clk*cap_scale}
Cw_ck270 ck270 vss {wire_clk*cap_scale}
.ends mux4
