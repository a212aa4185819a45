* rx: the DRAM end of one DQ lane, a level above the leaf blocks (not a cell).
*
* Function: the pad is terminated by 50 ohm to VSS; the receive equaliser (ctle) takes the pad
* and drives the slicer input, the net slin; six StrongARM slicers compare slin with three
* thresholds, three slicers on the rising edge of ck (even symbols) and three on that of ckb
* (odd symbols). Each threshold comes from the resistor ladder through a 5-bit selector. The WCK
* path buffers the bench's 4 GHz quadrature, interpolates it (2 quadrant bits, 16 thermometer
* units) and drives rail-to-rail ck and ckb to the six slicers.
*
* Ports (direction, domain, swing):
*   pad          in   -        0..~0.3 V  the DQ pad at the DRAM end (after the channel and its pad)
*   wi wib wq wqb in  vdd_wck  4 GHz      WCK quadrature from the bench
*   s0 s1 t0..t15 in  vdd_wck  static     PI code: quadrant (binary) and units (thermometer)
*   ibias        in   -        DC         interpolator bias current from outside the IP
*   cK0..cK4     in   vdd_rx   static     threshold code of slicer K (binary, cK0 the LSB)
*   pk0 pk1      in   vdd_rx   static     peaking code of the receive equaliser (binary, code =
*                                         pk0 + 2*pk1, 0..3, reset code 1; analog/ctle.sp)
*   qK qbK       out  vdd_rx   CMOS       decision of slicer K and its complement
*   vdd_wck vdd_rx vss         supplies: WCK path, receiver (equaliser, ladder, selectors,
*                              slicers), ground
*
* Inner net slin: the equaliser's output, the slicer input of all six slicers (their inp): the
* pad's PAM4 levels not inverted, at a DC gain of about +1.6 dB and with about 4.5 dB of peaking
* at 4 GHz at tt (analog/ctle.sp gives its figures and runs); about 0.05 .. 0.39 V for pad levels
* 0 .. 0.3 V at tt. The ctle needs no bias from outside (it holds its own constant-gm reference).
* Slicer K: K = 0, 1, 2 sample on ck against the low, middle and high threshold; K = 3, 4, 5 on
* ckb against the same three. A slicer's q is 1 when slin, and so the pad, is above its
* threshold; a higher threshold code is a higher threshold in pad terms too (the ctle does not
* invert).
* Ladder: taps vt0..vt95 in three windows of 32 (low vt0..vt31, middle vt32..vt63, high
* vt64..vt95) about the midpoints of the ctle's DC output levels (analog/vladder.sp); the two
* slicers of one threshold take their selectors from the same window.
* Wire loads: the pad net, slin and the thresholds are local nets (wire_local); ck and ckb are
* clock nets (wire_clk); the 4 GHz nets of the WCK path between wckbuf, pi and ckdrv (wo_*,
* pio_*) are clock nets of the WCK buffer's and the interpolator's wiring (wire_clk times
* wire_wck_scale, which the rows that double those wire loads set); nets inside the blocks carry
* their own.

.subckt rx pad wi wib wq wqb s0 s1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ibias c00 c01
+ c02 c03 c04 c10 c11 c12 c13 c14 c20 c21 c22 c23 c24 c30 c31 c32 c33 c34 c40 c41 c42 c43 c44
+ c50 c51 c52 c53 c54 pk0 pk1 q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 vdd_wck vdd_rx vss
* termination at the DRAM end
Rterm pad vss {50*res_scale}
* receive equaliser: the pad to the slicer input slin
Xctle pad slin pk0 pk1 vdd_rx vss ctle
* threshold ladder and selectors
Xlad vt0 vt1 vt2 vt3 vt4 vt5 vt6 vt7 vt8 vt9 vt10 vt11 vt12 vt13 vt14 vt15 vt16 vt17 vt18 vt19 vt20 vt21 vt22 vt23 vt24 vt25 vt26 vt27 vt28 vt29 vt30 vt31 vt32 vt33 vt34 vt35 vt36 vt37 vt38 vt39 vt40 vt41 vt42 vt43 vt44 vt45 vt46 vt47 vt48 vt49 vt50 vt51 vt52 vt53 vt54 vt55 vt56 vt57 vt58 vt59 vt60 vt61 vt62 vt63 vt64 vt65 vt66 vt67 vt68 vt69 vt70 vt71 vt72 vt73 vt74 vt75 vt76 vt77 vt78 vt79 vt80 vt81 vt82 vt83 vt84 vt85 vt86 vt87 vt88 vt89 vt90 vt91 vt92 vt93 vt94 vt95 vdd_rx vss vladder
Xsel0 c00 c01 c02 c03 c04 vt0 vt1 vt2 vt3 vt4 vt5 vt6 vt7 vt8 vt9 vt10 vt11 vt12 vt13 vt14 vt15 vt16 vt17 vt18 vt19 vt20 vt21 vt22 vt23 vt24 vt25 vt26 vt27 vt28 vt29 vt30 vt31 vth0 vdd_rx vss vsel
Xsel1 c10 c11 c12 c13 c14 vt32 vt33 vt34 vt35 vt36 vt37 vt38 vt39 vt40 vt41 vt42 vt43 vt44 vt45 vt46 vt47 vt48 vt49 vt50 vt51 vt52 vt53 vt54 vt55 vt56 vt57 vt58 vt59 vt60 vt61 vt62 vt63 vth1 vdd_rx vss vsel
Xsel2 c20 c21 c22 c23 c24 vt64 vt65 vt66 vt67 vt68 vt69 vt70 vt71 vt72 vt73 vt74 vt75 vt76 vt77 vt78 vt79 vt80 vt81 vt82 vt83 vt84 vt85 vt86 vt87 vt88 vt89 vt90 vt91 vt92 vt93 vt94 vt95 vth2 vdd_rx vss vsel
Xsel3 c30 c31 c32 c33 c34 vt0 vt1 vt2 vt3 vt4 vt5 vt6 vt7 vt8 vt9 vt10 vt11 vt12 vt13 vt14 vt15 vt16 vt17 vt18 vt19 vt20 vt21 vt22 vt23 vt24 vt25 vt26 vt27 vt28 vt29 vt30 vt31 vth3 vdd_rx vss vsel
Xsel4 c40 c41 c42 c43 c44 vt32 vt33 vt34 vt35 vt36 vt37 vt38 vt39 vt40 vt41 vt42 vt43 vt44 vt45 vt46 vt47 vt48 vt49 vt50 vt51 vt52 vt53 vt54 vt55 vt56 vt57 vt58 vt59 vt60 vt61 vt62 vt63 vth4 vdd_rx vss vsel
Xsel5 c50 c51 c52 c53 c54 vt64 vt65 vt66 vt67 vt68 vt69 vt70 vt71 vt72 vt73 vt74 vt75 vt76 vt77 vt78 vt79 vt80 vt81 vt82 vt83 vt84 vt85 vt86 vt87 vt88 vt89 vt90 vt91 vt92 vt93 vt94 vt95 vth5 vdd_rx vss vsel
* slicers
Xsl0 slin vth0 ck q0 qb0 vdd_rx vss slicer
Xsl1 slin vth1 ck q1 qb1 vdd_rx vss slicer
Xsl2 slin vth2 ck q2 qb2 vdd_rx vss slicer
Xsl3 slin vth3 ckb q3 qb3 vdd_rx vss slicer
Xsl4 slin vth4 ckb q4 qb4 vdd_rx vss slicer
Xsl5 slin vth5 ckb q5 qb5 vdd_rx vss slicer
* WCK path
Xwck wi wib wq wqb wo_i wo_ib wo_q wo_qb vdd_wck vss wckbuf
Xpi wo_i wo_ib wo_q wo_qb s0 s1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ibias pio_p pio_n vdd_wck vss pi
Xckd pio_p pio_n ck ckb vdd_wck vss ckdrv
* wire loads of the nets between blocks
Cw_pad pad vss {wire_local*cap_scale}
Cw_slin slin vss {wire_local*cap_scale}
Cw_vth0 vth0 vss {wire_local*cap_scale}
Cw_vth1 vth1 vss {wire_local*cap_scale}
Cw_vth2 vth2 vss {wire_local*cap_scale}
Cw_vth3 vth3 vss {wire_local*cap_scale}
Cw_vth4 vth4 vss {wire_local*cap_scale}
Cw_vth5 vth5 vss {wire_local*cap_scale}
Cw_wo_i wo_i vss {wire_clk*cap_scale*wire_wck_scale}
Cw_wo_ib wo_ib vss {wire_clk*cap_scale*wire_wck_scale}
Cw_wo_q wo_q vss {wire_clk*cap_scale*wire_wck_scale}
Cw_wo_qb wo_qb vss {wire_clk*cap_scale*wire_wck_scale}
Cw_pio_p pio_p vss {wire_clk*cap_scale*wire_wck_scale}
Cw_pio_n pio_n vss {wire_clk*cap_scale*wire_wck_scale}
Cw_ck ck vss {wire_clk*cap_scale}
Cw_ckb ckb vss {wire_clk*cap_scale}
.ends rx
