* channel/channel.sp: the project's own RLGC ladder of one DQ write channel and its neighbour
*
* Function: the passive channel from the controller's pad to the DRAM's pad of one data line (DQ)
* of the 8 GBd PAM4 write slice, with one coupled neighbour DQ whose two ends are ports (a bench
* drives or terminates them). It is no IP and no cell: board and package elements are fixed
* numbers; only the on-die pad and ESD capacitance at its four ends follows cap_scale. No standard's
* channel files are used, and no compliance with a standard is claimed.
*
* Subcircuits and ports (a = controller pad, b = DRAM pad, na/nb = the neighbour's ends, vss = reference):
*   .subckt chan_line a b na nb vss   controller package, 50 mm board trace, DRAM package; pads excluded
*                                     (the network of the loss row, between 50 ohm ports)
*   .subckt channel   a b na nb vss   chan_line plus 200 fF {200f*cap_scale} of pad and ESD capacitance
*                                     at each of a, b, na, nb (the network that the lane and the pulse
*                                     check use)
* Every other subcircuit is a piece of these, with ports (a b vss) for one conductor or
* (a b na nb vss) for the coupled pair (a, na on the controller side); channel/rlgc.py reads them all.
*
* Topology (the same for the victim a->b and the neighbour na->nb; coupled on the board only):
*
*   a --[pkg_ctrl: 12 mm package trace, 24 pkg_cell]--[ball_via]--+
*                                                                 |  board: 50 mm coupled stripline,
*                                                                 |  125 brd_cell of 0.4 mm
*   b --[6 mm package trace, 12 pkg_cell]--[ball_via :pkg_dram]---+
*
*   one cell, each conductor:  in --Ls--+--Rsk1--Lsk1--+-- out        series: external inductance Ls,
*                                       +--Rsk2--Lsk2--+     |        then five series R-L branches in
*                                       +-- ...  (5) --+     |        parallel (the skin effect)
*                                                            +--Cg-- vss
*                                                            +--Rdl1--Cdl1-- vss   shunt: Cg and four
*                                                            +-- ...  (4) -------  series R-C branches
*                                                                                  (the dielectric loss)
*   board cell only: Cm from out to the neighbour's out, and Kvn coupling Lsv to Lsn.
*
* Why a lumped ladder: ngspice's LTRA stalls, and TXL and CPL give no valid ac, so the line is
* lumped; channel/rlgc.py cascades the same elements' ABCD matrices (the check of the pulse).
*
* Section rule: each section's delay sqrt(L*C) is at most a fifth of the 15 ps 20-80 % bench edge
* (3 ps), which keeps a section under a tenth of a wavelength up to 1/(10*3 ps) = 33 GHz, above the
* edge's bandwidth 0.35/15 ps = 23 GHz. Board cell 0.4 mm: 2.72 ps; package cell 0.5 mm: 3.0 ps;
* ball_via: two LC cells of 2.74 ps. The ladder's cut-off 1/(pi*sqrt(L*C)) of a cell is 106 GHz or more.
*
* Loss model (after "A high-speed link transmitter for emulating channel attenuation with logarithmic
* and exponential functions", Section 2.1: H(f) = exp(g0 + g1*sqrt(f) + g2*f + g3*f^2), with the
* skin effect growing as sqrt(f) and the dielectric loss as f; gamma = sqrt((r + jwl)(g + jwc))):
* - skin: Z = jw*Ls + 1/sum_k 1/(Rsk_k + jw*Lsk_k) follows R_dc + R_s*(1+j)*sqrt(f); branch corners
*   Rsk_k/(2*pi*Lsk_k) at 10 MHz, 100 MHz, 1 GHz, 10 GHz and 100 GHz; a non-negative least-squares fit of
*   the admittance on 10 MHz..40 GHz (rlgc.fit_skin) gives R(f) within 6 % of the target on 0.1..30 GHz.
*   Ls is the external inductance: the cell's L at 4 GHz less the branches' internal inductance there.
* - dielectric: Y = jw*Cg + sum_k jw*Cdl_k/(1 + jw*Rdl_k*Cdl_k) gives G = w*C*tan_delta within 7 % on
*   0.15..30 GHz (22 % low at 0.1 GHz) from a non-negative least-squares fit on 0.1..30 GHz
*   (rlgc.fit_dielectric, corners 1/(2*pi*Rdl_k*Cdl_k) at 0.2, 1.5, 10 and 70 GHz), with the
*   cell's total C at 4 GHz; the capacitance rises towards DC (by 28 % on the board), as a causal loss
*   tangent of this size demands.
*
* Targets behind the values (per mm) and the values (per cell):
* | piece       | Z0     | delay      | R_dc (model) | R at 4 GHz | tan_delta | from                               |
* |-------------|--------|------------|--------------|------------|-----------|------------------------------------|
* | board       | 50 ohm | 6.8 ps/mm  | 0.047 ohm/mm | 0.815 ohm/mm | 0.102   | stripline in FR4 (er 4.2); loss set by the specification's budget |
* | package     | 45 ohm | 6.0 ps/mm  | 0.063 ohm/mm | 0.30 ohm/mm  | 0.02    | 20 um x 15 um copper in build-up dielectric (er 3.3) |
* | ball + via  | 45 ohm | 5.5 ps     | 0            | 0            | 0       | 0.25 nH, 0.12 pF lumped, as two LC cells |
* The board's loss per mm is the specification's: 8.0 to 8.5 dB at 4 GHz over a 50 mm trace and two
* packages asks for about 0.145 dB/mm of board at 4 GHz, some three times what a 75 um stripline in
* standard FR4 would lose; the values stand for a lossy board, not for a field-solver result.
* The model's DC resistance (R_dc column) is that of the fitted branches, above the copper's own
* (0.013 ohm/mm for a 75 um half-ounce trace), since the fit starts at 10 MHz.
*
* brd_cell (0.4 mm, each conductor): Ls 122.7 pH; Rsk/Lsk 25.9 mohm/412.7 pH, 106.1 mohm/168.8 pH,
*   304.2 mohm/48.4 pH, 1.088 ohm/17.3 pH, 1.987 ohm/3.16 pH (DC 18.98 mohm); Cg 37.32 fF;
*   Rdl/Cdl 86.96 kohm/9.15 fF, 17.68 kohm/6.00 fF, 2.478 kohm/6.42 fF, 281.2 ohm/8.09 fF;
*   Cm 2.72 fF (kC = Cm/C = 0.05 at 4 GHz), Kvn 0.05 (kL). At 4 GHz: L 136 pH, C 54.4 fF, Z0 50.0 ohm,
*   R 0.346 ohm, loss 0.0301 dB conductor + 0.0279 dB dielectric.
* pkg_cell (0.5 mm): Ls 128.9 pH; Rsk/Lsk 103.7 mohm/1.65 nH, 81.6 mohm/129.8 pH, 150.7 mohm/24.0 pH,
*   502.4 mohm/8.00 pH, 914.7 mohm/1.46 pH (DC 31.6 mohm); Cg 63.04 fF; Rdl/Cdl 343.8 kohm/2.31 fF,
*   69.91 kohm/1.52 fF, 9.797 kohm/1.62 fF, 1.112 kohm/2.05 fF. At 4 GHz: L 135 pH, C 66.7 fF, Z0 45.0 ohm,
*   loss 0.0180 dB conductor + 0.0063 dB dielectric.
* ball_via: Lbv 125 pH, Cbv 60 fF, twice.
*
* Loss budget at 4 GHz, each piece alone between 50 ohm ports (channel/rlgc.py, equal to ngspice's ac):
*   controller package (12 mm trace, ball and via)  0.63 dB
*   board, 50 mm (3.76 dB conductor, 3.48 dB dielectric)  7.26 dB
*   DRAM package (ball and via, 6 mm trace)          0.32 dB
*   chan_line, all together                          8.23 dB  (specification: 8.0 to 8.5 dB)
* DC: 3.51 ohm in series (board 2.37 ohm, packages 1.14 ohm). Delay a to b: 459 ps from the cells'
* sqrt(L*C) at 4 GHz (group delay of S21: 465 ps at 1 GHz, 436 ps at 4 GHz).
*
* Crosstalk: the board's kL = kC = 0.05 (about a 1.5-trace-width spacing in stripline), over 50 mm;
* with a homogeneous dielectric the far-end terms of L and C cancel, so the near end dominates.
* Between 50 ohm ports at 4 GHz: NEXT -33.1 dB, FEXT -41.8 dB (the run of benches/channel.sp).
* The packages' traces are not coupled.

.subckt brd_cell a b na nb vss
Lsv a xv 122.7p
Rsk1v xv s1v 25.931m
Lsk1v s1v b 412.71p
Rsk2v xv s2v 106.08m
Lsk2v s2v b 168.83p
Rsk3v xv s3v 304.15m
Lsk3v s3v b 48.407p
Rsk4v xv s4v 1.0881
Lsk4v s4v b 17.317p
Rsk5v xv s5v 1.9869
Lsk5v s5v b 3.1622p
Cgv b vss 37.321f
Rdl1v b d1v 86958
Cdl1v d1v vss 9.1513f
Rdl2v b d2v 17682
Cdl2v d2v vss 6.0005f
Rdl3v b d3v 2478.1
Cdl3v d3v vss 6.4224f
Rdl4v b d4v 281.17
Cdl4v d4v vss 8.0862f
Lsn na xn 122.7p
Rsk1n xn s1n 25.931m
Lsk1n s1n nb 412.71p
Rsk2n xn s2n 106.08m
Lsk2n s2n nb 168.83p
Rsk3n xn s3n 304.15m
Lsk3n s3n nb 48.407p
Rsk4n xn s4n 1.0881
Lsk4n s4n nb 17.317p
Rsk5n xn s5n 1.9869
Lsk5n s5n nb 3.1622p
Cgn nb vss 37.321f
Rdl1n nb d1n 86958
Cdl1n d1n vss 9.1513f
Rdl2n nb d2n 17682
Cdl2n d2n vss 6.0005f
Rdl3n nb d3n 2478.1
Cdl3n d3n vss 6.4224f
Rdl4n nb d4n 281.17
Cdl4n d4n vss 8.0862f
Cm b nb 2.72f
Kvn Lsv Lsn 0.05
.ends

.subckt brd_2mm a b na nb vss
X1 a m1 na n1 vss brd_cell
X2 m1 m2 n1 n2 vss brd_cell
X3 m2 m3 n2 n3 vss brd_cell
X4 m3 m4 n3 n4 vss brd_cell
X5 m4 b n4 nb vss brd_cell
.ends

.subckt brd_10mm a b na nb vss
X1 a m1 na n1 vss brd_2mm
X2 m1 m2 n1 n2 vss brd_2mm
X3 m2 m3 n2 n3 vss brd_2mm
X4 m3 m4 n3 n4 vss brd_2mm
X5 m4 b n4 nb vss brd_2mm
.ends

.subckt board a b na nb vss
X1 a m1 na n1 vss brd_10mm
X2 m1 m2 n1 n2 vss brd_10mm
X3 m2 m3 n2 n3 vss brd_10mm
X4 m3 m4 n3 n4 vss brd_10mm
X5 m4 b n4 nb vss brd_10mm
.ends

.subckt pkg_cell a b vss
Ls a x 128.92p
Rsk1 x s1 103.65m
Lsk1 s1 b 1.6497n
Rsk2 x s2 81.558m
Lsk2 s2 b 129.8p
Rsk3 x s3 150.7m
Lsk3 s3 b 23.984p
Rsk4 x s4 502.37m
Lsk4 s4 b 7.9954p
Rsk5 x s5 914.73m
Lsk5 s5 b 1.4558p
Cg b vss 63.035f
Rdl1 b d1 3.4379e+05
Cdl1 d1 vss 2.3147f
Rdl2 b d2 69908
Cdl2 d2 vss 1.5178f
Rdl3 b d3 9797.3
Cdl3 d3 vss 1.6245f
Rdl4 b d4 1111.6
Cdl4 d4 vss 2.0453f
.ends

.subckt pkg_3mm a b vss
X1 a m1 vss pkg_cell
X2 m1 m2 vss pkg_cell
X3 m2 m3 vss pkg_cell
X4 m3 m4 vss pkg_cell
X5 m4 m5 vss pkg_cell
X6 m5 b vss pkg_cell
.ends

.subckt ball_via a b vss
Lbv1 a m1 125p
Cbv1 m1 vss 60f
Lbv2 m1 b 125p
Cbv2 b vss 60f
.ends

.subckt pkg_ctrl a b vss
X1 a m1 vss pkg_3mm
X2 m1 m2 vss pkg_3mm
X3 m2 m3 vss pkg_3mm
X4 m3 m4 vss pkg_3mm
Xbv m4 b vss ball_via
.ends

.subckt pkg_dram a b vss
Xbv a m1 vss ball_via
X1 m1 m2 vss pkg_3mm
X2 m2 b vss pkg_3mm
.ends

.subckt chan_line a b na nb vss
Xpkg_ctrl a pv1 vss pkg_ctrl
Xpkg_ctrl_n na pn1 vss pkg_ctrl
Xboard pv1 pv2 pn1 pn2 vss board
Xpkg_dram pv2 b vss pkg_dram
Xpkg_dram_n pn2 nb vss pkg_dram
.ends

.subckt channel a b na nb vss
Xline a b na nb vss chan_line
Cpad_a a vss {200f*cap_scale}
Cpad_b b vss {200f*cap_scale}
Cpad_na na vss {200f*cap_scale}
Cpad_nb nb vss {200f*cap_scale}
.ends
