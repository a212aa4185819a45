* slicer_tran: one slicer a threshold at 4 GHz, threshold from vladder + vsel, input +-3 mV
*
* What it runs: three copies of one receiver slice, one a threshold (low code 16, mid code 15,
* high code 16 of their windows), on one clock net as three slicers of rx share ck. Each copy:
* a vladder (one window of it used), a vsel (with its 500 fF hold capacitor Chold), a slicer,
* kit cells BUFx2_ASAP7_75t_R on q and qb. Code bits are tied to vdd_lad (1) or vss (0). The
* slicer input is driven by a PWL source with 25 ps edges behind 25 ohm into 200 fF and a wire
* load (the DRAM pad as it was before the receive equaliser: a stiff input, so that the figures
* are the slicer's, the ladder's and the selector's; the equaliser's output, slin in the lane, is
* 700 ohm || about 35 fF, and its kickback there is measured by benches/ctle.sp); ck is a 0..vdd
* trapezoid, 250 ps period, 25 ps edges, rising 50 % at 75 ps + n x 250 ps, behind 100 ohm,
* with wire_clk. Supplies: vdd_sl feeds the three slicers only, vdd_lad the ladders and
* selectors, vdd the kit cells. Transient of 6500 ps, step 0.5 ps.
* Input: 8 GBd symbols of 125 ps. The even symbols, sampled by the rising edge of ck at their
* centre (ck edges at 325 + n x 250 ps, n = 0 .. 23), sit at the selected threshold (vdd times
* the ladder's ratio) +-3 mV in a fixed pattern of 24; the odd symbols between them alternate
* between 68.8 and 363.5 mV, the outer levels at the slicer input (the ctle's DC output for the
* pad's outer levels at tt, analog/vladder.sp), so that each small decision follows a full
* swing. The first symbol is held from 0 to 375 ps before the pattern starts.
* Prints: decision_errors (samples whose q, read 200 ps after the ck edge, differs from the
* sign of input - threshold), samples (3 x 24 = 72), clk_to_q_ps (the slowest of ck rising 50 %
* to q or qb crossing 50 %, over the samples where q toggled), kickback_W_mv (peak to peak of vth
* of window W from 325 to 6250 ps) and kickback_mv (the largest), vth_err_W_mv (mean vth over
* the same span less the ideal tap), vth_dec_err_W_mv (vth 10 ps after each ck edge, mean over
* the 24, less the ideal tap: the threshold that the slicer decides against), slicer_uw (power
* of the three slicers from vdd_sl, 250 .. 6250 ps), t_end_ps (the transient's end; an echo
* line with Error voids the run if it stopped short). Intermediate measures go to meas.log in
* the run folder.
* What it does not prove: offset (no mismatch is drawn here; that is for the mismatch bench,
* not yet built), noise (ngspice's devices are silent in transient), the six-slicer load on one
* pad and clock, q between the ck edge and the read 200 ps later where q does not toggle,
* settling after a code change (the codes are static), corners other than the one run.
*
* Results at tt (signoff sim build/rxrev/rxrev.toml rx_slicer_tran --corner tt --out
* build/sim/slicer_tran_tt, 2026-12-19, run X5, on the ladder re-centred on the ctle's levels:
* thresholds near 121.2, 221.1, 319.9 mV, outer levels 68.8 and 363.5 mV):
* decision_errors = 0, samples = 72, clk_to_q_ps = 63.206, kickback_low_mv = 1.0195,
* kickback_mid_mv = 0.80877, kickback_high_mv = 0.63818, kickback_mv = 1.0195,
* vth_err_low_mv = 0.3727, vth_err_mid_mv = 0.3109, vth_err_high_mv = 0.241,
* vth_dec_err_low_mv = -0.041571, vth_dec_err_mid_mv = -0.015271,
* vth_dec_err_high_mv = -0.0046875, slicer_uw = 61.146, t_end_ps = 6500 (no Error line).
* The slowest clock-to-q, 63.2 ps, is the high slice's, whose inputs now sit near 0.32 V (the
* run of 2026-12-18 about 75, 150, 225 mV with outer levels 0 and 300 mV gave 55.5 ps).
* A first try of this run drove the input behind 700 ohm into 30 fF, the ctle's load: 12 of 72
* decisions erred, 4 in each slice, each a -3 mV sample decided as above: by estimate, that
* source's 22 ps time constant leaves about 9 mV of a 0.25 V swing at the sampling instant; the
* input went back to the stiff source, and the ctle's own bench measures its kickback.

* ---- parameters (defaults for a run by hand; signoff's header comes after and wins)
.param vdd=0.7 res_scale=1 cap_scale=1 wire_local=0.15f wire_clk=1f

* ---- supplies: slicers apart from the ladder and selectors, to read the slicers' power
Vdd_sl vdd_sl 0 {vdd}
Vdd_lad vdd_lad 0 {vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0

* ---- clock: 0..vdd, 25 ps edges, 50 % duty, rising 50 % point at the centre of each even symbol's
* settled part (its start + 12.5 ps + 62.5 ps)
Vck ck_src vss PULSE(0 {vdd} 62.5p 25.0p 25.0p 100.0p 250p)
Rck ck_src ck 100
Cw_ck ck vss {wire_clk*cap_scale}

* ---- slice 0: low threshold, code 16, ideal tap 121.19 mV at 0.7 V
Vin_low src_low vss PWL( 0 {vdd*0.173129+0.003} 375.0p {vdd*0.173129+0.003} 400.0p 0.0688 500.0p 0.0688
+ 525.0p {vdd*0.173129-0.003} 625.0p {vdd*0.173129-0.003} 650.0p 0.3635 750.0p 0.3635
+ 775.0p {vdd*0.173129+0.003} 875.0p {vdd*0.173129+0.003} 900.0p 0.0688 1000.0p 0.0688
+ 1025.0p {vdd*0.173129+0.003} 1125.0p {vdd*0.173129+0.003} 1150.0p 0.3635 1250.0p 0.3635
+ 1275.0p {vdd*0.173129-0.003} 1375.0p {vdd*0.173129-0.003} 1400.0p 0.0688 1500.0p 0.0688
+ 1525.0p {vdd*0.173129-0.003} 1625.0p {vdd*0.173129-0.003} 1650.0p 0.3635 1750.0p 0.3635
+ 1775.0p {vdd*0.173129+0.003} 1875.0p {vdd*0.173129+0.003} 1900.0p 0.0688 2000.0p 0.0688
+ 2025.0p {vdd*0.173129-0.003} 2125.0p {vdd*0.173129-0.003} 2150.0p 0.3635 2250.0p 0.3635
+ 2275.0p {vdd*0.173129-0.003} 2375.0p {vdd*0.173129-0.003} 2400.0p 0.0688 2500.0p 0.0688
+ 2525.0p {vdd*0.173129-0.003} 2625.0p {vdd*0.173129-0.003} 2650.0p 0.3635 2750.0p 0.3635
+ 2775.0p {vdd*0.173129+0.003} 2875.0p {vdd*0.173129+0.003} 2900.0p 0.0688 3000.0p 0.0688
+ 3025.0p {vdd*0.173129+0.003} 3125.0p {vdd*0.173129+0.003} 3150.0p 0.3635 3250.0p 0.3635
+ 3275.0p {vdd*0.173129+0.003} 3375.0p {vdd*0.173129+0.003} 3400.0p 0.0688 3500.0p 0.0688
+ 3525.0p {vdd*0.173129-0.003} 3625.0p {vdd*0.173129-0.003} 3650.0p 0.3635 3750.0p 0.3635
+ 3775.0p {vdd*0.173129+0.003} 3875.0p {vdd*0.173129+0.003} 3900.0p 0.0688 4000.0p 0.0688
+ 4025.0p {vdd*0.173129-0.003} 4125.0p {vdd*0.173129-0.003} 4150.0p 0.3635 4250.0p 0.3635
+ 4275.0p {vdd*0.173129+0.003} 4375.0p {vdd*0.173129+0.003} 4400.0p 0.0688 4500.0p 0.0688
+ 4525.0p {vdd*0.173129+0.003} 4625.0p {vdd*0.173129+0.003} 4650.0p 0.3635 4750.0p 0.3635
+ 4775.0p {vdd*0.173129-0.003} 4875.0p {vdd*0.173129-0.003} 4900.0p 0.0688 5000.0p 0.0688
+ 5025.0p {vdd*0.173129+0.003} 5125.0p {vdd*0.173129+0.003} 5150.0p 0.3635 5250.0p 0.3635
+ 5275.0p {vdd*0.173129-0.003} 5375.0p {vdd*0.173129-0.003} 5400.0p 0.0688 5500.0p 0.0688
+ 5525.0p {vdd*0.173129-0.003} 5625.0p {vdd*0.173129-0.003} 5650.0p 0.3635 5750.0p 0.3635
+ 5775.0p {vdd*0.173129+0.003} 5875.0p {vdd*0.173129+0.003} 5900.0p 0.0688 6000.0p 0.0688
+ 6025.0p {vdd*0.173129-0.003} 6125.0p {vdd*0.173129-0.003} 6150.0p 0.3635 6250.0p 0.3635
+ 6275.0p {vdd*0.173129-0.003} 6375.0p {vdd*0.173129-0.003} 6400.0p 0.0688 )
Rsrc_low src_low pad_low 25
Cpad_low pad_low vss {200f*cap_scale}
Xlad_low vt_low_0 vt_low_1 vt_low_2 vt_low_3 vt_low_4 vt_low_5 vt_low_6 vt_low_7 vt_low_8 vt_low_9
+ vt_low_10 vt_low_11 vt_low_12 vt_low_13 vt_low_14 vt_low_15 vt_low_16 vt_low_17 vt_low_18
+ vt_low_19 vt_low_20 vt_low_21 vt_low_22 vt_low_23 vt_low_24 vt_low_25 vt_low_26 vt_low_27
+ vt_low_28 vt_low_29 vt_low_30 vt_low_31 vt_low_32 vt_low_33 vt_low_34 vt_low_35 vt_low_36
+ vt_low_37 vt_low_38 vt_low_39 vt_low_40 vt_low_41 vt_low_42 vt_low_43 vt_low_44 vt_low_45
+ vt_low_46 vt_low_47 vt_low_48 vt_low_49 vt_low_50 vt_low_51 vt_low_52 vt_low_53 vt_low_54
+ vt_low_55 vt_low_56 vt_low_57 vt_low_58 vt_low_59 vt_low_60 vt_low_61 vt_low_62 vt_low_63
+ vt_low_64 vt_low_65 vt_low_66 vt_low_67 vt_low_68 vt_low_69 vt_low_70 vt_low_71 vt_low_72
+ vt_low_73 vt_low_74 vt_low_75 vt_low_76 vt_low_77 vt_low_78 vt_low_79 vt_low_80 vt_low_81
+ vt_low_82 vt_low_83 vt_low_84 vt_low_85 vt_low_86 vt_low_87 vt_low_88 vt_low_89 vt_low_90
+ vt_low_91 vt_low_92 vt_low_93 vt_low_94 vt_low_95 vdd_lad vss vladder
Xsel_low vss vss vss vss vdd_lad vt_low_0 vt_low_1 vt_low_2 vt_low_3 vt_low_4 vt_low_5 vt_low_6
+ vt_low_7 vt_low_8 vt_low_9 vt_low_10 vt_low_11 vt_low_12 vt_low_13 vt_low_14 vt_low_15 vt_low_16
+ vt_low_17 vt_low_18 vt_low_19 vt_low_20 vt_low_21 vt_low_22 vt_low_23 vt_low_24 vt_low_25
+ vt_low_26 vt_low_27 vt_low_28 vt_low_29 vt_low_30 vt_low_31 vth_low vdd_lad vss vsel
Cw_vth_low vth_low vss {wire_local*cap_scale}
Cw_pad_low pad_low vss {wire_local*cap_scale}
Xsl_low pad_low vth_low ck q_low qb_low vdd_sl vss slicer
Xbq_low vss vdd q_low yq_low BUFx2_ASAP7_75t_R
Xbqb_low vss vdd qb_low yqb_low BUFx2_ASAP7_75t_R

* ---- slice 1: mid threshold, code 15, ideal tap 221.11 mV at 0.7 V
Vin_mid src_mid vss PWL( 0 {vdd*0.315871+0.003} 375.0p {vdd*0.315871+0.003} 400.0p 0.0688 500.0p 0.0688
+ 525.0p {vdd*0.315871-0.003} 625.0p {vdd*0.315871-0.003} 650.0p 0.3635 750.0p 0.3635
+ 775.0p {vdd*0.315871+0.003} 875.0p {vdd*0.315871+0.003} 900.0p 0.0688 1000.0p 0.0688
+ 1025.0p {vdd*0.315871+0.003} 1125.0p {vdd*0.315871+0.003} 1150.0p 0.3635 1250.0p 0.3635
+ 1275.0p {vdd*0.315871-0.003} 1375.0p {vdd*0.315871-0.003} 1400.0p 0.0688 1500.0p 0.0688
+ 1525.0p {vdd*0.315871-0.003} 1625.0p {vdd*0.315871-0.003} 1650.0p 0.3635 1750.0p 0.3635
+ 1775.0p {vdd*0.315871+0.003} 1875.0p {vdd*0.315871+0.003} 1900.0p 0.0688 2000.0p 0.0688
+ 2025.0p {vdd*0.315871-0.003} 2125.0p {vdd*0.315871-0.003} 2150.0p 0.3635 2250.0p 0.3635
+ 2275.0p {vdd*0.315871-0.003} 2375.0p {vdd*0.315871-0.003} 2400.0p 0.0688 2500.0p 0.0688
+ 2525.0p {vdd*0.315871-0.003} 2625.0p {vdd*0.315871-0.003} 2650.0p 0.3635 2750.0p 0.3635
+ 2775.0p {vdd*0.315871+0.003} 2875.0p {vdd*0.315871+0.003} 2900.0p 0.0688 3000.0p 0.0688
+ 3025.0p {vdd*0.315871+0.003} 3125.0p {vdd*0.315871+0.003} 3150.0p 0.3635 3250.0p 0.3635
+ 3275.0p {vdd*0.315871+0.003} 3375.0p {vdd*0.315871+0.003} 3400.0p 0.0688 3500.0p 0.0688
+ 3525.0p {vdd*0.315871-0.003} 3625.0p {vdd*0.315871-0.003} 3650.0p 0.3635 3750.0p 0.3635
+ 3775.0p {vdd*0.315871+0.003} 3875.0p {vdd*0.315871+0.003} 3900.0p 0.0688 4000.0p 0.0688
+ 4025.0p {vdd*0.315871-0.003} 4125.0p {vdd*0.315871-0.003} 4150.0p 0.3635 4250.0p 0.3635
+ 4275.0p {vdd*0.315871+0.003} 4375.0p {vdd*0.315871+0.003} 4400.0p 0.0688 4500.0p 0.0688
+ 4525.0p {vdd*0.315871+0.003} 4625.0p {vdd*0.315871+0.003} 4650.0p 0.3635 4750.0p 0.3635
+ 4775.0p {vdd*0.315871-0.003} 4875.0p {vdd*0.315871-0.003} 4900.0p 0.0688 5000.0p 0.0688
+ 5025.0p {vdd*0.315871+0.003} 5125.0p {vdd*0.315871+0.003} 5150.0p 0.3635 5250.0p 0.3635
+ 5275.0p {vdd*0.315871-0.003} 5375.0p {vdd*0.315871-0.003} 5400.0p 0.0688 5500.0p 0.0688
+ 5525.0p {vdd*0.315871-0.003} 5625.0p {vdd*0.315871-0.003} 5650.0p 0.3635 5750.0p 0.3635
+ 5775.0p {vdd*0.315871+0.003} 5875.0p {vdd*0.315871+0.003} 5900.0p 0.0688 6000.0p 0.0688
+ 6025.0p {vdd*0.315871-0.003} 6125.0p {vdd*0.315871-0.003} 6150.0p 0.3635 6250.0p 0.3635
+ 6275.0p {vdd*0.315871-0.003} 6375.0p {vdd*0.315871-0.003} 6400.0p 0.0688 )
Rsrc_mid src_mid pad_mid 25
Cpad_mid pad_mid vss {200f*cap_scale}
Xlad_mid vt_mid_0 vt_mid_1 vt_mid_2 vt_mid_3 vt_mid_4 vt_mid_5 vt_mid_6 vt_mid_7 vt_mid_8 vt_mid_9
+ vt_mid_10 vt_mid_11 vt_mid_12 vt_mid_13 vt_mid_14 vt_mid_15 vt_mid_16 vt_mid_17 vt_mid_18
+ vt_mid_19 vt_mid_20 vt_mid_21 vt_mid_22 vt_mid_23 vt_mid_24 vt_mid_25 vt_mid_26 vt_mid_27
+ vt_mid_28 vt_mid_29 vt_mid_30 vt_mid_31 vt_mid_32 vt_mid_33 vt_mid_34 vt_mid_35 vt_mid_36
+ vt_mid_37 vt_mid_38 vt_mid_39 vt_mid_40 vt_mid_41 vt_mid_42 vt_mid_43 vt_mid_44 vt_mid_45
+ vt_mid_46 vt_mid_47 vt_mid_48 vt_mid_49 vt_mid_50 vt_mid_51 vt_mid_52 vt_mid_53 vt_mid_54
+ vt_mid_55 vt_mid_56 vt_mid_57 vt_mid_58 vt_mid_59 vt_mid_60 vt_mid_61 vt_mid_62 vt_mid_63
+ vt_mid_64 vt_mid_65 vt_mid_66 vt_mid_67 vt_mid_68 vt_mid_69 vt_mid_70 vt_mid_71 vt_mid_72
+ vt_mid_73 vt_mid_74 vt_mid_75 vt_mid_76 vt_mid_77 vt_mid_78 vt_mid_79 vt_mid_80 vt_mid_81
+ vt_mid_82 vt_mid_83 vt_mid_84 vt_mid_85 vt_mid_86 vt_mid_87 vt_mid_88 vt_mid_89 vt_mid_90
+ vt_mid_91 vt_mid_92 vt_mid_93 vt_mid_94 vt_mid_95 vdd_lad vss vladder
Xsel_mid vdd_lad vdd_lad vdd_lad vdd_lad vss vt_mid_32 vt_mid_33 vt_mid_34 vt_mid_35 vt_mid_36
+ vt_mid_37 vt_mid_38 vt_mid_39 vt_mid_40 vt_mid_41 vt_mid_42 vt_mid_43 vt_mid_44 vt_mid_45
+ vt_mid_46 vt_mid_47 vt_mid_48 vt_mid_49 vt_mid_50 vt_mid_51 vt_mid_52 vt_mid_53 vt_mid_54
+ vt_mid_55 vt_mid_56 vt_mid_57 vt_mid_58 vt_mid_59 vt_mid_60 vt_mid_61 vt_mid_62 vt_mid_63
+ vth_mid vdd_lad vss vsel
Cw_vth_mid vth_mid vss {wire_local*cap_scale}
Cw_pad_mid pad_mid vss {wire_local*cap_scale}
Xsl_mid pad_mid vth_mid ck q_mid qb_mid vdd_sl vss slicer
Xbq_mid vss vdd q_mid yq_mid BUFx2_ASAP7_75t_R
Xbqb_mid vss vdd qb_mid yqb_mid BUFx2_ASAP7_75t_R

* ---- slice 2: high threshold, code 16, ideal tap 319.89 mV at 0.7 V
Vin_high src_high vss PWL( 0 {vdd*0.456986+0.003} 375.0p {vdd*0.456986+0.003} 400.0p 0.0688
+ 500.0p 0.0688 525.0p {vdd*0.456986-0.003} 625.0p {vdd*0.456986-0.003} 650.0p 0.3635 750.0p 0.3635
+ 775.0p {vdd*0.456986+0.003} 875.0p {vdd*0.456986+0.003} 900.0p 0.0688 1000.0p 0.0688
+ 1025.0p {vdd*0.456986+0.003} 1125.0p {vdd*0.456986+0.003} 1150.0p 0.3635 1250.0p 0.3635
+ 1275.0p {vdd*0.456986-0.003} 1375.0p {vdd*0.456986-0.003} 1400.0p 0.0688 1500.0p 0.0688
+ 1525.0p {vdd*0.456986-0.003} 1625.0p {vdd*0.456986-0.003} 1650.0p 0.3635 1750.0p 0.3635
+ 1775.0p {vdd*0.456986+0.003} 1875.0p {vdd*0.456986+0.003} 1900.0p 0.0688 2000.0p 0.0688
+ 2025.0p {vdd*0.456986-0.003} 2125.0p {vdd*0.456986-0.003} 2150.0p 0.3635 2250.0p 0.3635
+ 2275.0p {vdd*0.456986-0.003} 2375.0p {vdd*0.456986-0.003} 2400.0p 0.0688 2500.0p 0.0688
+ 2525.0p {vdd*0.456986-0.003} 2625.0p {vdd*0.456986-0.003} 2650.0p 0.3635 2750.0p 0.3635
+ 2775.0p {vdd*0.456986+0.003} 2875.0p {vdd*0.456986+0.003} 2900.0p 0.0688 3000.0p 0.0688
+ 3025.0p {vdd*0.456986+0.003} 3125.0p {vdd*0.456986+0.003} 3150.0p 0.3635 3250.0p 0.3635
+ 3275.0p {vdd*0.456986+0.003} 3375.0p {vdd*0.456986+0.003} 3400.0p 0.0688 3500.0p 0.0688
+ 3525.0p {vdd*0.456986-0.003} 3625.0p {vdd*0.456986-0.003} 3650.0p 0.3635 3750.0p 0.3635
+ 3775.0p {vdd*0.456986+0.003} 3875.0p {vdd*0.456986+0.003} 3900.0p 0.0688 4000.0p 0.0688
+ 4025.0p {vdd*0.456986-0.003} 4125.0p {vdd*0.456986-0.003} 4150.0p 0.3635 4250.0p 0.3635
+ 4275.0p {vdd*0.456986+0.003} 4375.0p {vdd*0.456986+0.003} 4400.0p 0.0688 4500.0p 0.0688
+ 4525.0p {vdd*0.456986+0.003} 4625.0p {vdd*0.456986+0.003} 4650.0p 0.3635 4750.0p 0.3635
+ 4775.0p {vdd*0.456986-0.003} 4875.0p {vdd*0.456986-0.003} 4900.0p 0.0688 5000.0p 0.0688
+ 5025.0p {vdd*0.456986+0.003} 5125.0p {vdd*0.456986+0.003} 5150.0p 0.3635 5250.0p 0.3635
+ 5275.0p {vdd*0.456986-0.003} 5375.0p {vdd*0.456986-0.003} 5400.0p 0.0688 5500.0p 0.0688
+ 5525.0p {vdd*0.456986-0.003} 5625.0p {vdd*0.456986-0.003} 5650.0p 0.3635 5750.0p 0.3635
+ 5775.0p {vdd*0.456986+0.003} 5875.0p {vdd*0.456986+0.003} 5900.0p 0.0688 6000.0p 0.0688
+ 6025.0p {vdd*0.456986-0.003} 6125.0p {vdd*0.456986-0.003} 6150.0p 0.3635 6250.0p 0.3635
+ 6275.0p {vdd*0.456986-0.003} 6375.0p {vdd*0.456986-0.003} 6400.0p 0.0688 )
Rsrc_high src_high pad_high 25
Cpad_high pad_high vss {200f*cap_scale}
Xlad_high vt_high_0 vt_high_1 vt_high_2 vt_high_3 vt_high_4 vt_high_5 vt_high_6 vt_high_7
+ vt_high_8 vt_high_9 vt_high_10 vt_high_11 vt_high_12 vt_high_13 vt_high_14 vt_high_15 vt_high_16
+ vt_high_17 vt_high_18 vt_high_19 vt_high_20 vt_high_21 vt_high_22 vt_high_23 vt_high_24
+ vt_high_25 vt_high_26 vt_high_27 vt_high_28 vt_high_29 vt_high_30 vt_high_31 vt_high_32
+ vt_high_33 vt_high_34 vt_high_35 vt_high_36 vt_high_37 vt_high_38 vt_high_39 vt_high_40
+ vt_high_41 vt_high_42 vt_high_43 vt_high_44 vt_high_45 vt_high_46 vt_high_47 vt_high_48
+ vt_high_49 vt_high_50 vt_high_51 vt_high_52 vt_high_53 vt_high_54 vt_high_55 vt_high_56
+ vt_high_57 vt_high_58 vt_high_59 vt_high_60 vt_high_61 vt_high_62 vt_high_63 vt_high_64
+ vt_high_65 vt_high_66 vt_high_67 vt_high_68 vt_high_69 vt_high_70 vt_high_71 vt_high_72
+ vt_high_73 vt_high_74 vt_high_75 vt_high_76 vt_high_77 vt_high_78 vt_high_79 vt_high_80
+ vt_high_81 vt_high_82 vt_high_83 vt_high_84 vt_high_85 vt_high_86 vt_high_87 vt_high_88
+ vt_high_89 vt_high_90 vt_high_91 vt_high_92 vt_high_93 vt_high_94 vt_high_95 vdd_lad vss vladder
Xsel_high vss vss vss vss vdd_lad vt_high_64 vt_high_65 vt_high_66 vt_high_67 vt_high_68
+ vt_high_69 vt_high_70 vt_high_71 vt_high_72 vt_high_73 vt_high_74 vt_high_75 vt_high_76
+ vt_high_77 vt_high_78 vt_high_79 vt_high_80 vt_high_81 vt_high_82 vt_high_83 vt_high_84
+ vt_high_85 vt_high_86 vt_high_87 vt_high_88 vt_high_89 vt_high_90 vt_high_91 vt_high_92
+ vt_high_93 vt_high_94 vt_high_95 vth_high vdd_lad vss vsel
Cw_vth_high vth_high vss {wire_local*cap_scale}
Cw_pad_high pad_high vss {wire_local*cap_scale}
Xsl_high pad_high vth_high ck q_high qb_high vdd_sl vss slicer
Xbq_high vss vdd q_high yq_high BUFx2_ASAP7_75t_R
Xbqb_high vss vdd qb_high yqb_high BUFx2_ASAP7_75t_R

* ---- control: decisions, clock to q, kickback, power
.control
tran 0.5p 6500p
let half = v(vdd)[0]/2
let errs = 0
let tcq = 0
meas tran q_low_0 FIND v(q_low) AT=525.0p >> meas.log
meas tran vs_low_0 FIND v(vth_low) AT=335.0p >> meas.log
let vsum = vs_low_0
let errs = errs + (q_low_0 lt half)
meas tran q_low_1 FIND v(q_low) AT=775.0p >> meas.log
meas tran vs_low_1 FIND v(vth_low) AT=585.0p >> meas.log
let vsum = vsum + vs_low_1
let errs = errs + (q_low_1 gt half)
if abs(q_low_1 - q_low_0) > half
 meas tran d_low_1 TRIG v(ck) VAL=half TD=545.0p RISE=1 TARG v(q_low) VAL=half TD=545.0p CROSS=1 >> meas.log
 meas tran e_low_1 TRIG v(ck) VAL=half TD=545.0p RISE=1 TARG v(qb_low) VAL=half TD=545.0p CROSS=1 >> meas.log
 if d_low_1 > tcq
  let tcq = d_low_1
 end
 if e_low_1 > tcq
  let tcq = e_low_1
 end
end
meas tran q_low_2 FIND v(q_low) AT=1025.0p >> meas.log
meas tran vs_low_2 FIND v(vth_low) AT=835.0p >> meas.log
let vsum = vsum + vs_low_2
let errs = errs + (q_low_2 lt half)
if abs(q_low_2 - q_low_1) > half
 meas tran d_low_2 TRIG v(ck) VAL=half TD=795.0p RISE=1 TARG v(q_low) VAL=half TD=795.0p CROSS=1 >> meas.log
 meas tran e_low_2 TRIG v(ck) VAL=half TD=795.0p RISE=1 TARG v(qb_low) VAL=half TD=795.0p CROSS=1 >> meas.log
 if d_low_2 > tcq
  let tcq = d_low_2
 end
 if e_low_2 > tcq
  let tcq = e_low_2
 end
end
meas tran q_low_3 FIND v(q_low) AT=1275.0p >> meas.log
meas tran vs_low_3 FIND v(vth_low) AT=1085.0p >> meas.log
let vsum = vsum + vs_low_3
let errs = errs + (q_low_3 lt half)
meas tran q_low_4 FIND v(q_low) AT=1525.0p >> meas.log
meas tran vs_low_4 FIND v(vth_low) AT=1335.0p >> meas.log
let vsum = vsum + vs_low_4
let errs = errs + (q_low_4 gt half)
if abs(q_low_4 - q_low_3) > half
 meas tran d_low_4 TRIG v(ck) VAL=half TD=1295.0p RISE=1 TARG v(q_low) VAL=half TD=1295.0p CROSS=1 >> meas.log
 meas tran e_low_4 TRIG v(ck) VAL=half TD=1295.0p RISE=1 TARG v(qb_low) VAL=half TD=1295.0p CROSS=1 >> meas.log
 if d_low_4 > tcq
  let tcq = d_low_4
 end
 if e_low_4 > tcq
  let tcq = e_low_4
 end
end
meas tran q_low_5 FIND v(q_low) AT=1775.0p >> meas.log
meas tran vs_low_5 FIND v(vth_low) AT=1585.0p >> meas.log
let vsum = vsum + vs_low_5
let errs = errs + (q_low_5 gt half)
meas tran q_low_6 FIND v(q_low) AT=2025.0p >> meas.log
meas tran vs_low_6 FIND v(vth_low) AT=1835.0p >> meas.log
let vsum = vsum + vs_low_6
let errs = errs + (q_low_6 lt half)
if abs(q_low_6 - q_low_5) > half
 meas tran d_low_6 TRIG v(ck) VAL=half TD=1795.0p RISE=1 TARG v(q_low) VAL=half TD=1795.0p CROSS=1 >> meas.log
 meas tran e_low_6 TRIG v(ck) VAL=half TD=1795.0p RISE=1 TARG v(qb_low) VAL=half TD=1795.0p CROSS=1 >> meas.log
 if d_low_6 > tcq
  let tcq = d_low_6
 end
 if e_low_6 > tcq
  let tcq = e_low_6
 end
end
meas tran q_low_7 FIND v(q_low) AT=2275.0p >> meas.log
meas tran vs_low_7 FIND v(vth_low) AT=2085.0p >> meas.log
let vsum = vsum + vs_low_7
let errs = errs + (q_low_7 gt half)
if abs(q_low_7 - q_low_6) > half
 meas tran d_low_7 TRIG v(ck) VAL=half TD=2045.0p RISE=1 TARG v(q_low) VAL=half TD=2045.0p CROSS=1 >> meas.log
 meas tran e_low_7 TRIG v(ck) VAL=half TD=2045.0p RISE=1 TARG v(qb_low) VAL=half TD=2045.0p CROSS=1 >> meas.log
 if d_low_7 > tcq
  let tcq = d_low_7
 end
 if e_low_7 > tcq
  let tcq = e_low_7
 end
end
meas tran q_low_8 FIND v(q_low) AT=2525.0p >> meas.log
meas tran vs_low_8 FIND v(vth_low) AT=2335.0p >> meas.log
let vsum = vsum + vs_low_8
let errs = errs + (q_low_8 gt half)
meas tran q_low_9 FIND v(q_low) AT=2775.0p >> meas.log
meas tran vs_low_9 FIND v(vth_low) AT=2585.0p >> meas.log
let vsum = vsum + vs_low_9
let errs = errs + (q_low_9 gt half)
meas tran q_low_10 FIND v(q_low) AT=3025.0p >> meas.log
meas tran vs_low_10 FIND v(vth_low) AT=2835.0p >> meas.log
let vsum = vsum + vs_low_10
let errs = errs + (q_low_10 lt half)
if abs(q_low_10 - q_low_9) > half
 meas tran d_low_10 TRIG v(ck) VAL=half TD=2795.0p RISE=1 TARG v(q_low) VAL=half TD=2795.0p CROSS=1 >> meas.log
 meas tran e_low_10 TRIG v(ck) VAL=half TD=2795.0p RISE=1 TARG v(qb_low) VAL=half TD=2795.0p CROSS=1 >> meas.log
 if d_low_10 > tcq
  let tcq = d_low_10
 end
 if e_low_10 > tcq
  let tcq = e_low_10
 end
end
meas tran q_low_11 FIND v(q_low) AT=3275.0p >> meas.log
meas tran vs_low_11 FIND v(vth_low) AT=3085.0p >> meas.log
let vsum = vsum + vs_low_11
let errs = errs + (q_low_11 lt half)
meas tran q_low_12 FIND v(q_low) AT=3525.0p >> meas.log
meas tran vs_low_12 FIND v(vth_low) AT=3335.0p >> meas.log
let vsum = vsum + vs_low_12
let errs = errs + (q_low_12 lt half)
meas tran q_low_13 FIND v(q_low) AT=3775.0p >> meas.log
meas tran vs_low_13 FIND v(vth_low) AT=3585.0p >> meas.log
let vsum = vsum + vs_low_13
let errs = errs + (q_low_13 gt half)
if abs(q_low_13 - q_low_12) > half
 meas tran d_low_13 TRIG v(ck) VAL=half TD=3545.0p RISE=1 TARG v(q_low) VAL=half TD=3545.0p CROSS=1 >> meas.log
 meas tran e_low_13 TRIG v(ck) VAL=half TD=3545.0p RISE=1 TARG v(qb_low) VAL=half TD=3545.0p CROSS=1 >> meas.log
 if d_low_13 > tcq
  let tcq = d_low_13
 end
 if e_low_13 > tcq
  let tcq = e_low_13
 end
end
meas tran q_low_14 FIND v(q_low) AT=4025.0p >> meas.log
meas tran vs_low_14 FIND v(vth_low) AT=3835.0p >> meas.log
let vsum = vsum + vs_low_14
let errs = errs + (q_low_14 lt half)
if abs(q_low_14 - q_low_13) > half
 meas tran d_low_14 TRIG v(ck) VAL=half TD=3795.0p RISE=1 TARG v(q_low) VAL=half TD=3795.0p CROSS=1 >> meas.log
 meas tran e_low_14 TRIG v(ck) VAL=half TD=3795.0p RISE=1 TARG v(qb_low) VAL=half TD=3795.0p CROSS=1 >> meas.log
 if d_low_14 > tcq
  let tcq = d_low_14
 end
 if e_low_14 > tcq
  let tcq = e_low_14
 end
end
meas tran q_low_15 FIND v(q_low) AT=4275.0p >> meas.log
meas tran vs_low_15 FIND v(vth_low) AT=4085.0p >> meas.log
let vsum = vsum + vs_low_15
let errs = errs + (q_low_15 gt half)
if abs(q_low_15 - q_low_14) > half
 meas tran d_low_15 TRIG v(ck) VAL=half TD=4045.0p RISE=1 TARG v(q_low) VAL=half TD=4045.0p CROSS=1 >> meas.log
 meas tran e_low_15 TRIG v(ck) VAL=half TD=4045.0p RISE=1 TARG v(qb_low) VAL=half TD=4045.0p CROSS=1 >> meas.log
 if d_low_15 > tcq
  let tcq = d_low_15
 end
 if e_low_15 > tcq
  let tcq = e_low_15
 end
end
meas tran q_low_16 FIND v(q_low) AT=4525.0p >> meas.log
meas tran vs_low_16 FIND v(vth_low) AT=4335.0p >> meas.log
let vsum = vsum + vs_low_16
let errs = errs + (q_low_16 lt half)
if abs(q_low_16 - q_low_15) > half
 meas tran d_low_16 TRIG v(ck) VAL=half TD=4295.0p RISE=1 TARG v(q_low) VAL=half TD=4295.0p CROSS=1 >> meas.log
 meas tran e_low_16 TRIG v(ck) VAL=half TD=4295.0p RISE=1 TARG v(qb_low) VAL=half TD=4295.0p CROSS=1 >> meas.log
 if d_low_16 > tcq
  let tcq = d_low_16
 end
 if e_low_16 > tcq
  let tcq = e_low_16
 end
end
meas tran q_low_17 FIND v(q_low) AT=4775.0p >> meas.log
meas tran vs_low_17 FIND v(vth_low) AT=4585.0p >> meas.log
let vsum = vsum + vs_low_17
let errs = errs + (q_low_17 lt half)
meas tran q_low_18 FIND v(q_low) AT=5025.0p >> meas.log
meas tran vs_low_18 FIND v(vth_low) AT=4835.0p >> meas.log
let vsum = vsum + vs_low_18
let errs = errs + (q_low_18 gt half)
if abs(q_low_18 - q_low_17) > half
 meas tran d_low_18 TRIG v(ck) VAL=half TD=4795.0p RISE=1 TARG v(q_low) VAL=half TD=4795.0p CROSS=1 >> meas.log
 meas tran e_low_18 TRIG v(ck) VAL=half TD=4795.0p RISE=1 TARG v(qb_low) VAL=half TD=4795.0p CROSS=1 >> meas.log
 if d_low_18 > tcq
  let tcq = d_low_18
 end
 if e_low_18 > tcq
  let tcq = e_low_18
 end
end
meas tran q_low_19 FIND v(q_low) AT=5275.0p >> meas.log
meas tran vs_low_19 FIND v(vth_low) AT=5085.0p >> meas.log
let vsum = vsum + vs_low_19
let errs = errs + (q_low_19 lt half)
if abs(q_low_19 - q_low_18) > half
 meas tran d_low_19 TRIG v(ck) VAL=half TD=5045.0p RISE=1 TARG v(q_low) VAL=half TD=5045.0p CROSS=1 >> meas.log
 meas tran e_low_19 TRIG v(ck) VAL=half TD=5045.0p RISE=1 TARG v(qb_low) VAL=half TD=5045.0p CROSS=1 >> meas.log
 if d_low_19 > tcq
  let tcq = d_low_19
 end
 if e_low_19 > tcq
  let tcq = e_low_19
 end
end
meas tran q_low_20 FIND v(q_low) AT=5525.0p >> meas.log
meas tran vs_low_20 FIND v(vth_low) AT=5335.0p >> meas.log
let vsum = vsum + vs_low_20
let errs = errs + (q_low_20 gt half)
if abs(q_low_20 - q_low_19) > half
 meas tran d_low_20 TRIG v(ck) VAL=half TD=5295.0p RISE=1 TARG v(q_low) VAL=half TD=5295.0p CROSS=1 >> meas.log
 meas tran e_low_20 TRIG v(ck) VAL=half TD=5295.0p RISE=1 TARG v(qb_low) VAL=half TD=5295.0p CROSS=1 >> meas.log
 if d_low_20 > tcq
  let tcq = d_low_20
 end
 if e_low_20 > tcq
  let tcq = e_low_20
 end
end
meas tran q_low_21 FIND v(q_low) AT=5775.0p >> meas.log
meas tran vs_low_21 FIND v(vth_low) AT=5585.0p >> meas.log
let vsum = vsum + vs_low_21
let errs = errs + (q_low_21 gt half)
meas tran q_low_22 FIND v(q_low) AT=6025.0p >> meas.log
meas tran vs_low_22 FIND v(vth_low) AT=5835.0p >> meas.log
let vsum = vsum + vs_low_22
let errs = errs + (q_low_22 lt half)
if abs(q_low_22 - q_low_21) > half
 meas tran d_low_22 TRIG v(ck) VAL=half TD=5795.0p RISE=1 TARG v(q_low) VAL=half TD=5795.0p CROSS=1 >> meas.log
 meas tran e_low_22 TRIG v(ck) VAL=half TD=5795.0p RISE=1 TARG v(qb_low) VAL=half TD=5795.0p CROSS=1 >> meas.log
 if d_low_22 > tcq
  let tcq = d_low_22
 end
 if e_low_22 > tcq
  let tcq = e_low_22
 end
end
meas tran q_low_23 FIND v(q_low) AT=6275.0p >> meas.log
meas tran vs_low_23 FIND v(vth_low) AT=6085.0p >> meas.log
let vsum = vsum + vs_low_23
let errs = errs + (q_low_23 gt half)
if abs(q_low_23 - q_low_22) > half
 meas tran d_low_23 TRIG v(ck) VAL=half TD=6045.0p RISE=1 TARG v(q_low) VAL=half TD=6045.0p CROSS=1 >> meas.log
 meas tran e_low_23 TRIG v(ck) VAL=half TD=6045.0p RISE=1 TARG v(qb_low) VAL=half TD=6045.0p CROSS=1 >> meas.log
 if d_low_23 > tcq
  let tcq = d_low_23
 end
 if e_low_23 > tcq
  let tcq = e_low_23
 end
end
meas tran kpp_low PP v(vth_low) FROM=325.0p TO=6250.0p >> meas.log
meas tran vavg_low AVG v(vth_low) FROM=325.0p TO=6250.0p >> meas.log
let kickback_low_mv = kpp_low*1000
let vth_err_low_mv = (vavg_low - v(vdd)[0]*0.173129)*1000
let vth_dec_err_low_mv = (vsum/24 - v(vdd)[0]*0.173129)*1000
print kickback_low_mv vth_err_low_mv vth_dec_err_low_mv
meas tran q_mid_0 FIND v(q_mid) AT=525.0p >> meas.log
meas tran vs_mid_0 FIND v(vth_mid) AT=335.0p >> meas.log
let vsum = vs_mid_0
let errs = errs + (q_mid_0 lt half)
meas tran q_mid_1 FIND v(q_mid) AT=775.0p >> meas.log
meas tran vs_mid_1 FIND v(vth_mid) AT=585.0p >> meas.log
let vsum = vsum + vs_mid_1
let errs = errs + (q_mid_1 gt half)
if abs(q_mid_1 - q_mid_0) > half
 meas tran d_mid_1 TRIG v(ck) VAL=half TD=545.0p RISE=1 TARG v(q_mid) VAL=half TD=545.0p CROSS=1 >> meas.log
 meas tran e_mid_1 TRIG v(ck) VAL=half TD=545.0p RISE=1 TARG v(qb_mid) VAL=half TD=545.0p CROSS=1 >> meas.log
 if d_mid_1 > tcq
  let tcq = d_mid_1
 end
 if e_mid_1 > tcq
  let tcq = e_mid_1
 end
end
meas tran q_mid_2 FIND v(q_mid) AT=1025.0p >> meas.log
meas tran vs_mid_2 FIND v(vth_mid) AT=835.0p >> meas.log
let vsum = vsum + vs_mid_2
let errs = errs + (q_mid_2 lt half)
if abs(q_mid_2 - q_mid_1) > half
 meas tran d_mid_2 TRIG v(ck) VAL=half TD=795.0p RISE=1 TARG v(q_mid) VAL=half TD=795.0p CROSS=1 >> meas.log
 meas tran e_mid_2 TRIG v(ck) VAL=half TD=795.0p RISE=1 TARG v(qb_mid) VAL=half TD=795.0p CROSS=1 >> meas.log
 if d_mid_2 > tcq
  let tcq = d_mid_2
 end
 if e_mid_2 > tcq
  let tcq = e_mid_2
 end
end
meas tran q_mid_3 FIND v(q_mid) AT=1275.0p >> meas.log
meas tran vs_mid_3 FIND v(vth_mid) AT=1085.0p >> meas.log
let vsum = vsum + vs_mid_3
let errs = errs + (q_mid_3 lt half)
meas tran q_mid_4 FIND v(q_mid) AT=1525.0p >> meas.log
meas tran vs_mid_4 FIND v(vth_mid) AT=1335.0p >> meas.log
let vsum = vsum + vs_mid_4
let errs = errs + (q_mid_4 gt half)
if abs(q_mid_4 - q_mid_3) > half
 meas tran d_mid_4 TRIG v(ck) VAL=half TD=1295.0p RISE=1 TARG v(q_mid) VAL=half TD=1295.0p CROSS=1 >> meas.log
 meas tran e_mid_4 TRIG v(ck) VAL=half TD=1295.0p RISE=1 TARG v(qb_mid) VAL=half TD=1295.0p CROSS=1 >> meas.log
 if d_mid_4 > tcq
  let tcq = d_mid_4
 end
 if e_mid_4 > tcq
  let tcq = e_mid_4
 end
end
meas tran q_mid_5 FIND v(q_mid) AT=1775.0p >> meas.log
meas tran vs_mid_5 FIND v(vth_mid) AT=1585.0p >> meas.log
let vsum = vsum + vs_mid_5
let errs = errs + (q_mid_5 gt half)
meas tran q_mid_6 FIND v(q_mid) AT=2025.0p >> meas.log
meas tran vs_mid_6 FIND v(vth_mid) AT=1835.0p >> meas.log
let vsum = vsum + vs_mid_6
let errs = errs + (q_mid_6 lt half)
if abs(q_mid_6 - q_mid_5) > half
 meas tran d_mid_6 TRIG v(ck) VAL=half TD=1795.0p RISE=1 TARG v(q_mid) VAL=half TD=1795.0p CROSS=1 >> meas.log
 meas tran e_mid_6 TRIG v(ck) VAL=half TD=1795.0p RISE=1 TARG v(qb_mid) VAL=half TD=1795.0p CROSS=1 >> meas.log
 if d_mid_6 > tcq
  let tcq = d_mid_6
 end
 if e_mid_6 > tcq
  let tcq = e_mid_6
 end
end
meas tran q_mid_7 FIND v(q_mid) AT=2275.0p >> meas.log
meas tran vs_mid_7 FIND v(vth_mid) AT=2085.0p >> meas.log
let vsum = vsum + vs_mid_7
let errs = errs + (q_mid_7 gt half)
if abs(q_mid_7 - q_mid_6) > half
 meas tran d_mid_7 TRIG v(ck) VAL=half TD=2045.0p RISE=1 TARG v(q_mid) VAL=half TD=2045.0p CROSS=1 >> meas.log
 meas tran e_mid_7 TRIG v(ck) VAL=half TD=2045.0p RISE=1 TARG v(qb_mid) VAL=half TD=2045.0p CROSS=1 >> meas.log
 if d_mid_7 > tcq
  let tcq = d_mid_7
 end
 if e_mid_7 > tcq
  let tcq = e_mid_7
 end
end
meas tran q_mid_8 FIND v(q_mid) AT=2525.0p >> meas.log
meas tran vs_mid_8 FIND v(vth_mid) AT=2335.0p >> meas.log
let vsum = vsum + vs_mid_8
let errs = errs + (q_mid_8 gt half)
meas tran q_mid_9 FIND v(q_mid) AT=2775.0p >> meas.log
meas tran vs_mid_9 FIND v(vth_mid) AT=2585.0p >> meas.log
let vsum = vsum + vs_mid_9
let errs = errs + (q_mid_9 gt half)
meas tran q_mid_10 FIND v(q_mid) AT=3025.0p >> meas.log
meas tran vs_mid_10 FIND v(vth_mid) AT=2835.0p >> meas.log
let vsum = vsum + vs_mid_10
let errs = errs + (q_mid_10 lt half)
if abs(q_mid_10 - q_mid_9) > half
 meas tran d_mid_10 TRIG v(ck) VAL=half TD=2795.0p RISE=1 TARG v(q_mid) VAL=half TD=2795.0p CROSS=1 >> meas.log
 meas tran e_mid_10 TRIG v(ck) VAL=half TD=2795.0p RISE=1 TARG v(qb_mid) VAL=half TD=2795.0p CROSS=1 >> meas.log
 if d_mid_10 > tcq
  let tcq = d_mid_10
 end
 if e_mid_10 > tcq
  let tcq = e_mid_10
 end
end
meas tran q_mid_11 FIND v(q_mid) AT=3275.0p >> meas.log
meas tran vs_mid_11 FIND v(vth_mid) AT=3085.0p >> meas.log
let vsum = vsum + vs_mid_11
let errs = errs + (q_mid_11 lt half)
meas tran q_mid_12 FIND v(q_mid) AT=3525.0p >> meas.log
meas tran vs_mid_12 FIND v(vth_mid) AT=3335.0p >> meas.log
let vsum = vsum + vs_mid_12
let errs = errs + (q_mid_12 lt half)
meas tran q_mid_13 FIND v(q_mid) AT=3775.0p >> meas.log
meas tran vs_mid_13 FIND v(vth_mid) AT=3585.0p >> meas.log
let vsum = vsum + vs_mid_13
let errs = errs + (q_mid_13 gt half)
if abs(q_mid_13 - q_mid_12) > half
 meas tran d_mid_13 TRIG v(ck) VAL=half TD=3545.0p RISE=1 TARG v(q_mid) VAL=half TD=3545.0p CROSS=1 >> meas.log
 meas tran e_mid_13 TRIG v(ck) VAL=half TD=3545.0p RISE=1 TARG v(qb_mid) VAL=half TD=3545.0p CROSS=1 >> meas.log
 if d_mid_13 > tcq
  let tcq = d_mid_13
 end
 if e_mid_13 > tcq
  let tcq = e_mid_13
 end
end
meas tran q_mid_14 FIND v(q_mid) AT=4025.0p >> meas.log
meas tran vs_mid_14 FIND v(vth_mid) AT=3835.0p >> meas.log
let vsum = vsum + vs_mid_14
let errs = errs + (q_mid_14 lt half)
if abs(q_mid_14 - q_mid_13) > half
 meas tran d_mid_14 TRIG v(ck) VAL=half TD=3795.0p RISE=1 TARG v(q_mid) VAL=half TD=3795.0p CROSS=1 >> meas.log
 meas tran e_mid_14 TRIG v(ck) VAL=half TD=3795.0p RISE=1 TARG v(qb_mid) VAL=half TD=3795.0p CROSS=1 >> meas.log
 if d_mid_14 > tcq
  let tcq = d_mid_14
 end
 if e_mid_14 > tcq
  let tcq = e_mid_14
 end
end
meas tran q_mid_15 FIND v(q_mid) AT=4275.0p >> meas.log
meas tran vs_mid_15 FIND v(vth_mid) AT=4085.0p >> meas.log
let vsum = vsum + vs_mid_15
let errs = errs + (q_mid_15 gt half)
if abs(q_mid_15 - q_mid_14) > half
 meas tran d_mid_15 TRIG v(ck) VAL=half TD=4045.0p RISE=1 TARG v(q_mid) VAL=half TD=4045.0p CROSS=1 >> meas.log
 meas tran e_mid_15 TRIG v(ck) VAL=half TD=4045.0p RISE=1 TARG v(qb_mid) VAL=half TD=4045.0p CROSS=1 >> meas.log
 if d_mid_15 > tcq
  let tcq = d_mid_15
 end
 if e_mid_15 > tcq
  let tcq = e_mid_15
 end
end
meas tran q_mid_16 FIND v(q_mid) AT=4525.0p >> meas.log
meas tran vs_mid_16 FIND v(vth_mid) AT=4335.0p >> meas.log
let vsum = vsum + vs_mid_16
let errs = errs + (q_mid_16 lt half)
if abs(q_mid_16 - q_mid_15) > half
 meas tran d_mid_16 TRIG v(ck) VAL=half TD=4295.0p RISE=1 TARG v(q_mid) VAL=half TD=4295.0p CROSS=1 >> meas.log
 meas tran e_mid_16 TRIG v(ck) VAL=half TD=4295.0p RISE=1 TARG v(qb_mid) VAL=half TD=4295.0p CROSS=1 >> meas.log
 if d_mid_16 > tcq
  let tcq = d_mid_16
 end
 if e_mid_16 > tcq
  let tcq = e_mid_16
 end
end
meas tran q_mid_17 FIND v(q_mid) AT=4775.0p >> meas.log
meas tran vs_mid_17 FIND v(vth_mid) AT=4585.0p >> meas.log
let vsum = vsum + vs_mid_17
let errs = errs + (q_mid_17 lt half)
meas tran q_mid_18 FIND v(q_mid) AT=5025.0p >> meas.log
meas tran vs_mid_18 FIND v(vth_mid) AT=4835.0p >> meas.log
let vsum = vsum + vs_mid_18
let errs = errs + (q_mid_18 gt half)
if abs(q_mid_18 - q_mid_17) > half
 meas tran d_mid_18 TRIG v(ck) VAL=half TD=4795.0p RISE=1 TARG v(q_mid) VAL=half TD=4795.0p CROSS=1 >> meas.log
 meas tran e_mid_18 TRIG v(ck) VAL=half TD=4795.0p RISE=1 TARG v(qb_mid) VAL=half TD=4795.0p CROSS=1 >> meas.log
 if d_mid_18 > tcq
  let tcq = d_mid_18
 end
 if e_mid_18 > tcq
  let tcq = e_mid_18
 end
end
meas tran q_mid_19 FIND v(q_mid) AT=5275.0p >> meas.log
meas tran vs_mid_19 FIND v(vth_mid) AT=5085.0p >> meas.log
let vsum = vsum + vs_mid_19
let errs = errs + (q_mid_19 lt half)
if abs(q_mid_19 - q_mid_18) > half
 meas tran d_mid_19 TRIG v(ck) VAL=half TD=5045.0p RISE=1 TARG v(q_mid) VAL=half TD=5045.0p CROSS=1 >> meas.log
 meas tran e_mid_19 TRIG v(ck) VAL=half TD=5045.0p RISE=1 TARG v(qb_mid) VAL=half TD=5045.0p CROSS=1 >> meas.log
 if d_mid_19 > tcq
  let tcq = d_mid_19
 end
 if e_mid_19 > tcq
  let tcq = e_mid_19
 end
end
meas tran q_mid_20 FIND v(q_mid) AT=5525.0p >> meas.log
meas tran vs_mid_20 FIND v(vth_mid) AT=5335.0p >> meas.log
let vsum = vsum + vs_mid_20
let errs = errs + (q_mid_20 gt half)
if abs(q_mid_20 - q_mid_19) > half
 meas tran d_mid_20 TRIG v(ck) VAL=half TD=5295.0p RISE=1 TARG v(q_mid) VAL=half TD=5295.0p CROSS=1 >> meas.log
 meas tran e_mid_20 TRIG v(ck) VAL=half TD=5295.0p RISE=1 TARG v(qb_mid) VAL=half TD=5295.0p CROSS=1 >> meas.log
 if d_mid_20 > tcq
  let tcq = d_mid_20
 end
 if e_mid_20 > tcq
  let tcq = e_mid_20
 end
end
meas tran q_mid_21 FIND v(q_mid) AT=5775.0p >> meas.log
meas tran vs_mid_21 FIND v(vth_mid) AT=5585.0p >> meas.log
let vsum = vsum + vs_mid_21
let errs = errs + (q_mid_21 gt half)
meas tran q_mid_22 FIND v(q_mid) AT=6025.0p >> meas.log
meas tran vs_mid_22 FIND v(vth_mid) AT=5835.0p >> meas.log
let vsum = vsum + vs_mid_22
let errs = errs + (q_mid_22 lt half)
if abs(q_mid_22 - q_mid_21) > half
 meas tran d_mid_22 TRIG v(ck) VAL=half TD=5795.0p RISE=1 TARG v(q_mid) VAL=half TD=5795.0p CROSS=1 >> meas.log
 meas tran e_mid_22 TRIG v(ck) VAL=half TD=5795.0p RISE=1 TARG v(qb_mid) VAL=half TD=5795.0p CROSS=1 >> meas.log
 if d_mid_22 > tcq
  let tcq = d_mid_22
 end
 if e_mid_22 > tcq
  let tcq = e_mid_22
 end
end
meas tran q_mid_23 FIND v(q_mid) AT=6275.0p >> meas.log
meas tran vs_mid_23 FIND v(vth_mid) AT=6085.0p >> meas.log
let vsum = vsum + vs_mid_23
let errs = errs + (q_mid_23 gt half)
if abs(q_mid_23 - q_mid_22) > half
 meas tran d_mid_23 TRIG v(ck) VAL=half TD=6045.0p RISE=1 TARG v(q_mid) VAL=half TD=6045.0p CROSS=1 >> meas.log
 meas tran e_mid_23 TRIG v(ck) VAL=half TD=6045.0p RISE=1 TARG v(qb_mid) VAL=half TD=6045.0p CROSS=1 >> meas.log
 if d_mid_23 > tcq
  let tcq = d_mid_23
 end
 if e_mid_23 > tcq
  let tcq = e_mid_23
 end
end
meas tran kpp_mid PP v(vth_mid) FROM=325.0p TO=6250.0p >> meas.log
meas tran vavg_mid AVG v(vth_mid) FROM=325.0p TO=6250.0p >> meas.log
let kickback_mid_mv = kpp_mid*1000
let vth_err_mid_mv = (vavg_mid - v(vdd)[0]*0.315871)*1000
let vth_dec_err_mid_mv = (vsum/24 - v(vdd)[0]*0.315871)*1000
print kickback_mid_mv vth_err_mid_mv vth_dec_err_mid_mv
meas tran q_high_0 FIND v(q_high) AT=525.0p >> meas.log
meas tran vs_high_0 FIND v(vth_high) AT=335.0p >> meas.log
let vsum = vs_high_0
let errs = errs + (q_high_0 lt half)
meas tran q_high_1 FIND v(q_high) AT=775.0p >> meas.log
meas tran vs_high_1 FIND v(vth_high) AT=585.0p >> meas.log
let vsum = vsum + vs_high_1
let errs = errs + (q_high_1 gt half)
if abs(q_high_1 - q_high_0) > half
 meas tran d_high_1 TRIG v(ck) VAL=half TD=545.0p RISE=1 TARG v(q_high) VAL=half TD=545.0p CROSS=1 >> meas.log
 meas tran e_high_1 TRIG v(ck) VAL=half TD=545.0p RISE=1 TARG v(qb_high) VAL=half TD=545.0p CROSS=1 >> meas.log
 if d_high_1 > tcq
  let tcq = d_high_1
 end
 if e_high_1 > tcq
  let tcq = e_high_1
 end
end
meas tran q_high_2 FIND v(q_high) AT=1025.0p >> meas.log
meas tran vs_high_2 FIND v(vth_high) AT=835.0p >> meas.log
let vsum = vsum + vs_high_2
let errs = errs + (q_high_2 lt half)
if abs(q_high_2 - q_high_1) > half
 meas tran d_high_2 TRIG v(ck) VAL=half TD=795.0p RISE=1 TARG v(q_high) VAL=half TD=795.0p CROSS=1 >> meas.log
 meas tran e_high_2 TRIG v(ck) VAL=half TD=795.0p RISE=1 TARG v(qb_high) VAL=half TD=795.0p CROSS=1 >> meas.log
 if d_high_2 > tcq
  let tcq = d_high_2
 end
 if e_high_2 > tcq
  let tcq = e_high_2
 end
end
meas tran q_high_3 FIND v(q_high) AT=1275.0p >> meas.log
meas tran vs_high_3 FIND v(vth_high) AT=1085.0p >> meas.log
let vsum = vsum + vs_high_3
let errs = errs + (q_high_3 lt half)
meas tran q_high_4 FIND v(q_high) AT=1525.0p >> meas.log
meas tran vs_high_4 FIND v(vth_high) AT=1335.0p >> meas.log
let vsum = vsum + vs_high_4
let errs = errs + (q_high_4 gt half)
if abs(q_high_4 - q_high_3) > half
 meas tran d_high_4 TRIG v(ck) VAL=half TD=1295.0p RISE=1 TARG v(q_high) VAL=half TD=1295.0p CROSS=1 >> meas.log
 meas tran e_high_4 TRIG v(ck) VAL=half TD=1295.0p RISE=1 TARG v(qb_high) VAL=half TD=1295.0p CROSS=1 >> meas.log
 if d_high_4 > tcq
  let tcq = d_high_4
 end
 if e_high_4 > tcq
  let tcq = e_high_4
 end
end
meas tran q_high_5 FIND v(q_high) AT=1775.0p >> meas.log
meas tran vs_high_5 FIND v(vth_high) AT=1585.0p >> meas.log
let vsum = vsum + vs_high_5
let errs = errs + (q_high_5 gt half)
meas tran q_high_6 FIND v(q_high) AT=2025.0p >> meas.log
meas tran vs_high_6 FIND v(vth_high) AT=1835.0p >> meas.log
let vsum = vsum + vs_high_6
let errs = errs + (q_high_6 lt half)
if abs(q_high_6 - q_high_5) > half
 meas tran d_high_6 TRIG v(ck) VAL=half TD=1795.0p RISE=1 TARG v(q_high) VAL=half TD=1795.0p CROSS=1 >> meas.log
 meas tran e_high_6 TRIG v(ck) VAL=half TD=1795.0p RISE=1 TARG v(qb_high) VAL=half TD=1795.0p CROSS=1 >> meas.log
 if d_high_6 > tcq
  let tcq = d_high_6
 end
 if e_high_6 > tcq
  let tcq = e_high_6
 end
end
meas tran q_high_7 FIND v(q_high) AT=2275.0p >> meas.log
meas tran vs_high_7 FIND v(vth_high) AT=2085.0p >> meas.log
let vsum = vsum + vs_high_7
let errs = errs + (q_high_7 gt half)
if abs(q_high_7 - q_high_6) > half
 meas tran d_high_7 TRIG v(ck) VAL=half TD=2045.0p RISE=1 TARG v(q_high) VAL=half TD=2045.0p CROSS=1 >> meas.log
 meas tran e_high_7 TRIG v(ck) VAL=half TD=2045.0p RISE=1 TARG v(qb_high) VAL=half TD=2045.0p CROSS=1 >> meas.log
 if d_high_7 > tcq
  let tcq = d_high_7
 end
 if e_high_7 > tcq
  let tcq = e_high_7
 end
end
meas tran q_high_8 FIND v(q_high) AT=2525.0p >> meas.log
meas tran vs_high_8 FIND v(vth_high) AT=2335.0p >> meas.log
let vsum = vsum + vs_high_8
let errs = errs + (q_high_8 gt half)
meas tran q_high_9 FIND v(q_high) AT=2775.0p >> meas.log
meas tran vs_high_9 FIND v(vth_high) AT=2585.0p >> meas.log
let vsum = vsum + vs_high_9
let errs = errs + (q_high_9 gt half)
meas tran q_high_10 FIND v(q_high) AT=3025.0p >> meas.log
meas tran vs_high_10 FIND v(vth_high) AT=2835.0p >> meas.log
let vsum = vsum + vs_high_10
let errs = errs + (q_high_10 lt half)
if abs(q_high_10 - q_high_9) > half
 meas tran d_high_10 TRIG v(ck) VAL=half TD=2795.0p RISE=1 TARG v(q_high) VAL=half TD=2795.0p CROSS=1 >> meas.log
 meas tran e_high_10 TRIG v(ck) VAL=half TD=2795.0p RISE=1 TARG v(qb_high) VAL=half TD=2795.0p CROSS=1 >> meas.log
 if d_high_10 > tcq
  let tcq = d_high_10
 end
 if e_high_10 > tcq
  let tcq = e_high_10
 end
end
meas tran q_high_11 FIND v(q_high) AT=3275.0p >> meas.log
meas tran vs_high_11 FIND v(vth_high) AT=3085.0p >> meas.log
let vsum = vsum + vs_high_11
let errs = errs + (q_high_11 lt half)
meas tran q_high_12 FIND v(q_high) AT=3525.0p >> meas.log
meas tran vs_high_12 FIND v(vth_high) AT=3335.0p >> meas.log
let vsum = vsum + vs_high_12
let errs = errs + (q_high_12 lt half)
meas tran q_high_13 FIND v(q_high) AT=3775.0p >> meas.log
meas tran vs_high_13 FIND v(vth_high) AT=3585.0p >> meas.log
let vsum = vsum + vs_high_13
let errs = errs + (q_high_13 gt half)
if abs(q_high_13 - q_high_12) > half
 meas tran d_high_13 TRIG v(ck) VAL=half TD=3545.0p RISE=1 TARG v(q_high) VAL=half TD=3545.0p CROSS=1 >> meas.log
 meas tran e_high_13 TRIG v(ck) VAL=half TD=3545.0p RISE=1 TARG v(qb_high) VAL=half TD=3545.0p CROSS=1 >> meas.log
 if d_high_13 > tcq
  let tcq = d_high_13
 end
 if e_high_13 > tcq
  let tcq = e_high_13
 end
end
meas tran q_high_14 FIND v(q_high) AT=4025.0p >> meas.log
meas tran vs_high_14 FIND v(vth_high) AT=3835.0p >> meas.log
let vsum = vsum + vs_high_14
let errs = errs + (q_high_14 lt half)
if abs(q_high_14 - q_high_13) > half
 meas tran d_high_14 TRIG v(ck) VAL=half TD=3795.0p RISE=1 TARG v(q_high) VAL=half TD=3795.0p CROSS=1 >> meas.log
 meas tran e_high_14 TRIG v(ck) VAL=half TD=3795.0p RISE=1 TARG v(qb_high) VAL=half TD=3795.0p CROSS=1 >> meas.log
 if d_high_14 > tcq
  let tcq = d_high_14
 end
 if e_high_14 > tcq
  let tcq = e_high_14
 end
end
meas tran q_high_15 FIND v(q_high) AT=4275.0p >> meas.log
meas tran vs_high_15 FIND v(vth_high) AT=4085.0p >> meas.log
let vsum = vsum + vs_high_15
let errs = errs + (q_high_15 gt half)
if abs(q_high_15 - q_high_14) > half
 meas tran d_high_15 TRIG v(ck) VAL=half TD=4045.0p RISE=1 TARG v(q_high) VAL=half TD=4045.0p CROSS=1 >> meas.log
 meas tran e_high_15 TRIG v(ck) VAL=half TD=4045.0p RISE=1 TARG v(qb_high) VAL=half TD=4045.0p CROSS=1 >> meas.log
 if d_high_15 > tcq
  let tcq = d_high_15
 end
 if e_high_15 > tcq
  let tcq = e_high_15
 end
end
meas tran q_high_16 FIND v(q_high) AT=4525.0p >> meas.log
meas tran vs_high_16 FIND v(vth_high) AT=4335.0p >> meas.log
let vsum = vsum + vs_high_16
let errs = errs + (q_high_16 lt half)
if abs(q_high_16 - q_high_15) > half
 meas tran d_high_16 TRIG v(ck) VAL=half TD=4295.0p RISE=1 TARG v(q_high) VAL=half TD=4295.0p CROSS=1 >> meas.log
 meas tran e_high_16 TRIG v(ck) VAL=half TD=4295.0p RISE=1 TARG v(qb_high) VAL=half TD=4295.0p CROSS=1 >> meas.log
 if d_high_16 > tcq
  let tcq = d_high_16
 end
 if e_high_16 > tcq
  let tcq = e_high_16
 end
end
meas tran q_high_17 FIND v(q_high) AT=4775.0p >> meas.log
meas tran vs_high_17 FIND v(vth_high) AT=4585.0p >> meas.log
let vsum = vsum + vs_high_17
let errs = errs + (q_high_17 lt half)
meas tran q_high_18 FIND v(q_high) AT=5025.0p >> meas.log
meas tran vs_high_18 FIND v(vth_high) AT=4835.0p >> meas.log
let vsum = vsum + vs_high_18
let errs = errs + (q_high_18 gt half)
if abs(q_high_18 - q_high_17) > half
 meas tran d_high_18 TRIG v(ck) VAL=half TD=4795.0p RISE=1 TARG v(q_high) VAL=half TD=4795.0p CROSS=1 >> meas.log
 meas tran e_high_18 TRIG v(ck) VAL=half TD=4795.0p RISE=1 TARG v(qb_high) VAL=half TD=4795.0p CROSS=1 >> meas.log
 if d_high_18 > tcq
  let tcq = d_high_18
 end
 if e_high_18 > tcq
  let tcq = e_high_18
 end
end
meas tran q_high_19 FIND v(q_high) AT=5275.0p >> meas.log
meas tran vs_high_19 FIND v(vth_high) AT=5085.0p >> meas.log
let vsum = vsum + vs_high_19
let errs = errs + (q_high_19 lt half)
if abs(q_high_19 - q_high_18) > half
 meas tran d_high_19 TRIG v(ck) VAL=half TD=5045.0p RISE=1 TARG v(q_high) VAL=half TD=5045.0p CROSS=1 >> meas.log
 meas tran e_high_19 TRIG v(ck) VAL=half TD=5045.0p RISE=1 TARG v(qb_high) VAL=half TD=5045.0p CROSS=1 >> meas.log
 if d_high_19 > tcq
  let tcq = d_high_19
 end
 if e_high_19 > tcq
  let tcq = e_high_19
 end
end
meas tran q_high_20 FIND v(q_high) AT=5525.0p >> meas.log
meas tran vs_high_20 FIND v(vth_high) AT=5335.0p >> meas.log
let vsum = vsum + vs_high_20
let errs = errs + (q_high_20 gt half)
if abs(q_high_20 - q_high_19) > half
 meas tran d_high_20 TRIG v(ck) VAL=half TD=5295.0p RISE=1 TARG v(q_high) VAL=half TD=5295.0p CROSS=1 >> meas.log
 meas tran e_high_20 TRIG v(ck) VAL=half TD=5295.0p RISE=1 TARG v(qb_high) VAL=half TD=5295.0p CROSS=1 >> meas.log
 if d_high_20 > tcq
  let tcq = d_high_20
 end
 if e_high_20 > tcq
  let tcq = e_high_20
 end
end
meas tran q_high_21 FIND v(q_high) AT=5775.0p >> meas.log
meas tran vs_high_21 FIND v(vth_high) AT=5585.0p >> meas.log
let vsum = vsum + vs_high_21
let errs = errs + (q_high_21 gt half)
meas tran q_high_22 FIND v(q_high) AT=6025.0p >> meas.log
meas tran vs_high_22 FIND v(vth_high) AT=5835.0p >> meas.log
let vsum = vsum + vs_high_22
let errs = errs + (q_high_22 lt half)
if abs(q_high_22 - q_high_21) > half
 meas tran d_high_22 TRIG v(ck) VAL=half TD=5795.0p RISE=1 TARG v(q_high) VAL=half TD=5795.0p CROSS=1 >> meas.log
 meas tran e_high_22 TRIG v(ck) VAL=half TD=5795.0p RISE=1 TARG v(qb_high) VAL=half TD=5795.0p CROSS=1 >> meas.log
 if d_high_22 > tcq
  let tcq = d_high_22
 end
 if e_high_22 > tcq
  let tcq = e_high_22
 end
end
meas tran q_high_23 FIND v(q_high) AT=6275.0p >> meas.log
meas tran vs_high_23 FIND v(vth_high) AT=6085.0p >> meas.log
let vsum = vsum + vs_high_23
let errs = errs + (q_high_23 gt half)
if abs(q_high_23 - q_high_22) > half
 meas tran d_high_23 TRIG v(ck) VAL=half TD=6045.0p RISE=1 TARG v(q_high) VAL=half TD=6045.0p CROSS=1 >> meas.log
 meas tran e_high_23 TRIG v(ck) VAL=half TD=6045.0p RISE=1 TARG v(qb_high) VAL=half TD=6045.0p CROSS=1 >> meas.log
 if d_high_23 > tcq
  let tcq = d_high_23
 end
 if e_high_23 > tcq
  let tcq = e_high_23
 end
end
meas tran kpp_high PP v(vth_high) FROM=325.0p TO=6250.0p >> meas.log
meas tran vavg_high AVG v(vth_high) FROM=325.0p TO=6250.0p >> meas.log
let kickback_high_mv = kpp_high*1000
let vth_err_high_mv = (vavg_high - v(vdd)[0]*0.456986)*1000
let vth_dec_err_high_mv = (vsum/24 - v(vdd)[0]*0.456986)*1000
print kickback_high_mv vth_err_high_mv vth_dec_err_high_mv
let kickback_mv = 0
if kickback_low_mv > kickback_mv
 let kickback_mv = kickback_low_mv
end
if kickback_mid_mv > kickback_mv
 let kickback_mv = kickback_mid_mv
end
if kickback_high_mv > kickback_mv
 let kickback_mv = kickback_high_mv
end
meas tran isl AVG i(Vdd_sl) FROM=250.0p TO=6250.0p >> meas.log
let slicer_uw = -isl*v(vdd)[0]*1e6
let decision_errors = errs
let clk_to_q_ps = tcq*1e12
let samples = 72
let t_end_ps = time[length(time)-1]*1e12
print decision_errors samples clk_to_q_ps kickback_mv slicer_uw t_end_ps
if t_end_ps < 6499
 echo "Error: the transient stopped at $&t_end_ps ps before 6500 ps"
end
.endc
.end
