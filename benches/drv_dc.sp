* drv_dc: the driver's tail currents per de-emphasis code, the pad levels and inner nodes of the
* four symbols at codes 0 and 7, and the pre-driver's levels per level code, DC (operating points).
*
* What it runs: six pre-drivers as in analog/tx.sp (two in parallel on each MSB tap, one on each
* LSB tap; level codes lm = 2, ll = 3 unless swept) in front of drv, each pre-driver input pair
* held at CMOS levels by DC sources behind 100 ohm (the s2d's place); iref = 100 uA/res_scale
* into the driver, from vdd_drv; the pad loaded by the back-termination inside drv and 50 ohm
* {50*res_scale} to vss standing for the terminated line (25 ohm in all, as the line presents).
* The driver's supply (vdd_drv: drv and the iref source) and the pre-drivers' supply (vdd_pre)
* are separate sources so that each is read. Tap on the pad: its p input high and n input low at
* the pre-driver (true sense); tap on the dump: the opposite.
*
* Figures:
*   i_TAP_ma_code_k   the current of tap TAP (mm, lm, mp, lp) at de-emphasis code k = 0..7,
*                     read as the pad current 2*i(vline) (the line resistor and the equal
*                     back-termination), with that tap alone steered to the pad (all others to
*                     the dump)
*   i_drv_ma_code_k   the current from vdd_drv (tail units, bias branches and the 0.1 mA of
*                     iref) in the same state with the MSB main tap on the pad
*   pad_a_v .. pad_d_v  pad levels of symbols 0..3 at code 0, each held (post taps the inverted
*                     main bits), and rlm_dc_0db = 6*Smin/(vd - va) on them, Smin half the
*                     smallest of the three steps (as benches/driver_rlm.sp)
*   pre_supply_ma     the supply current of the six pre-drivers (lm = 2, ll = 3), at symbol 0
*   i_drv_ma_sym_S, dump_S_v, tail_mm_S_v, tail_lm_S_v, tail_mp_S_v, tail_lp_S_v
*                     for each held symbol S = a..d at code 0: the current from vdd_drv and the
*                     driver's dump and tail nodes; iref_v and vbp_v, the bias nodes, at symbol 0
*   pad_v_code_7_sym_s, i_drv_ma_code_7_sym_s, tail_TAP_v_code_7_sym_s
*                     the same at code 7 for held symbols s = 0..3 (the post taps carry the
*                     inverted main bits, so a held symbol is not a PAM4 level here)
*   pre_vl_v_code_n, pre_high_v_code_n, pre_tail_v_code_n, pre_inst_ma_code_n
*                     level code n = 0..4 on all six pre-drivers (both main taps on the pad):
*                     the low and high outputs of the LSB main pre-driver (glm_n, glm_p), its
*                     tail node, and the supply current of one pre-driver (vdd_pre over six);
*                     the outputs carry only the driver's switch gates, no DC load
*
* Results at tt (signoff sim CONFIG drv_dc --corner tt --out build/sim/drvdc_tt, 2026-12-19,
* CONFIG a private configuration that includes signoff/ebb_quad.toml and adds this deck as bench
* drv_dc; the driver with 17 tail units a rail), 13 s:
*   code k          0      1      2      3      4      5      6      7
*   i_mm_ma_code_k  7.874  7.474  7.066  6.649  6.225  5.792  5.352  4.905
*   i_lm_ma_code_k  4.034  3.823  3.609  3.391  3.171  2.947  2.720  2.490
*   i_mp_ma_code_k  0.000  0.527  1.027  1.508  1.974  2.424  2.859  3.278
*   i_lp_ma_code_k  0.000  0.266  0.519  0.763  1.000  1.230  1.453  1.669
*   i_drv_ma_code_k 12.131 12.305 12.429 12.514 12.564 12.579 12.560 12.506
*   (i_mp, i_lp at code 0: 0.0005 and 0.0002 mA, leakage.)
*   Symbols at code 0 (a..d): pad 0.0000, 0.1009, 0.1969, 0.2919 V; rlm_dc_0db 0.977;
*   i_drv_ma_sym 11.898, 12.131, 12.131, 11.898; dump 0.2919, 0.1969, 0.1009, 0.0000 V;
*   tail_mm 0.4729, 0.4623, 0.4623, 0.4729 V; tail_lm 0.4633, 0.4449, 0.4449, 0.4633 V;
*   tail_mp 0.1289, 0.1372, 0.1372, 0.1289 V; tail_lp 0.1159, 0.1980, 0.1980, 0.1159 V;
*   iref_v 0.4415, vbp_v 0.3001; pre_supply_ma 6.926.
*   Symbols at code 7 (s = 0..3): pad 0.1232, 0.1436, 0.1637, 0.1841 V; i_drv_ma 12.515,
*   12.517, 12.517, 12.515; tail_mm 0.4203, 0.4191, 0.4191, 0.4203; tail_lm 0.4082, 0.4058,
*   0.4058, 0.4082; tail_mp 0.4567, 0.4578, 0.4578, 0.4567; tail_lp 0.4451, 0.4476, 0.4476,
*   0.4451 V.
*   Pre-driver per level code n = 0..4: pre_vl_v 0.1964, 0.1507, 0.1275, 0.1136, 0.1042;
*   pre_high_v 0.7000, 0.7000, 0.7000, 0.7000, 0.7000; pre_tail_v 0.1468, 0.0995, 0.0754,
*   0.0608, 0.0510; pre_inst_ma 1.007, 1.099, 1.145, 1.173, 1.192.
* At ss and ff (the same command, --corner ss / ff --out build/sim/drvdc_C, 2026-12-19):
*   i_mm_ma_code_0 + i_lm_ma_code_0: 5.961 + 3.083 = 9.04 mA (ss), 10.330 + 5.275 = 15.61 mA
*   (ff); at code 4: 9.58 mA (ss), 16.09 mA (ff) on the four taps; pad levels at code 0
*   0.0002, 0.0926, 0.1789, 0.2638 V (ss) and 0.0000, 0.1055, 0.2066, 0.3071 V (ff); rlm_dc_0db
*   0.967 (ss), 0.982 (ff); vbp_v 0.2632 (ss), 0.3357 (ff).

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include analog/predrv.sp
.include analog/drv.sp

.param vdd=0.7 res_scale=1 cap_scale=1 wire_local=0.15f
.param lmc=2 llc=3 kd=0 iref_a=100u
.param bmm=0 blm=0 bmp=0 blp=0

Vdrv vdd_drv 0 {vdd}
Vpre vdd_pre 0 {vdd}
* pre-driver inputs: CMOS levels behind 100 ohm
Vs_mm_p s_mm_p 0 {vdd*bmm}
Vs_mm_n s_mm_n 0 {vdd*(1-bmm)}
Vs_lm_p s_lm_p 0 {vdd*blm}
Vs_lm_n s_lm_n 0 {vdd*(1-blm)}
Vs_mp_p s_mp_p 0 {vdd*bmp}
Vs_mp_n s_mp_n 0 {vdd*(1-bmp)}
Vs_lp_p s_lp_p 0 {vdd*blp}
Vs_lp_n s_lp_n 0 {vdd*(1-blp)}
Rs_mm_p s_mm_p smm_p 100
Rs_mm_n s_mm_n smm_n 100
Rs_lm_p s_lm_p slm_p 100
Rs_lm_n s_lm_n slm_n 100
Rs_mp_p s_mp_p smp_p 100
Rs_mp_n s_mp_n smp_n 100
Rs_lp_p s_lp_p slp_p 100
Rs_lp_n s_lp_n slp_n 100
* static codes: DC sources of vdd*bit
Vlm0 lm0 0 {vdd*(lmc>0)}
Vlm1 lm1 0 {vdd*(lmc>1)}
Vlm2 lm2 0 {vdd*(lmc>2)}
Vlm3 lm3 0 {vdd*(lmc>3)}
Vll0 ll0 0 {vdd*(llc>0)}
Vll1 ll1 0 {vdd*(llc>1)}
Vll2 ll2 0 {vdd*(llc>2)}
Vll3 ll3 0 {vdd*(llc>3)}
Vd0 d0 0 {vdd*(kd>0)}
Vd1 d1 0 {vdd*(kd>1)}
Vd2 d2 0 {vdd*(kd>2)}
Vd3 d3 0 {vdd*(kd>3)}
Vd4 d4 0 {vdd*(kd>4)}
Vd5 d5 0 {vdd*(kd>5)}
Vd6 d6 0 {vdd*(kd>6)}
* pre-drivers as in analog/tx.sp
Xpre_mm_a smm_p smm_n lm0 lm1 lm2 lm3 gmm_p gmm_n vdd_pre 0 predrv
Xpre_mm_b smm_p smm_n lm0 lm1 lm2 lm3 gmm_p gmm_n vdd_pre 0 predrv
Xpre_lm   slm_p slm_n ll0 ll1 ll2 ll3 glm_p glm_n vdd_pre 0 predrv
Xpre_mp_a smp_p smp_n lm0 lm1 lm2 lm3 gmp_p gmp_n vdd_pre 0 predrv
Xpre_mp_b smp_p smp_n lm0 lm1 lm2 lm3 gmp_p gmp_n vdd_pre 0 predrv
Xpre_lp   slp_p slp_n ll0 ll1 ll2 ll3 glp_p glp_n vdd_pre 0 predrv
Iiref vdd_drv iref {iref_a/res_scale}
Xdrv gmm_p gmm_n glm_p glm_n gmp_p gmp_n glp_p glp_n d0 d1 d2 d3 d4 d5 d6 iref pad vdd_drv 0 drv
Rline pad padm {50*res_scale}
Vline padm 0 0

.control
foreach k 0 1 2 3 4 5 6 7
  alterparam kd=$k
  alterparam bmm=1
  alterparam blm=0
  alterparam bmp=0
  alterparam blp=0
  reset
  op
  let i = 2*i(vline)*1000
  echo i_mm_ma_code_$k = $&i
  let idrv = -i(vdrv)*1000
  echo i_drv_ma_code_$k = $&idrv
  alterparam bmm=0
  alterparam blm=1
  reset
  op
  let i = 2*i(vline)*1000
  echo i_lm_ma_code_$k = $&i
  alterparam blm=0
  alterparam bmp=1
  reset
  op
  let i = 2*i(vline)*1000
  echo i_mp_ma_code_$k = $&i
  alterparam bmp=0
  alterparam blp=1
  reset
  op
  let i = 2*i(vline)*1000
  echo i_lp_ma_code_$k = $&i
end
* the four symbols at code 0, held: post taps carry the inverted main bits
alterparam kd=0
alterparam bmm=0
alterparam blm=0
alterparam bmp=1
alterparam blp=1
reset
op
let va = v(pad)
echo pad_a_v = $&va
set sa = $&va
let ipre = -i(vpre)*1000
echo pre_supply_ma = $&ipre
let x = v(iref)
echo iref_v = $&x
let x = v(xdrv.vbp)
echo vbp_v = $&x
let x = -i(vdrv)*1000
echo i_drv_ma_sym_a = $&x
let x = v(xdrv.dump)
echo dump_a_v = $&x
let x = v(xdrv.tail_mm)
echo tail_mm_a_v = $&x
let x = v(xdrv.tail_lm)
echo tail_lm_a_v = $&x
let x = v(xdrv.tail_mp)
echo tail_mp_a_v = $&x
let x = v(xdrv.tail_lp)
echo tail_lp_a_v = $&x
alterparam blm=1
alterparam blp=0
reset
op
let vb = v(pad)
echo pad_b_v = $&vb
set sb = $&vb
let x = -i(vdrv)*1000
echo i_drv_ma_sym_b = $&x
let x = v(xdrv.dump)
echo dump_b_v = $&x
let x = v(xdrv.tail_mm)
echo tail_mm_b_v = $&x
let x = v(xdrv.tail_lm)
echo tail_lm_b_v = $&x
let x = v(xdrv.tail_mp)
echo tail_mp_b_v = $&x
let x = v(xdrv.tail_lp)
echo tail_lp_b_v = $&x
alterparam bmm=1
alterparam bmp=0
alterparam blm=0
alterparam blp=1
reset
op
let vc = v(pad)
echo pad_c_v = $&vc
set sc = $&vc
let x = -i(vdrv)*1000
echo i_drv_ma_sym_c = $&x
let x = v(xdrv.dump)
echo dump_c_v = $&x
let x = v(xdrv.tail_mm)
echo tail_mm_c_v = $&x
let x = v(xdrv.tail_lm)
echo tail_lm_c_v = $&x
let x = v(xdrv.tail_mp)
echo tail_mp_c_v = $&x
let x = v(xdrv.tail_lp)
echo tail_lp_c_v = $&x
alterparam blm=1
alterparam blp=0
reset
op
let vd = v(pad)
echo pad_d_v = $&vd
let x = -i(vdrv)*1000
echo i_drv_ma_sym_d = $&x
let x = v(xdrv.dump)
echo dump_d_v = $&x
let x = v(xdrv.tail_mm)
echo tail_mm_d_v = $&x
let x = v(xdrv.tail_lm)
echo tail_lm_d_v = $&x
let x = v(xdrv.tail_mp)
echo tail_mp_d_v = $&x
let x = v(xdrv.tail_lp)
echo tail_lp_d_v = $&x
let va = $sa
let vb = $sb
let vc = $sc
let smin = vb - va
if vc - vb lt smin
  let smin = vc - vb
end
if vd - vc lt smin
  let smin = vd - vc
end
let rlm = 3*smin/(vd - va)
echo rlm_dc_0db = $&rlm
* the four symbols at code 7, held: symbol s has MSB bit floor(s/2) and LSB bit s mod 2 on the
* main taps, their inverse on the post taps
alterparam kd=7
foreach s 0 1 2 3
  let m = floor($s/2)
  let l = $s - 2*m
  let mi = 1 - m
  let li = 1 - l
  alterparam bmm=$&m
  alterparam blm=$&l
  alterparam bmp=$&mi
  alterparam blp=$&li
  reset
  op
  let x = v(pad)
  echo pad_v_code_7_sym_$s = $&x
  let x = -i(vdrv)*1000
  echo i_drv_ma_code_7_sym_$s = $&x
  let x = v(xdrv.tail_mm)
  echo tail_mm_v_code_7_sym_$s = $&x
  let x = v(xdrv.tail_lm)
  echo tail_lm_v_code_7_sym_$s = $&x
  let x = v(xdrv.tail_mp)
  echo tail_mp_v_code_7_sym_$s = $&x
  let x = v(xdrv.tail_lp)
  echo tail_lp_v_code_7_sym_$s = $&x
end
* the pre-drivers' levels per level code, both main taps on the pad, code 0
alterparam kd=0
alterparam bmm=1
alterparam blm=1
alterparam bmp=0
alterparam blp=0
foreach n 0 1 2 3 4
  alterparam lmc=$n
  alterparam llc=$n
  reset
  op
  let x = v(glm_n)
  echo pre_vl_v_code_$n = $&x
  let x = v(glm_p)
  echo pre_high_v_code_$n = $&x
  let x = v(xpre_lm.tail)
  echo pre_tail_v_code_$n = $&x
  let x = -i(vpre)*1000/6
  echo pre_inst_ma_code_$n = $&x
end
.endc
.end
