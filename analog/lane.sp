* lane: one DQ lane from the serialiser's inputs to the slicers' outputs (not a cell).
*
* tx -> channel (controller package, 50 mm board trace, DRAM package, 200 fF pad at each end, one
* coupled neighbour) -> rx. Ports are those of tx and rx less their pads (rx's peaking code pk0
* pk1 of the receive equaliser right after its threshold codes c00..c54), then the neighbour
* DQ's two ends (na at the controller, nb at the DRAM; a bench source and its termination go
* there), the two pads for probing, and the supplies. A deck finds each port by its name here.

.subckt lane dm0 dm1 dm2 dm3 dl0 dl1 dl2 dl3 pm0 pm1 pm2 pm3 pl0 pl1 pl2 pl3 ck0 ck90 ck180 ck270 lm0 lm1
+ lm2 lm3 ll0 ll1 ll2 ll3 d0 d1 d2 d3 d4 d5 d6 iref wi wib wq wqb s0 s1 t0 t1 t2 t3 t4 t5 t6
+ t7 t8 t9 t10 t11 t12 t13 t14 t15 ibias c00 c01 c02 c03 c04 c10 c11 c12 c13 c14 c20 c21 c22
+ c23 c24 c30 c31 c32 c33 c34 c40 c41 c42 c43 c44 c50 c51 c52 c53 c54 pk0 pk1 q0 qb0 q1 qb1 q2
+ qb2 q3 qb3 q4 qb4 q5 qb5 na nb pad_tx pad_rx vdd_ser vdd_drv vdd_wck vdd_rx vss
Xtx dm0 dm1 dm2 dm3 dl0 dl1 dl2 dl3 pm0 pm1 pm2 pm3 pl0 pl1 pl2 pl3 ck0 ck90 ck180 ck270 lm0 lm1
+ lm2 lm3 ll0 ll1 ll2 ll3 d0 d1 d2 d3 d4 d5 d6 iref
+ pad_tx vdd_ser vdd_drv vss tx
Xch pad_tx pad_rx na nb vss channel
Xrx pad_rx wi wib wq wqb s0 s1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ibias c00 c01 c02
+ c03 c04 c10 c11 c12 c13 c14 c20 c21 c22 c23 c24 c30 c31 c32 c33 c34 c40 c41 c42 c43 c44 c50
+ c51 c52 c53 c54 pk0 pk1 q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5
+ vdd_wck vdd_rx vss rx
.ends lane
