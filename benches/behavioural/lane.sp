* Behavioural stand-in of lane, written by benches/behavioural/make_lane.py; do not edit.
* For developing benches/lane.py only: no signoff row uses it, and it is no design.

.subckt rx_b pad wi wib wq wqb s0 s1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 c00 c01
+ c02 c03 c04 c10 c11 c12 c13 c14 c20 c21 c22 c23 c24 c30 c31 c32 c33 c34 c40 c41 c42 c43 c44 c50 c51
+ c52 c53 c54 q0 q1 q2 q3 q4 q5 qb0 qb1 qb2 qb3 qb4 qb5 vdd_wck vdd_rx vss
Rterm pad vss 50
Vslin pad slin 0
Rb0 vss vt0 3500
Ru0_0 vt0 vt1 258.065
Ru0_1 vt1 vt2 258.065
Ru0_2 vt2 vt3 258.065
Ru0_3 vt3 vt4 258.065
Ru0_4 vt4 vt5 258.065
Ru0_5 vt5 vt6 258.065
Ru0_6 vt6 vt7 258.065
Ru0_7 vt7 vt8 258.065
Ru0_8 vt8 vt9 258.065
Ru0_9 vt9 vt10 258.065
Ru0_10 vt10 vt11 258.065
Ru0_11 vt11 vt12 258.065
Ru0_12 vt12 vt13 258.065
Ru0_13 vt13 vt14 258.065
Ru0_14 vt14 vt15 258.065
Ru0_15 vt15 vt16 258.065
Ru0_16 vt16 vt17 258.065
Ru0_17 vt17 vt18 258.065
Ru0_18 vt18 vt19 258.065
Ru0_19 vt19 vt20 258.065
Ru0_20 vt20 vt21 258.065
Ru0_21 vt21 vt22 258.065
Ru0_22 vt22 vt23 258.065
Ru0_23 vt23 vt24 258.065
Ru0_24 vt24 vt25 258.065
Ru0_25 vt25 vt26 258.065
Ru0_26 vt26 vt27 258.065
Ru0_27 vt27 vt28 258.065
Ru0_28 vt28 vt29 258.065
Ru0_29 vt29 vt30 258.065
Ru0_30 vt30 vt31 258.065
Rt0 vt31 vdd_rx 58500
Rb1 vss vt32 11000
Ru1_0 vt32 vt33 258.065
Ru1_1 vt33 vt34 258.065
Ru1_2 vt34 vt35 258.065
Ru1_3 vt35 vt36 258.065
Ru1_4 vt36 vt37 258.065
Ru1_5 vt37 vt38 258.065
Ru1_6 vt38 vt39 258.065
Ru1_7 vt39 vt40 258.065
Ru1_8 vt40 vt41 258.065
Ru1_9 vt41 vt42 258.065
Ru1_10 vt42 vt43 258.065
Ru1_11 vt43 vt44 258.065
Ru1_12 vt44 vt45 258.065
Ru1_13 vt45 vt46 258.065
Ru1_14 vt46 vt47 258.065
Ru1_15 vt47 vt48 258.065
Ru1_16 vt48 vt49 258.065
Ru1_17 vt49 vt50 258.065
Ru1_18 vt50 vt51 258.065
Ru1_19 vt51 vt52 258.065
Ru1_20 vt52 vt53 258.065
Ru1_21 vt53 vt54 258.065
Ru1_22 vt54 vt55 258.065
Ru1_23 vt55 vt56 258.065
Ru1_24 vt56 vt57 258.065
Ru1_25 vt57 vt58 258.065
Ru1_26 vt58 vt59 258.065
Ru1_27 vt59 vt60 258.065
Ru1_28 vt60 vt61 258.065
Ru1_29 vt61 vt62 258.065
Ru1_30 vt62 vt63 258.065
Rt1 vt63 vdd_rx 51000
Rb2 vss vt64 18500
Ru2_0 vt64 vt65 258.065
Ru2_1 vt65 vt66 258.065
Ru2_2 vt66 vt67 258.065
Ru2_3 vt67 vt68 258.065
Ru2_4 vt68 vt69 258.065
Ru2_5 vt69 vt70 258.065
Ru2_6 vt70 vt71 258.065
Ru2_7 vt71 vt72 258.065
Ru2_8 vt72 vt73 258.065
Ru2_9 vt73 vt74 258.065
Ru2_10 vt74 vt75 258.065
Ru2_11 vt75 vt76 258.065
Ru2_12 vt76 vt77 258.065
Ru2_13 vt77 vt78 258.065
Ru2_14 vt78 vt79 258.065
Ru2_15 vt79 vt80 258.065
Ru2_16 vt80 vt81 258.065
Ru2_17 vt81 vt82 258.065
Ru2_18 vt82 vt83 258.065
Ru2_19 vt83 vt84 258.065
Ru2_20 vt84 vt85 258.065
Ru2_21 vt85 vt86 258.065
Ru2_22 vt86 vt87 258.065
Ru2_23 vt87 vt88 258.065
Ru2_24 vt88 vt89 258.065
Ru2_25 vt89 vt90 258.065
Ru2_26 vt90 vt91 258.065
Ru2_27 vt91 vt92 258.065
Ru2_28 vt92 vt93 258.065
Ru2_29 vt93 vt94 258.065
Ru2_30 vt94 vt95 258.065
Rt2 vt95 vdd_rx 43500
Bcode0 code0 vss V = 1*(0.5+0.5*tanh((v(c00)-0.35)/0.02)) + 2*(0.5+0.5*tanh((v(c01)-0.35)/0.02)) + 4*(0.5+0.5*tanh((v(c02)-0.35)/0.02)) + 8*(0.5+0.5*tanh((v(c03)-0.35)/0.02)) + 16*(0.5+0.5*tanh((v(c04)-0.35)/0.02))
Bvth0 vth0 vss V = (abs(v(code0)-0)<0.5)*v(vt0) + (abs(v(code0)-1)<0.5)*v(vt1) +
+ (abs(v(code0)-2)<0.5)*v(vt2) + (abs(v(code0)-3)<0.5)*v(vt3) + (abs(v(code0)-4)<0.5)*v(vt4) +
+ (abs(v(code0)-5)<0.5)*v(vt5) + (abs(v(code0)-6)<0.5)*v(vt6) + (abs(v(code0)-7)<0.5)*v(vt7) +
+ (abs(v(code0)-8)<0.5)*v(vt8) + (abs(v(code0)-9)<0.5)*v(vt9) + (abs(v(code0)-10)<0.5)*v(vt10) +
+ (abs(v(code0)-11)<0.5)*v(vt11) + (abs(v(code0)-12)<0.5)*v(vt12) + (abs(v(code0)-13)<0.5)*v(vt13) +
+ (abs(v(code0)-14)<0.5)*v(vt14) + (abs(v(code0)-15)<0.5)*v(vt15) + (abs(v(code0)-16)<0.5)*v(vt16) +
+ (abs(v(code0)-17)<0.5)*v(vt17) + (abs(v(code0)-18)<0.5)*v(vt18) + (abs(v(code0)-19)<0.5)*v(vt19) +
+ (abs(v(code0)-20)<0.5)*v(vt20) + (abs(v(code0)-21)<0.5)*v(vt21) + (abs(v(code0)-22)<0.5)*v(vt22) +
+ (abs(v(code0)-23)<0.5)*v(vt23) + (abs(v(code0)-24)<0.5)*v(vt24) + (abs(v(code0)-25)<0.5)*v(vt25) +
+ (abs(v(code0)-26)<0.5)*v(vt26) + (abs(v(code0)-27)<0.5)*v(vt27) + (abs(v(code0)-28)<0.5)*v(vt28) +
+ (abs(v(code0)-29)<0.5)*v(vt29) + (abs(v(code0)-30)<0.5)*v(vt30) + (abs(v(code0)-31)<0.5)*v(vt31)
Bcode1 code1 vss V = 1*(0.5+0.5*tanh((v(c10)-0.35)/0.02)) + 2*(0.5+0.5*tanh((v(c11)-0.35)/0.02)) + 4*(0.5+0.5*tanh((v(c12)-0.35)/0.02)) + 8*(0.5+0.5*tanh((v(c13)-0.35)/0.02)) + 16*(0.5+0.5*tanh((v(c14)-0.35)/0.02))
Bvth1 vth1 vss V = (abs(v(code1)-0)<0.5)*v(vt32) + (abs(v(code1)-1)<0.5)*v(vt33) +
+ (abs(v(code1)-2)<0.5)*v(vt34) + (abs(v(code1)-3)<0.5)*v(vt35) + (abs(v(code1)-4)<0.5)*v(vt36) +
+ (abs(v(code1)-5)<0.5)*v(vt37) + (abs(v(code1)-6)<0.5)*v(vt38) + (abs(v(code1)-7)<0.5)*v(vt39) +
+ (abs(v(code1)-8)<0.5)*v(vt40) + (abs(v(code1)-9)<0.5)*v(vt41) + (abs(v(code1)-10)<0.5)*v(vt42) +
+ (abs(v(code1)-11)<0.5)*v(vt43) + (abs(v(code1)-12)<0.5)*v(vt44) + (abs(v(code1)-13)<0.5)*v(vt45) +
+ (abs(v(code1)-14)<0.5)*v(vt46) + (abs(v(code1)-15)<0.5)*v(vt47) + (abs(v(code1)-16)<0.5)*v(vt48) +
+ (abs(v(code1)-17)<0.5)*v(vt49) + (abs(v(code1)-18)<0.5)*v(vt50) + (abs(v(code1)-19)<0.5)*v(vt51) +
+ (abs(v(code1)-20)<0.5)*v(vt52) + (abs(v(code1)-21)<0.5)*v(vt53) + (abs(v(code1)-22)<0.5)*v(vt54) +
+ (abs(v(code1)-23)<0.5)*v(vt55) + (abs(v(code1)-24)<0.5)*v(vt56) + (abs(v(code1)-25)<0.5)*v(vt57) +
+ (abs(v(code1)-26)<0.5)*v(vt58) + (abs(v(code1)-27)<0.5)*v(vt59) + (abs(v(code1)-28)<0.5)*v(vt60) +
+ (abs(v(code1)-29)<0.5)*v(vt61) + (abs(v(code1)-30)<0.5)*v(vt62) + (abs(v(code1)-31)<0.5)*v(vt63)
Bcode2 code2 vss V = 1*(0.5+0.5*tanh((v(c20)-0.35)/0.02)) + 2*(0.5+0.5*tanh((v(c21)-0.35)/0.02)) + 4*(0.5+0.5*tanh((v(c22)-0.35)/0.02)) + 8*(0.5+0.5*tanh((v(c23)-0.35)/0.02)) + 16*(0.5+0.5*tanh((v(c24)-0.35)/0.02))
Bvth2 vth2 vss V = (abs(v(code2)-0)<0.5)*v(vt64) + (abs(v(code2)-1)<0.5)*v(vt65) +
+ (abs(v(code2)-2)<0.5)*v(vt66) + (abs(v(code2)-3)<0.5)*v(vt67) + (abs(v(code2)-4)<0.5)*v(vt68) +
+ (abs(v(code2)-5)<0.5)*v(vt69) + (abs(v(code2)-6)<0.5)*v(vt70) + (abs(v(code2)-7)<0.5)*v(vt71) +
+ (abs(v(code2)-8)<0.5)*v(vt72) + (abs(v(code2)-9)<0.5)*v(vt73) + (abs(v(code2)-10)<0.5)*v(vt74) +
+ (abs(v(code2)-11)<0.5)*v(vt75) + (abs(v(code2)-12)<0.5)*v(vt76) + (abs(v(code2)-13)<0.5)*v(vt77) +
+ (abs(v(code2)-14)<0.5)*v(vt78) + (abs(v(code2)-15)<0.5)*v(vt79) + (abs(v(code2)-16)<0.5)*v(vt80) +
+ (abs(v(code2)-17)<0.5)*v(vt81) + (abs(v(code2)-18)<0.5)*v(vt82) + (abs(v(code2)-19)<0.5)*v(vt83) +
+ (abs(v(code2)-20)<0.5)*v(vt84) + (abs(v(code2)-21)<0.5)*v(vt85) + (abs(v(code2)-22)<0.5)*v(vt86) +
+ (abs(v(code2)-23)<0.5)*v(vt87) + (abs(v(code2)-24)<0.5)*v(vt88) + (abs(v(code2)-25)<0.5)*v(vt89) +
+ (abs(v(code2)-26)<0.5)*v(vt90) + (abs(v(code2)-27)<0.5)*v(vt91) + (abs(v(code2)-28)<0.5)*v(vt92) +
+ (abs(v(code2)-29)<0.5)*v(vt93) + (abs(v(code2)-30)<0.5)*v(vt94) + (abs(v(code2)-31)<0.5)*v(vt95)
Bcode3 code3 vss V = 1*(0.5+0.5*tanh((v(c30)-0.35)/0.02)) + 2*(0.5+0.5*tanh((v(c31)-0.35)/0.02)) + 4*(0.5+0.5*tanh((v(c32)-0.35)/0.02)) + 8*(0.5+0.5*tanh((v(c33)-0.35)/0.02)) + 16*(0.5+0.5*tanh((v(c34)-0.35)/0.02))
Bvth3 vth3 vss V = (abs(v(code3)-0)<0.5)*v(vt0) + (abs(v(code3)-1)<0.5)*v(vt1) +
+ (abs(v(code3)-2)<0.5)*v(vt2) + (abs(v(code3)-3)<0.5)*v(vt3) + (abs(v(code3)-4)<0.5)*v(vt4) +
+ (abs(v(code3)-5)<0.5)*v(vt5) + (abs(v(code3)-6)<0.5)*v(vt6) + (abs(v(code3)-7)<0.5)*v(vt7) +
+ (abs(v(code3)-8)<0.5)*v(vt8) + (abs(v(code3)-9)<0.5)*v(vt9) + (abs(v(code3)-10)<0.5)*v(vt10) +
+ (abs(v(code3)-11)<0.5)*v(vt11) + (abs(v(code3)-12)<0.5)*v(vt12) + (abs(v(code3)-13)<0.5)*v(vt13) +
+ (abs(v(code3)-14)<0.5)*v(vt14) + (abs(v(code3)-15)<0.5)*v(vt15) + (abs(v(code3)-16)<0.5)*v(vt16) +
+ (abs(v(code3)-17)<0.5)*v(vt17) + (abs(v(code3)-18)<0.5)*v(vt18) + (abs(v(code3)-19)<0.5)*v(vt19) +
+ (abs(v(code3)-20)<0.5)*v(vt20) + (abs(v(code3)-21)<0.5)*v(vt21) + (abs(v(code3)-22)<0.5)*v(vt22) +
+ (abs(v(code3)-23)<0.5)*v(vt23) + (abs(v(code3)-24)<0.5)*v(vt24) + (abs(v(code3)-25)<0.5)*v(vt25) +
+ (abs(v(code3)-26)<0.5)*v(vt26) + (abs(v(code3)-27)<0.5)*v(vt27) + (abs(v(code3)-28)<0.5)*v(vt28) +
+ (abs(v(code3)-29)<0.5)*v(vt29) + (abs(v(code3)-30)<0.5)*v(vt30) + (abs(v(code3)-31)<0.5)*v(vt31)
Bcode4 code4 vss V = 1*(0.5+0.5*tanh((v(c40)-0.35)/0.02)) + 2*(0.5+0.5*tanh((v(c41)-0.35)/0.02)) + 4*(0.5+0.5*tanh((v(c42)-0.35)/0.02)) + 8*(0.5+0.5*tanh((v(c43)-0.35)/0.02)) + 16*(0.5+0.5*tanh((v(c44)-0.35)/0.02))
Bvth4 vth4 vss V = (abs(v(code4)-0)<0.5)*v(vt32) + (abs(v(code4)-1)<0.5)*v(vt33) +
+ (abs(v(code4)-2)<0.5)*v(vt34) + (abs(v(code4)-3)<0.5)*v(vt35) + (abs(v(code4)-4)<0.5)*v(vt36) +
+ (abs(v(code4)-5)<0.5)*v(vt37) + (abs(v(code4)-6)<0.5)*v(vt38) + (abs(v(code4)-7)<0.5)*v(vt39) +
+ (abs(v(code4)-8)<0.5)*v(vt40) + (abs(v(code4)-9)<0.5)*v(vt41) + (abs(v(code4)-10)<0.5)*v(vt42) +
+ (abs(v(code4)-11)<0.5)*v(vt43) + (abs(v(code4)-12)<0.5)*v(vt44) + (abs(v(code4)-13)<0.5)*v(vt45) +
+ (abs(v(code4)-14)<0.5)*v(vt46) + (abs(v(code4)-15)<0.5)*v(vt47) + (abs(v(code4)-16)<0.5)*v(vt48) +
+ (abs(v(code4)-17)<0.5)*v(vt49) + (abs(v(code4)-18)<0.5)*v(vt50) + (abs(v(code4)-19)<0.5)*v(vt51) +
+ (abs(v(code4)-20)<0.5)*v(vt52) + (abs(v(code4)-21)<0.5)*v(vt53) + (abs(v(code4)-22)<0.5)*v(vt54) +
+ (abs(v(code4)-23)<0.5)*v(vt55) + (abs(v(code4)-24)<0.5)*v(vt56) + (abs(v(code4)-25)<0.5)*v(vt57) +
+ (abs(v(code4)-26)<0.5)*v(vt58) + (abs(v(code4)-27)<0.5)*v(vt59) + (abs(v(code4)-28)<0.5)*v(vt60) +
+ (abs(v(code4)-29)<0.5)*v(vt61) + (abs(v(code4)-30)<0.5)*v(vt62) + (abs(v(code4)-31)<0.5)*v(vt63)
Bcode5 code5 vss V = 1*(0.5+0.5*tanh((v(c50)-0.35)/0.02)) + 2*(0.5+0.5*tanh((v(c51)-0.35)/0.02)) + 4*(0.5+0.5*tanh((v(c52)-0.35)/0.02)) + 8*(0.5+0.5*tanh((v(c53)-0.35)/0.02)) + 16*(0.5+0.5*tanh((v(c54)-0.35)/0.02))
Bvth5 vth5 vss V = (abs(v(code5)-0)<0.5)*v(vt64) + (abs(v(code5)-1)<0.5)*v(vt65) +
+ (abs(v(code5)-2)<0.5)*v(vt66) + (abs(v(code5)-3)<0.5)*v(vt67) + (abs(v(code5)-4)<0.5)*v(vt68) +
+ (abs(v(code5)-5)<0.5)*v(vt69) + (abs(v(code5)-6)<0.5)*v(vt70) + (abs(v(code5)-7)<0.5)*v(vt71) +
+ (abs(v(code5)-8)<0.5)*v(vt72) + (abs(v(code5)-9)<0.5)*v(vt73) + (abs(v(code5)-10)<0.5)*v(vt74) +
+ (abs(v(code5)-11)<0.5)*v(vt75) + (abs(v(code5)-12)<0.5)*v(vt76) + (abs(v(code5)-13)<0.5)*v(vt77) +
+ (abs(v(code5)-14)<0.5)*v(vt78) + (abs(v(code5)-15)<0.5)*v(vt79) + (abs(v(code5)-16)<0.5)*v(vt80) +
+ (abs(v(code5)-17)<0.5)*v(vt81) + (abs(v(code5)-18)<0.5)*v(vt82) + (abs(v(code5)-19)<0.5)*v(vt83) +
+ (abs(v(code5)-20)<0.5)*v(vt84) + (abs(v(code5)-21)<0.5)*v(vt85) + (abs(v(code5)-22)<0.5)*v(vt86) +
+ (abs(v(code5)-23)<0.5)*v(vt87) + (abs(v(code5)-24)<0.5)*v(vt88) + (abs(v(code5)-25)<0.5)*v(vt89) +
+ (abs(v(code5)-26)<0.5)*v(vt90) + (abs(v(code5)-27)<0.5)*v(vt91) + (abs(v(code5)-28)<0.5)*v(vt92) +
+ (abs(v(code5)-29)<0.5)*v(vt93) + (abs(v(code5)-30)<0.5)*v(vt94) + (abs(v(code5)-31)<0.5)*v(vt95)
Rf_wi wi f_wi 1k
Cf_wi f_wi vss 40f
Rf_wq wq f_wq 1k
Cf_wq f_wq vss 40f
Rf_wib wib f_wib 1k
Cf_wib f_wib vss 40f
Rf_wqb wqb f_wqb 1k
Cf_wqb f_wqb vss 40f
Bquad quad vss V = ((0.5+0.5*tanh((v(s0)-0.35)/0.02)) + 2*(0.5+0.5*tanh((v(s1)-0.35)/0.02)))
Bunits units vss V = (0.5+0.5*tanh((v(t0)-0.35)/0.02)) + (0.5+0.5*tanh((v(t1)-0.35)/0.02)) +
+ (0.5+0.5*tanh((v(t2)-0.35)/0.02)) + (0.5+0.5*tanh((v(t3)-0.35)/0.02)) +
+ (0.5+0.5*tanh((v(t4)-0.35)/0.02)) + (0.5+0.5*tanh((v(t5)-0.35)/0.02)) +
+ (0.5+0.5*tanh((v(t6)-0.35)/0.02)) + (0.5+0.5*tanh((v(t7)-0.35)/0.02)) +
+ (0.5+0.5*tanh((v(t8)-0.35)/0.02)) + (0.5+0.5*tanh((v(t9)-0.35)/0.02)) +
+ (0.5+0.5*tanh((v(t10)-0.35)/0.02)) + (0.5+0.5*tanh((v(t11)-0.35)/0.02)) +
+ (0.5+0.5*tanh((v(t12)-0.35)/0.02)) + (0.5+0.5*tanh((v(t13)-0.35)/0.02)) +
+ (0.5+0.5*tanh((v(t14)-0.35)/0.02)) + (0.5+0.5*tanh((v(t15)-0.35)/0.02))
Bmix mix vss V = ((16-v(units))*((abs(v(quad)-0)<0.5)*v(f_wi) + (abs(v(quad)-1)<0.5)*v(f_wq) +
+ (abs(v(quad)-2)<0.5)*v(f_wib) + (abs(v(quad)-3)<0.5)*v(f_wqb)) +
+ v(units)*((abs(v(quad)-0)<0.5)*v(f_wq) + (abs(v(quad)-1)<0.5)*v(f_wib) +
+ (abs(v(quad)-2)<0.5)*v(f_wqb) + (abs(v(quad)-3)<0.5)*v(f_wi)))/16
Bck ck_r vss V = v(vdd_wck)*(0.5+0.5*tanh((v(mix)-0.5*v(vdd_wck))/0.01))
Rck ck_r ck 1k
Cck ck vss 5f
Bckb ckb vss V = v(vdd_wck) - v(ck)
Bh0 h0 vss I = (1-(0.5+0.5*tanh((v(ck)-0.35)/0.02)))*1e-3*(v(h0) - (v(pad)-v(vth0)))
Ch0 h0 vss 10f
Rh0 h0 vss 1e9
Bg0 g0 vss I = (0.5+0.5*tanh((v(ck)-0.35)/0.02))*1e-3*(v(g0) - v(vdd_rx)*(0.5+0.5*tanh(v(h0)/0.002)))
Cg0 g0 vss 10f
Rg0 g0 vss 1e9
Bq0 q0 vss V = v(g0)
Bqb0 qb0 vss V = v(vdd_rx) - v(g0)
Bh1 h1 vss I = (1-(0.5+0.5*tanh((v(ck)-0.35)/0.02)))*1e-3*(v(h1) - (v(pad)-v(vth1)))
Ch1 h1 vss 10f
Rh1 h1 vss 1e9
Bg1 g1 vss I = (0.5+0.5*tanh((v(ck)-0.35)/0.02))*1e-3*(v(g1) - v(vdd_rx)*(0.5+0.5*tanh(v(h1)/0.002)))
Cg1 g1 vss 10f
Rg1 g1 vss 1e9
Bq1 q1 vss V = v(g1)
Bqb1 qb1 vss V = v(vdd_rx) - v(g1)
Bh2 h2 vss I = (1-(0.5+0.5*tanh((v(ck)-0.35)/0.02)))*1e-3*(v(h2) - (v(pad)-v(vth2)))
Ch2 h2 vss 10f
Rh2 h2 vss 1e9
Bg2 g2 vss I = (0.5+0.5*tanh((v(ck)-0.35)/0.02))*1e-3*(v(g2) - v(vdd_rx)*(0.5+0.5*tanh(v(h2)/0.002)))
Cg2 g2 vss 10f
Rg2 g2 vss 1e9
Bq2 q2 vss V = v(g2)
Bqb2 qb2 vss V = v(vdd_rx) - v(g2)
Bh3 h3 vss I = (1-(0.5+0.5*tanh((v(ckb)-0.35)/0.02)))*1e-3*(v(h3) - (v(pad)-v(vth3)))
Ch3 h3 vss 10f
Rh3 h3 vss 1e9
Bg3 g3 vss I = (0.5+0.5*tanh((v(ckb)-0.35)/0.02))*1e-3*(v(g3) - v(vdd_rx)*(0.5+0.5*tanh(v(h3)/0.002)))
Cg3 g3 vss 10f
Rg3 g3 vss 1e9
Bq3 q3 vss V = v(g3)
Bqb3 qb3 vss V = v(vdd_rx) - v(g3)
Bh4 h4 vss I = (1-(0.5+0.5*tanh((v(ckb)-0.35)/0.02)))*1e-3*(v(h4) - (v(pad)-v(vth4)))
Ch4 h4 vss 10f
Rh4 h4 vss 1e9
Bg4 g4 vss I = (0.5+0.5*tanh((v(ckb)-0.35)/0.02))*1e-3*(v(g4) - v(vdd_rx)*(0.5+0.5*tanh(v(h4)/0.002)))
Cg4 g4 vss 10f
Rg4 g4 vss 1e9
Bq4 q4 vss V = v(g4)
Bqb4 qb4 vss V = v(vdd_rx) - v(g4)
Bh5 h5 vss I = (1-(0.5+0.5*tanh((v(ckb)-0.35)/0.02)))*1e-3*(v(h5) - (v(pad)-v(vth5)))
Ch5 h5 vss 10f
Rh5 h5 vss 1e9
Bg5 g5 vss I = (0.5+0.5*tanh((v(ckb)-0.35)/0.02))*1e-3*(v(g5) - v(vdd_rx)*(0.5+0.5*tanh(v(h5)/0.002)))
Cg5 g5 vss 10f
Rg5 g5 vss 1e9
Bq5 q5 vss V = v(g5)
Bqb5 qb5 vss V = v(vdd_rx) - v(g5)
Ribias_dummy vdd_wck vss 1meg
.ends rx_b

.subckt lane dm0 dm1 dm2 dm3 dl0 dl1 dl2 dl3 pm0 pm1 pm2 pm3 pl0 pl1 pl2 pl3 ck0 ck90 ck180 ck270 lm0
+ lm1 lm2 lm3 ll0 ll1 ll2 ll3 d0 d1 d2 d3 d4 d5 d6 iref wi wib wq wqb s0 s1 t0 t1 t2 t3 t4 t5 t6 t7
+ t8 t9 t10 t11 t12 t13 t14 t15 ibias c00 c01 c02 c03 c04 c10 c11 c12 c13 c14 c20 c21 c22 c23 c24 c30
+ c31 c32 c33 c34 c40 c41 c42 c43 c44 c50 c51 c52 c53 c54 pk0 pk1 q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4
+ q5 qb5 na nb pad_tx pad_rx vdd_ser vdd_drv vdd_wck vdd_rx vss
Bmux_m y_m_r vss V = (0.5+0.5*tanh((v(ck0)-0.35)/0.02))*(1-(0.5+0.5*tanh((v(ck90)-0.35)/0.02)))*v(dm0) + (0.5+0.5*tanh((v(ck90)-0.35)/0.02))*(1-(0.5+0.5*tanh((v(ck180)-0.35)/0.02)))*v(dm1) + (0.5+0.5*tanh((v(ck180)-0.35)/0.02))*(1-(0.5+0.5*tanh((v(ck270)-0.35)/0.02)))*v(dm2) + (0.5+0.5*tanh((v(ck270)-0.35)/0.02))*(1-(0.5+0.5*tanh((v(ck0)-0.35)/0.02)))*v(dm3)
Rmux_m y_m_r y_m 1k
Cmux_m y_m vss 10f
Bmux_l y_l_r vss V = (0.5+0.5*tanh((v(ck0)-0.35)/0.02))*(1-(0.5+0.5*tanh((v(ck90)-0.35)/0.02)))*v(dl0) + (0.5+0.5*tanh((v(ck90)-0.35)/0.02))*(1-(0.5+0.5*tanh((v(ck180)-0.35)/0.02)))*v(dl1) + (0.5+0.5*tanh((v(ck180)-0.35)/0.02))*(1-(0.5+0.5*tanh((v(ck270)-0.35)/0.02)))*v(dl2) + (0.5+0.5*tanh((v(ck270)-0.35)/0.02))*(1-(0.5+0.5*tanh((v(ck0)-0.35)/0.02)))*v(dl3)
Rmux_l y_l_r y_l 1k
Cmux_l y_l vss 10f
Bmux_pm y_pm_r vss V = (0.5+0.5*tanh((v(ck0)-0.35)/0.02))*(1-(0.5+0.5*tanh((v(ck90)-0.35)/0.02)))*v(pm0) + (0.5+0.5*tanh((v(ck90)-0.35)/0.02))*(1-(0.5+0.5*tanh((v(ck180)-0.35)/0.02)))*v(pm1) + (0.5+0.5*tanh((v(ck180)-0.35)/0.02))*(1-(0.5+0.5*tanh((v(ck270)-0.35)/0.02)))*v(pm2) + (0.5+0.5*tanh((v(ck270)-0.35)/0.02))*(1-(0.5+0.5*tanh((v(ck0)-0.35)/0.02)))*v(pm3)
Rmux_pm y_pm_r y_pm 1k
Cmux_pm y_pm vss 10f
Bmux_pl y_pl_r vss V = (0.5+0.5*tanh((v(ck0)-0.35)/0.02))*(1-(0.5+0.5*tanh((v(ck90)-0.35)/0.02)))*v(pl0) + (0.5+0.5*tanh((v(ck90)-0.35)/0.02))*(1-(0.5+0.5*tanh((v(ck180)-0.35)/0.02)))*v(pl1) + (0.5+0.5*tanh((v(ck180)-0.35)/0.02))*(1-(0.5+0.5*tanh((v(ck270)-0.35)/0.02)))*v(pl2) + (0.5+0.5*tanh((v(ck270)-0.35)/0.02))*(1-(0.5+0.5*tanh((v(ck0)-0.35)/0.02)))*v(pl3)
Rmux_pl y_pl_r y_pl 1k
Cmux_pl y_pl vss 10f
Bdcode dcode vss V = (0.5+0.5*tanh((v(d0)-0.35)/0.02)) + (0.5+0.5*tanh((v(d1)-0.35)/0.02)) + (0.5+0.5*tanh((v(d2)-0.35)/0.02)) + (0.5+0.5*tanh((v(d3)-0.35)/0.02)) + (0.5+0.5*tanh((v(d4)-0.35)/0.02)) + (0.5+0.5*tanh((v(d5)-0.35)/0.02)) + (0.5+0.5*tanh((v(d6)-0.35)/0.02))
Bdrv vdd_drv pad_tx I = 4m*((1-0.03*v(dcode))*(2*v(y_m)+v(y_l)) + 0.03*v(dcode)*(2*v(y_pm)+v(y_pl)))/0.7
Rback pad_tx vss 50
Riref iref vss 1k
Ribias ibias vss 1k
Cp_tx pad_tx vss 200f
T1 pad_tx vss m1 vss z0=50 td=200p
Rl m1 m2 8
Cl m2 vss 0.4p
T2 m2 vss pad_rx vss z0=50 td=200p
Cp_rx pad_rx vss 200f
Cp_na na vss 200f
Tn na vss nb vss z0=50 td=400p
Cp_nb nb vss 200f
Cx pad_rx nb 10f
Rser vdd_ser vss 7k
Rwck vdd_wck vss 7k
Xrx pad_rx wi wib wq wqb s0 s1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 c00 c01 c02 c03
+ c04 c10 c11 c12 c13 c14 c20 c21 c22 c23 c24 c30 c31 c32 c33 c34 c40 c41 c42 c43 c44 c50 c51 c52 c53
+ c54 q0 q1 q2 q3 q4 q5 qb0 qb1 qb2 qb3 qb4 qb5 vdd_wck vdd_rx vss rx_b
.ends lane
