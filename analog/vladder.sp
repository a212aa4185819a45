* vladder: resistor ladder of the slicer thresholds (three windows of 32 taps)
*
* Function: three resistor strings from vdd to vss, one a window, give 96 static taps. Window w
* (w = 0 low, 1 middle, 2 high) holds taps vt(32w) .. vt(32w+31), rising by 80/31 mV = 2.58 mV a
* tap from its nominal threshold - 40 mV to its nominal + 40 mV; taps 15 and 16 of a window
* straddle the nominal (-1.29 mV, +1.29 mV). Nominal thresholds 119.9, 222.4, 318.6 mV at
* vdd = 0.7 V, that is 0.17129, 0.31771, 0.45514 of vdd: the midpoints between the receive
* equaliser's DC output levels (analog/ctle.sp, at slin, the slicer input) for the pad's four
* PAM4 levels at tt. Those pad levels are the driver's settled DC levels at level codes 4/3 and
* de-emphasis 1 at tt, 19.3, 105.1, 191.1, 271.8 mV (model/params/tt.json, the characterised DC
* table); the ctle gives 68.8, 171.0, 273.8, 363.5 mV for them (its DC sweep, run X9). No clock:
* the taps are static.
*
* Ports (direction, domain, swing at tt, 0.7 V; every tap is vdd times a fixed ratio):
*   vt0 .. vt31   out  vdd_rx   79.9 .. 159.9 mV   low window    (code j of its vsel selects its tap j)
*   vt32 .. vt63  out  vdd_rx  182.4 .. 262.4 mV   middle window
*   vt64 .. vt95  out  vdd_rx  278.6 .. 358.6 mV   high window
*   vdd vss       supply (vdd_rx in the lane) and ground
* Each tap feeds one level-0 pass device in each of the two vsel of its window (rx has six
* vsel, two a window); no DC load but leakage.
*
* Topology: per window W, Rbot_wW (vss to the window's first tap), 31 unit resistors Ru_wW_k
* (k = 0 .. 30, from the window's tap k to its tap k+1), and Rtop_wW (the last tap to vdd): three
* strings in parallel across the supply. One string a window keeps each window's steps equal and
* its nominal exact; the windows no longer overlap (the low one ends at 159.9 mV, the middle one
* starts at 182.4 mV; the middle ends at 262.4 mV, the high one starts at 278.6 mV).
* Inner nodes: none; every net of the block is a port, and each tap carries its wire load
* Cw_vtN (wire_local).
*
* Current: 10 uA a string at tt (70 kohm from vdd to vss), 30 uA in all: 21 uW from vdd_rx at
* 0.7 V, 1.3 fJ/bit at 16 Gb/s. It scales as vdd/res_scale: 23.8 uA in all at ss (0.665 V,
* res x1.2), 39.4 uA at ff (0.735 V, res x0.8) by arithmetic. Thevenin resistance at a tap at
* tt (R below the tap in parallel with R above it): 7.1 .. 12.3 kohm in the low window,
* 13.5 .. 16.4 kohm in the middle one, 16.8 .. 17.5 kohm in the high one. It sets only how fast
* a selector's hold capacitor settles after a code change (the codes are static), not the
* kickback, which the hold capacitor in vsel takes.
*
* Tracking over corners: every tap is a ratio of resistors times vdd, so res_scale cancels: at ss
* and ff the steps are vdd x 258.065/70000 = 2.4516 and 2.7097 mV and the nominals 113.9, 211.3,
* 302.7 mV (ss) and 125.9, 233.5, 334.5 mV (ff) by arithmetic. The ctle's level is held to the
* same kind of ratio: its level loop holds slin = 1.2489 pad + 0.0534 vdd at the data's mean
* (resistor shares; analog/ctle.sp, Topology), so over res_scale, vdd, process and temperature
* the middle window follows the ctle's middle level within the loop's error (its OTA's offset,
* and the pad's mean as the driver's levels put it). The outer windows follow its levels only as
* far as the ctle's gain and the pad's levels hold: the ctle's DC gain is +1.56, +0.26 and
* +1.87 dB at tt, ss and ff (runs X9, X10, X11), and the pad's levels are the driver's I*R, which
* hold over res_scale but not over vdd and process. The ctle's midpoints for the driver's pad
* levels at each corner (its DC sweeps of X9, X10, X11 at the pad levels of model/params/C.json,
* level codes 4/3) less the nominals here:
*   de-emphasis 0:  tt -15.3, -2.5, +9.0 mV;  ss +4.0, -4.5, -12.1 mV;  ff -21.7, -4.9, +11.0 mV
*   de-emphasis 1:  tt  0.0, 0.0, 0.0 mV;     ss +16.1, -1.7, -18.2 mV; ff -5.6, -2.8, +0.6 mV
*   de-emphasis 2:  tt +14.9, +1.8, -9.8 mV;  ss +27.9, +0.3, -25.0 mV; ff +10.3, -1.2, -10.6 mV
* all inside the +-40 mV window that the threshold training searches; at ss with de-emphasis 2
* the outer ones leave 12 and 15 mV of it for the slicers' offsets. The slicers also decide a
* few mV below the ctle's DC level at their input, since their kickback lifts slin while they
* integrate (analog/ctle.sp: -6.7, -4.8, +0.4 mV at 0.1, 0.2, 0.3 V at tt, a ramp through six
* clocked slicers, not a signoff bench); the training takes that with the offsets.
*
* Results at tt (signoff sim build/rxrev/rxrev.toml rx_vsel_dc --corner tt, 2026-12-19, run X4,
* deck benches/vsel_dc.sp; taps read through a vsel loaded by a slicer in reset): step 2.5806 mV
* in each window, midpoints of codes 15 and 16 at 119.9, 222.4, 318.6 mV, codes 0 and 31 at
* 79.901 / 159.9, 182.4 / 262.4, 278.6 / 358.6 mV; 30.009 uA from the supply of the ladder and
* the twelve selectors of that bench. The slicer bench on these taps (benches/slicer_tran.sp,
* run X5): 0 decision errors of 72 at +-3 mV about codes 16, 15, 16 of the three windows.
*
* Devices (all ideal resistors, {R*res_scale}: the kit has no resistor device; no transistor):
*   name      role         value (x res_scale)  reason                               alternative rejected
*   Ru_wW_k   unit step    258.065 ohm, x31 a   2.58 mV a tap at 10 uA (80 mV/31)    one shared string: the
*                          window                                                     windows' nominals and
*                                                                                     equal steps need three
*   Rbot_w0   low base     7990 ohm             tap 0 = 119.9 - 40 = 79.9 mV at 10 uA
*   Rtop_w0   low head     54010 ohm            vdd - 159.9 mV at 10 uA
*   Rbot_w1   mid base     18240 ohm            tap 32 = 222.4 - 40 = 182.4 mV
*   Rtop_w1   mid head     43760 ohm            vdd - 262.4 mV at 10 uA
*   Rbot_w2   high base    27860 ohm            tap 64 = 318.6 - 40 = 278.6 mV
*   Rtop_w2   high head    34140 ohm            vdd - 358.6 mV at 10 uA
*   Cw_vtN    wire load    wire_local x cap_scale  every tap is a local net
* String current 10 uA (Rbot + 31 Ru + Rtop = 70 kohm in each window): 1 uA would give taps of
* up to 175 kohm and, with the pass devices, time constants up to about 90 ns on the 500 fF
* hold capacitor of vsel after a code change; 100 uA would cost 210 uW (13 fJ/bit) for no gain
* against kickback, which the hold capacitor takes. These alternatives were reasoned, not
* simulated.

.subckt vladder vt0 vt1 vt2 vt3 vt4 vt5 vt6 vt7 vt8 vt9 vt10 vt11 vt12 vt13 vt14 vt15 vt16 vt17
+ vt18 vt19 vt20 vt21 vt22 vt23 vt24 vt25 vt26 vt27 vt28 vt29 vt30 vt31 vt32 vt33 vt34 vt35 vt36
+ vt37 vt38 vt39 vt40 vt41 vt42 vt43 vt44 vt45 vt46 vt47 vt48 vt49 vt50 vt51 vt52 vt53 vt54 vt55
+ vt56 vt57 vt58 vt59 vt60 vt61 vt62 vt63 vt64 vt65 vt66 vt67 vt68 vt69 vt70 vt71 vt72 vt73 vt74
+ vt75 vt76 vt77 vt78 vt79 vt80 vt81 vt82 vt83 vt84 vt85 vt86 vt87 vt88 vt89 vt90 vt91 vt92 vt93
+ vt94 vt95 vdd vss
* window 0: nominal 119.9 mV at 0.7 V; taps 79.9 .. 159.9 mV; 10 uA
Rbot_w0 vss vt0 {7990*res_scale}
Ru_w0_0 vt0 vt1 {258.065*res_scale}
Ru_w0_1 vt1 vt2 {258.065*res_scale}
Ru_w0_2 vt2 vt3 {258.065*res_scale}
Ru_w0_3 vt3 vt4 {258.065*res_scale}
Ru_w0_4 vt4 vt5 {258.065*res_scale}
Ru_w0_5 vt5 vt6 {258.065*res_scale}
Ru_w0_6 vt6 vt7 {258.065*res_scale}
Ru_w0_7 vt7 vt8 {258.065*res_scale}
Ru_w0_8 vt8 vt9 {258.065*res_scale}
Ru_w0_9 vt9 vt10 {258.065*res_scale}
Ru_w0_10 vt10 vt11 {258.065*res_scale}
Ru_w0_11 vt11 vt12 {258.065*res_scale}
Ru_w0_12 vt12 vt13 {258.065*res_scale}
Ru_w0_13 vt13 vt14 {258.065*res_scale}
Ru_w0_14 vt14 vt15 {258.065*res_scale}
Ru_w0_15 vt15 vt16 {258.065*res_scale}
Ru_w0_16 vt16 vt17 {258.065*res_scale}
Ru_w0_17 vt17 vt18 {258.065*res_scale}
Ru_w0_18 vt18 vt19 {258.065*res_scale}
Ru_w0_19 vt19 vt20 {258.065*res_scale}
Ru_w0_20 vt20 vt21 {258.065*res_scale}
Ru_w0_21 vt21 vt22 {258.065*res_scale}
Ru_w0_22 vt22 vt23 {258.065*res_scale}
Ru_w0_23 vt23 vt24 {258.065*res_scale}
Ru_w0_24 vt24 vt25 {258.065*res_scale}
Ru_w0_25 vt25 vt26 {258.065*res_scale}
Ru_w0_26 vt26 vt27 {258.065*res_scale}
Ru_w0_27 vt27 vt28 {258.065*res_scale}
Ru_w0_28 vt28 vt29 {258.065*res_scale}
Ru_w0_29 vt29 vt30 {258.065*res_scale}
Ru_w0_30 vt30 vt31 {258.065*res_scale}
Rtop_w0 vt31 vdd {54010*res_scale}
* window 1: nominal 222.4 mV at 0.7 V; taps 182.4 .. 262.4 mV; 10 uA
Rbot_w1 vss vt32 {18240*res_scale}
Ru_w1_0 vt32 vt33 {258.065*res_scale}
Ru_w1_1 vt33 vt34 {258.065*res_scale}
Ru_w1_2 vt34 vt35 {258.065*res_scale}
Ru_w1_3 vt35 vt36 {258.065*res_scale}
Ru_w1_4 vt36 vt37 {258.065*res_scale}
Ru_w1_5 vt37 vt38 {258.065*res_scale}
Ru_w1_6 vt38 vt39 {258.065*res_scale}
Ru_w1_7 vt39 vt40 {258.065*res_scale}
Ru_w1_8 vt40 vt41 {258.065*res_scale}
Ru_w1_9 vt41 vt42 {258.065*res_scale}
Ru_w1_10 vt42 vt43 {258.065*res_scale}
Ru_w1_11 vt43 vt44 {258.065*res_scale}
Ru_w1_12 vt44 vt45 {258.065*res_scale}
Ru_w1_13 vt45 vt46 {258.065*res_scale}
Ru_w1_14 vt46 vt47 {258.065*res_scale}
Ru_w1_15 vt47 vt48 {258.065*res_scale}
Ru_w1_16 vt48 vt49 {258.065*res_scale}
Ru_w1_17 vt49 vt50 {258.065*res_scale}
Ru_w1_18 vt50 vt51 {258.065*res_scale}
Ru_w1_19 vt51 vt52 {258.065*res_scale}
Ru_w1_20 vt52 vt53 {258.065*res_scale}
Ru_w1_21 vt53 vt54 {258.065*res_scale}
Ru_w1_22 vt54 vt55 {258.065*res_scale}
Ru_w1_23 vt55 vt56 {258.065*res_scale}
Ru_w1_24 vt56 vt57 {258.065*res_scale}
Ru_w1_25 vt57 vt58 {258.065*res_scale}
Ru_w1_26 vt58 vt59 {258.065*res_scale}
Ru_w1_27 vt59 vt60 {258.065*res_scale}
Ru_w1_28 vt60 vt61 {258.065*res_scale}
Ru_w1_29 vt61 vt62 {258.065*res_scale}
Ru_w1_30 vt62 vt63 {258.065*res_scale}
Rtop_w1 vt63 vdd {43760*res_scale}
* window 2: nominal 318.6 mV at 0.7 V; taps 278.6 .. 358.6 mV; 10 uA
Rbot_w2 vss vt64 {27860*res_scale}
Ru_w2_0 vt64 vt65 {258.065*res_scale}
Ru_w2_1 vt65 vt66 {258.065*res_scale}
Ru_w2_2 vt66 vt67 {258.065*res_scale}
Ru_w2_3 vt67 vt68 {258.065*res_scale}
Ru_w2_4 vt68 vt69 {258.065*res_scale}
Ru_w2_5 vt69 vt70 {258.065*res_scale}
Ru_w2_6 vt70 vt71 {258.065*res_scale}
Ru_w2_7 vt71 vt72 {258.065*res_scale}
Ru_w2_8 vt72 vt73 {258.065*res_scale}
Ru_w2_9 vt73 vt74 {258.065*res_scale}
Ru_w2_10 vt74 vt75 {258.065*res_scale}
Ru_w2_11 vt75 vt76 {258.065*res_scale}
Ru_w2_12 vt76 vt77 {258.065*res_scale}
Ru_w2_13 vt77 vt78 {258.065*res_scale}
Ru_w2_14 vt78 vt79 {258.065*res_scale}
Ru_w2_15 vt79 vt80 {258.065*res_scale}
Ru_w2_16 vt80 vt81 {258.065*res_scale}
Ru_w2_17 vt81 vt82 {258.065*res_scale}
Ru_w2_18 vt82 vt83 {258.065*res_scale}
Ru_w2_19 vt83 vt84 {258.065*res_scale}
Ru_w2_20 vt84 vt85 {258.065*res_scale}
Ru_w2_21 vt85 vt86 {258.065*res_scale}
Ru_w2_22 vt86 vt87 {258.065*res_scale}
Ru_w2_23 vt87 vt88 {258.065*res_scale}
Ru_w2_24 vt88 vt89 {258.065*res_scale}
Ru_w2_25 vt89 vt90 {258.065*res_scale}
Ru_w2_26 vt90 vt91 {258.065*res_scale}
Ru_w2_27 vt91 vt92 {258.065*res_scale}
Ru_w2_28 vt92 vt93 {258.065*res_scale}
Ru_w2_29 vt93 vt94 {258.065*res_scale}
Ru_w2_30 vt94 vt95 {258.065*res_scale}
Rtop_w2 vt95 vdd {34140*res_scale}
* wire loads: every tap is a local net
Cw_vt0 vt0 vss {wire_local*cap_scale}
Cw_vt1 vt1 vss {wire_local*cap_scale}
Cw_vt2 vt2 vss {wire_local*cap_scale}
Cw_vt3 vt3 vss {wire_local*cap_scale}
Cw_vt4 vt4 vss {wire_local*cap_scale}
Cw_vt5 vt5 vss {wire_local*cap_scale}
Cw_vt6 vt6 vss {wire_local*cap_scale}
Cw_vt7 vt7 vss {wire_local*cap_scale}
Cw_vt8 vt8 vss {wire_local*cap_scale}
Cw_vt9 vt9 vss {wire_local*cap_scale}
Cw_vt10 vt10 vss {wire_local*cap_scale}
Cw_vt11 vt11 vss {wire_local*cap_scale}
Cw_vt12 vt12 vss {wire_local*cap_scale}
Cw_vt13 vt13 vss {wire_local*cap_scale}
Cw_vt14 vt14 vss {wire_local*cap_scale}
Cw_vt15 vt15 vss {wire_local*cap_scale}
Cw_vt16 vt16 vss {wire_local*cap_scale}
Cw_vt17 vt17 vss {wire_local*cap_scale}
Cw_vt18 vt18 vss {wire_local*cap_scale}
Cw_vt19 vt19 vss {wire_local*cap_scale}
Cw_vt20 vt20 vss {wire_local*cap_scale}
Cw_vt21 vt21 vss {wire_local*cap_scale}
Cw_vt22 vt22 vss {wire_local*cap_scale}
Cw_vt23 vt23 vss {wire_local*cap_scale}
Cw_vt24 vt24 vss {wire_local*cap_scale}
Cw_vt25 vt25 vss {wire_local*cap_scale}
Cw_vt26 vt26 vss {wire_local*cap_scale}
Cw_vt27 vt27 vss {wire_local*cap_scale}
Cw_vt28 vt28 vss {wire_local*cap_scale}
Cw_vt29 vt29 vss {wire_local*cap_scale}
Cw_vt30 vt30 vss {wire_local*cap_scale}
Cw_vt31 vt31 vss {wire_local*cap_scale}
Cw_vt32 vt32 vss {wire_local*cap_scale}
Cw_vt33 vt33 vss {wire_local*cap_scale}
Cw_vt34 vt34 vss {wire_local*cap_scale}
Cw_vt35 vt35 vss {wire_local*cap_scale}
Cw_vt36 vt36 vss {wire_local*cap_scale}
Cw_vt37 vt37 vss {wire_local*cap_scale}
Cw_vt38 vt38 vss {wire_local*cap_scale}
Cw_vt39 vt39 vss {wire_local*cap_scale}
Cw_vt40 vt40 vss {wire_local*cap_scale}
Cw_vt41 vt41 vss {wire_local*cap_scale}
Cw_vt42 vt42 vss {wire_local*cap_scale}
Cw_vt43 vt43 vss {wire_local*cap_scale}
Cw_vt44 vt44 vss {wire_local*cap_scale}
Cw_vt45 vt45 vss {wire_local*cap_scale}
Cw_vt46 vt46 vss {wire_local*cap_scale}
Cw_vt47 vt47 vss {wire_local*cap_scale}
Cw_vt48 vt48 vss {wire_local*cap_scale}
Cw_vt49 vt49 vss {wire_local*cap_scale}
Cw_vt50 vt50 vss {wire_local*cap_scale}
Cw_vt51 vt51 vss {wire_local*cap_scale}
Cw_vt52 vt52 vss {wire_local*cap_scale}
Cw_vt53 vt53 vss {wire_local*cap_scale}
Cw_vt54 vt54 vss {wire_local*cap_scale}
Cw_vt55 vt55 vss {wire_local*cap_scale}
Cw_vt56 vt56 vss {wire_local*cap_scale}
Cw_vt57 vt57 vss {wire_local*cap_scale}
Cw_vt58 vt58 vss {wire_local*cap_scale}
Cw_vt59 vt59 vss {wire_local*cap_scale}
Cw_vt60 vt60 vss {wire_local*cap_scale}
Cw_vt61 vt61 vss {wire_local*cap_scale}
Cw_vt62 vt62 vss {wire_local*cap_scale}
Cw_vt63 vt63 vss {wire_local*cap_scale}
Cw_vt64 vt64 vss {wire_local*cap_scale}
Cw_vt65 vt65 vss {wire_local*cap_scale}
Cw_vt66 vt66 vss {wire_local*cap_scale}
Cw_vt67 vt67 vss {wire_local*cap_scale}
Cw_vt68 vt68 vss {wire_local*cap_scale}
Cw_vt69 vt69 vss {wire_local*cap_scale}
Cw_vt70 vt70 vss {wire_local*cap_scale}
Cw_vt71 vt71 vss {wire_local*cap_scale}
Cw_vt72 vt72 vss {wire_local*cap_scale}
Cw_vt73 vt73 vss {wire_local*cap_scale}
Cw_vt74 vt74 vss {wire_local*cap_scale}
Cw_vt75 vt75 vss {wire_local*cap_scale}
Cw_vt76 vt76 vss {wire_local*cap_scale}
Cw_vt77 vt77 vss {wire_local*cap_scale}
Cw_vt78 vt78 vss {wire_local*cap_scale}
Cw_vt79 vt79 vss {wire_local*cap_scale}
Cw_vt80 vt80 vss {wire_local*cap_scale}
Cw_vt81 vt81 vss {wire_local*cap_scale}
Cw_vt82 vt82 vss {wire_local*cap_scale}
Cw_vt83 vt83 vss {wire_local*cap_scale}
Cw_vt84 vt84 vss {wire_local*cap_scale}
Cw_vt85 vt85 vss {wire_local*cap_scale}
Cw_vt86 vt86 vss {wire_local*cap_scale}
Cw_vt87 vt87 vss {wire_local*cap_scale}
Cw_vt88 vt88 vss {wire_local*cap_scale}
Cw_vt89 vt89 vss {wire_local*cap_scale}
Cw_vt90 vt90 vss {wire_local*cap_scale}
Cw_vt91 vt91 vss {wire_local*cap_scale}
Cw_vt92 vt92 vss {wire_local*cap_scale}
Cw_vt93 vt93 vss {wire_local*cap_scale}
Cw_vt94 vt94 vss {wire_local*cap_scale}
Cw_vt95 vt95 vss {wire_local*cap_scale}
.ends vladder
