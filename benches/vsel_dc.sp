* vsel_dc: threshold ladder and selectors, selected thresholds at codes 0, 15, 16, 31
*
* What it runs: one vladder feeds twelve vsel, four a window (codes 0, 15, 16, 31), each vth
* loaded by a slicer input as in rx; the slicers are held in reset (ck at vss) with their inp
* at 222 mV behind 700 ohm into 30 fF (the receive equaliser's middle level at tt, its load
* resistor and capacitor, analog/ctle.sp), and their q, qb drive kit cell inputs
* (BUFx2_ASAP7_75t_R).
* Code bits are static register outputs: tied to vdd (1) or vss (0). Supplies: vdd_lad feeds
* the ladder and the twelve selectors, vdd the slicers and kit cells. An operating point.
* Prints vth_W_cJ_mv for each window W (low, mid, high) and code J, step_W_mv (code 0 to 31
* over 31), thr_W_mv (the midpoint of codes 15 and 16, the nominal threshold), ladder_ua (the
* current from vdd_lad: the three strings' 30 uA at tt plus the selectors' leakage) and vdd_v.
* What it does not prove: settling after a code change and kickback (benches/slicer_tran.sp
* runs the kickback; no bench runs a code change), and any mismatch of the resistors (ideal,
* one res_scale for all).
*
* Results at tt (signoff sim build/rxrev/rxrev.toml rx_vsel_dc --corner tt --out
* build/sim/vsel_dc_tt, 2026-12-19, run X4, the ladder re-centred on the ctle's output levels):
* vth_low_c0_mv = 79.901, vth_low_c15_mv = 118.61, vth_low_c16_mv = 121.19,
* vth_low_c31_mv = 159.9, step_low_mv = 2.5806, thr_low_mv = 119.9,
* vth_mid_c0_mv = 182.4, vth_mid_c15_mv = 221.11, vth_mid_c16_mv = 223.69,
* vth_mid_c31_mv = 262.4, step_mid_mv = 2.5806, thr_mid_mv = 222.4,
* vth_high_c0_mv = 278.6, vth_high_c15_mv = 317.31, vth_high_c16_mv = 319.89,
* vth_high_c31_mv = 358.6, step_high_mv = 2.5806, thr_high_mv = 318.6,
* ladder_ua = 30.009, vdd_v = 0.7 (as signoff prints them, 5 digits). No Error line.
* (The run of 2026-12-18 on the ladder about 75, 150, 225 mV gave the same steps and current.)

* ---- parameters (defaults for a run by hand; signoff's header comes after and wins)
.param vdd=0.7 res_scale=1 cap_scale=1 wire_local=0.15f wire_clk=1f

* ---- supplies
Vdd_lad vdd_lad 0 {vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0

* ---- the slicers' input, as the receive equaliser drives it: 222 mV behind its 700 ohm load
Vpad pad_src vss 0.222
Rpad pad_src pad {700*res_scale}
Cpad pad vss {30f*cap_scale}

* ---- ladder
Xlad vt0 vt1 vt2 vt3 vt4 vt5 vt6 vt7 vt8 vt9 vt10 vt11 vt12 vt13 vt14 vt15 vt16 vt17 vt18 vt19
+ vt20 vt21 vt22 vt23 vt24 vt25 vt26 vt27 vt28 vt29 vt30 vt31 vt32 vt33 vt34 vt35 vt36 vt37 vt38
+ vt39 vt40 vt41 vt42 vt43 vt44 vt45 vt46 vt47 vt48 vt49 vt50 vt51 vt52 vt53 vt54 vt55 vt56 vt57
+ vt58 vt59 vt60 vt61 vt62 vt63 vt64 vt65 vt66 vt67 vt68 vt69 vt70 vt71 vt72 vt73 vt74 vt75 vt76
+ vt77 vt78 vt79 vt80 vt81 vt82 vt83 vt84 vt85 vt86 vt87 vt88 vt89 vt90 vt91 vt92 vt93 vt94 vt95
+ vdd_lad vss vladder

* ---- selectors: code bits tied to vdd (1) or vss (0)
Xsel_low_c0 vss vss vss vss vss vt0 vt1 vt2 vt3 vt4 vt5 vt6 vt7 vt8 vt9 vt10 vt11 vt12 vt13 vt14
+ vt15 vt16 vt17 vt18 vt19 vt20 vt21 vt22 vt23 vt24 vt25 vt26 vt27 vt28 vt29 vt30 vt31 vth_low_c0
+ vdd_lad vss vsel
Xsel_low_c15 vdd vdd vdd vdd vss vt0 vt1 vt2 vt3 vt4 vt5 vt6 vt7 vt8 vt9 vt10 vt11 vt12 vt13 vt14
+ vt15 vt16 vt17 vt18 vt19 vt20 vt21 vt22 vt23 vt24 vt25 vt26 vt27 vt28 vt29 vt30 vt31 vth_low_c15
+ vdd_lad vss vsel
Xsel_low_c16 vss vss vss vss vdd vt0 vt1 vt2 vt3 vt4 vt5 vt6 vt7 vt8 vt9 vt10 vt11 vt12 vt13 vt14
+ vt15 vt16 vt17 vt18 vt19 vt20 vt21 vt22 vt23 vt24 vt25 vt26 vt27 vt28 vt29 vt30 vt31 vth_low_c16
+ vdd_lad vss vsel
Xsel_low_c31 vdd vdd vdd vdd vdd vt0 vt1 vt2 vt3 vt4 vt5 vt6 vt7 vt8 vt9 vt10 vt11 vt12 vt13 vt14
+ vt15 vt16 vt17 vt18 vt19 vt20 vt21 vt22 vt23 vt24 vt25 vt26 vt27 vt28 vt29 vt30 vt31 vth_low_c31
+ vdd_lad vss vsel
Xsel_mid_c0 vss vss vss vss vss vt32 vt33 vt34 vt35 vt36 vt37 vt38 vt39 vt40 vt41 vt42 vt43 vt44
+ vt45 vt46 vt47 vt48 vt49 vt50 vt51 vt52 vt53 vt54 vt55 vt56 vt57 vt58 vt59 vt60 vt61 vt62 vt63
+ vth_mid_c0 vdd_lad vss vsel
Xsel_mid_c15 vdd vdd vdd vdd vss vt32 vt33 vt34 vt35 vt36 vt37 vt38 vt39 vt40 vt41 vt42 vt43 vt44
+ vt45 vt46 vt47 vt48 vt49 vt50 vt51 vt52 vt53 vt54 vt55 vt56 vt57 vt58 vt59 vt60 vt61 vt62 vt63
+ vth_mid_c15 vdd_lad vss vsel
Xsel_mid_c16 vss vss vss vss vdd vt32 vt33 vt34 vt35 vt36 vt37 vt38 vt39 vt40 vt41 vt42 vt43 vt44
+ vt45 vt46 vt47 vt48 vt49 vt50 vt51 vt52 vt53 vt54 vt55 vt56 vt57 vt58 vt59 vt60 vt61 vt62 vt63
+ vth_mid_c16 vdd_lad vss vsel
Xsel_mid_c31 vdd vdd vdd vdd vdd vt32 vt33 vt34 vt35 vt36 vt37 vt38 vt39 vt40 vt41 vt42 vt43 vt44
+ vt45 vt46 vt47 vt48 vt49 vt50 vt51 vt52 vt53 vt54 vt55 vt56 vt57 vt58 vt59 vt60 vt61 vt62 vt63
+ vth_mid_c31 vdd_lad vss vsel
Xsel_high_c0 vss vss vss vss vss vt64 vt65 vt66 vt67 vt68 vt69 vt70 vt71 vt72 vt73 vt74 vt75 vt76
+ vt77 vt78 vt79 vt80 vt81 vt82 vt83 vt84 vt85 vt86 vt87 vt88 vt89 vt90 vt91 vt92 vt93 vt94 vt95
+ vth_high_c0 vdd_lad vss vsel
Xsel_high_c15 vdd vdd vdd vdd vss vt64 vt65 vt66 vt67 vt68 vt69 vt70 vt71 vt72 vt73 vt74 vt75 vt76
+ vt77 vt78 vt79 vt80 vt81 vt82 vt83 vt84 vt85 vt86 vt87 vt88 vt89 vt90 vt91 vt92 vt93 vt94 vt95
+ vth_high_c15 vdd_lad vss vsel
Xsel_high_c16 vss vss vss vss vdd vt64 vt65 vt66 vt67 vt68 vt69 vt70 vt71 vt72 vt73 vt74 vt75 vt76
+ vt77 vt78 vt79 vt80 vt81 vt82 vt83 vt84 vt85 vt86 vt87 vt88 vt89 vt90 vt91 vt92 vt93 vt94 vt95
+ vth_high_c16 vdd_lad vss vsel
Xsel_high_c31 vdd vdd vdd vdd vdd vt64 vt65 vt66 vt67 vt68 vt69 vt70 vt71 vt72 vt73 vt74 vt75 vt76
+ vt77 vt78 vt79 vt80 vt81 vt82 vt83 vt84 vt85 vt86 vt87 vt88 vt89 vt90 vt91 vt92 vt93 vt94 vt95
+ vth_high_c31 vdd_lad vss vsel

* ---- loads: a slicer input on each vth, held in reset; its outputs into kit cells
Xsl_low_c0 pad vth_low_c0 vss q_low_c0 qb_low_c0 vdd vss slicer
Xbq_low_c0 vss vdd q_low_c0 yq_low_c0 BUFx2_ASAP7_75t_R
Xbqb_low_c0 vss vdd qb_low_c0 yqb_low_c0 BUFx2_ASAP7_75t_R
Xsl_low_c15 pad vth_low_c15 vss q_low_c15 qb_low_c15 vdd vss slicer
Xbq_low_c15 vss vdd q_low_c15 yq_low_c15 BUFx2_ASAP7_75t_R
Xbqb_low_c15 vss vdd qb_low_c15 yqb_low_c15 BUFx2_ASAP7_75t_R
Xsl_low_c16 pad vth_low_c16 vss q_low_c16 qb_low_c16 vdd vss slicer
Xbq_low_c16 vss vdd q_low_c16 yq_low_c16 BUFx2_ASAP7_75t_R
Xbqb_low_c16 vss vdd qb_low_c16 yqb_low_c16 BUFx2_ASAP7_75t_R
Xsl_low_c31 pad vth_low_c31 vss q_low_c31 qb_low_c31 vdd vss slicer
Xbq_low_c31 vss vdd q_low_c31 yq_low_c31 BUFx2_ASAP7_75t_R
Xbqb_low_c31 vss vdd qb_low_c31 yqb_low_c31 BUFx2_ASAP7_75t_R
Xsl_mid_c0 pad vth_mid_c0 vss q_mid_c0 qb_mid_c0 vdd vss slicer
Xbq_mid_c0 vss vdd q_mid_c0 yq_mid_c0 BUFx2_ASAP7_75t_R
Xbqb_mid_c0 vss vdd qb_mid_c0 yqb_mid_c0 BUFx2_ASAP7_75t_R
Xsl_mid_c15 pad vth_mid_c15 vss q_mid_c15 qb_mid_c15 vdd vss slicer
Xbq_mid_c15 vss vdd q_mid_c15 yq_mid_c15 BUFx2_ASAP7_75t_R
Xbqb_mid_c15 vss vdd qb_mid_c15 yqb_mid_c15 BUFx2_ASAP7_75t_R
Xsl_mid_c16 pad vth_mid_c16 vss q_mid_c16 qb_mid_c16 vdd vss slicer
Xbq_mid_c16 vss vdd q_mid_c16 yq_mid_c16 BUFx2_ASAP7_75t_R
Xbqb_mid_c16 vss vdd qb_mid_c16 yqb_mid_c16 BUFx2_ASAP7_75t_R
Xsl_mid_c31 pad vth_mid_c31 vss q_mid_c31 qb_mid_c31 vdd vss slicer
Xbq_mid_c31 vss vdd q_mid_c31 yq_mid_c31 BUFx2_ASAP7_75t_R
Xbqb_mid_c31 vss vdd qb_mid_c31 yqb_mid_c31 BUFx2_ASAP7_75t_R
Xsl_high_c0 pad vth_high_c0 vss q_high_c0 qb_high_c0 vdd vss slicer
Xbq_high_c0 vss vdd q_high_c0 yq_high_c0 BUFx2_ASAP7_75t_R
Xbqb_high_c0 vss vdd qb_high_c0 yqb_high_c0 BUFx2_ASAP7_75t_R
Xsl_high_c15 pad vth_high_c15 vss q_high_c15 qb_high_c15 vdd vss slicer
Xbq_high_c15 vss vdd q_high_c15 yq_high_c15 BUFx2_ASAP7_75t_R
Xbqb_high_c15 vss vdd qb_high_c15 yqb_high_c15 BUFx2_ASAP7_75t_R
Xsl_high_c16 pad vth_high_c16 vss q_high_c16 qb_high_c16 vdd vss slicer
Xbq_high_c16 vss vdd q_high_c16 yq_high_c16 BUFx2_ASAP7_75t_R
Xbqb_high_c16 vss vdd qb_high_c16 yqb_high_c16 BUFx2_ASAP7_75t_R
Xsl_high_c31 pad vth_high_c31 vss q_high_c31 qb_high_c31 vdd vss slicer
Xbq_high_c31 vss vdd q_high_c31 yq_high_c31 BUFx2_ASAP7_75t_R
Xbqb_high_c31 vss vdd qb_high_c31 yqb_high_c31 BUFx2_ASAP7_75t_R

* ---- control
.control
op
let vth_low_c0_mv = v(vth_low_c0)*1000
print vth_low_c0_mv
let vth_low_c15_mv = v(vth_low_c15)*1000
print vth_low_c15_mv
let vth_low_c16_mv = v(vth_low_c16)*1000
print vth_low_c16_mv
let vth_low_c31_mv = v(vth_low_c31)*1000
print vth_low_c31_mv
let step_low_mv = (vth_low_c31_mv - vth_low_c0_mv)/31
print step_low_mv
let thr_low_mv = (vth_low_c15_mv + vth_low_c16_mv)/2
print thr_low_mv
let vth_mid_c0_mv = v(vth_mid_c0)*1000
print vth_mid_c0_mv
let vth_mid_c15_mv = v(vth_mid_c15)*1000
print vth_mid_c15_mv
let vth_mid_c16_mv = v(vth_mid_c16)*1000
print vth_mid_c16_mv
let vth_mid_c31_mv = v(vth_mid_c31)*1000
print vth_mid_c31_mv
let step_mid_mv = (vth_mid_c31_mv - vth_mid_c0_mv)/31
print step_mid_mv
let thr_mid_mv = (vth_mid_c15_mv + vth_mid_c16_mv)/2
print thr_mid_mv
let vth_high_c0_mv = v(vth_high_c0)*1000
print vth_high_c0_mv
let vth_high_c15_mv = v(vth_high_c15)*1000
print vth_high_c15_mv
let vth_high_c16_mv = v(vth_high_c16)*1000
print vth_high_c16_mv
let vth_high_c31_mv = v(vth_high_c31)*1000
print vth_high_c31_mv
let step_high_mv = (vth_high_c31_mv - vth_high_c0_mv)/31
print step_high_mv
let thr_high_mv = (vth_high_c15_mv + vth_high_c16_mv)/2
print thr_high_mv
let ladder_ua = -i(Vdd_lad)*1e6
print ladder_ua
let vdd_v = v(vdd)
print vdd_v
.endc
.end
