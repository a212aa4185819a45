* driver: bench `driver`, the transmit path (mux4, s2d, predrv, drv of analog/tx.sp) at the
* driver pad, at de-emphasis codes 0 and 7 (the two that its rows read), each code on two loads:
* the reference load, which the rows read, and the channel, whose figures are reported beside
* them. With kd_all = 1 (`make driver-sweep CORNER=C`: `signoff sim ... driver --at kd_all=1`)
* every code 0 to 7 on both loads, whose figures are recorded in "Runs behind the figures" and
* the datasheet.
*
* How the rows are read, and why. The form: 20*log10 of the first UI's step from the settled low
* over the settled swing of a full-scale step (Measurement, below), the form that "ebb-quad:
* blocks and ports", "Benches" states. It is not the field's ratio of the transition swing to the
* non-transition swing, which reads higher at every code from 1 up: with ideal tail units at code
* k of 17 on the post tap this form gives (17 - k)/(17 - 2k) and that ratio 17/(17 - 2k). The
* load: the field reads a transmitter's de-emphasis at its pins into its reference load, not into
* a particular channel, whose near end reshapes the first UI (the project's notes, "Known on this
* machine", "Definitions the field uses"). So deemph_off and
* deemph_max are read at the driver pad into 50 ohm to vss with the pad's 200 fF
* {200f*cap_scale}, the driver's own 50 ohm {50*res_scale} back-termination beside it (25 ohm
* in all at tt). The 50 ohm is the test load's, fixed at every corner (no on-die resistor, so no
* res_scale); the 200 fF is the pad's and ESD's, on die, as channel/channel.sp puts it at each
* pad. The driver is the IP's transistors, driven through real sources (below); no ideal source
* stands between its blocks or in place of its load. Into the channel the same code reads lower
* by the channel's near end: the controller package's 45 ohm for the first UI, the line's DC
* resistance and the far end's 50 ohm {50*res_scale} once settled ("Design failures met",
* Driver); those figures are printed with names of their own (deemph_off_channel_db, ...).
*
* What it runs: analog/tx.sp driven as the lane drives it: four 2 GHz quarter-rate clocks
* (0..vdd trapezoids, 25 ps edges, behind 100 ohm), sixteen 2 GBd streams through kit cells
* BUFx4_ASAP7_75t_R (each from a trapezoid of 25 ps edges behind 100 ohm), d_i changing 250 ps
* before its window, the post rails the inverted copy of the main rails one UI late.
* iref = 100 uA/res_scale into the driver. Level codes lm = 2, ll = 3 (the hand-set codes; see
* benches/driver_rlm.sp). Two loads on the pad, chosen by the parameter ld; `.if` builds only
* the chosen one, so the reference load's run carries none of the channel's 5,500 equations:
*   ld = 0  the reference load: Rref 50 ohm and Cref 200 fF {200f*cap_scale}, pad to vss
*   ld = 1  channel/channel.sp (packages, 50 mm board, 200 fF at each end); the DRAM end
*           terminated by 50 ohm {50*res_scale} to vss, the quiet neighbour's two ends by 50 ohm
*           {50*res_scale} each
* The de-emphasis code kd (DC sources of vdd*bit on d0..d6) and the load are set by a .control
* loop of alterparam and reset, one operating point and transient per code and load, each from
* the same start: a figure does not depend on which runs came before it (codes 0 and 7 of the
* sweep, DE11, are those of the two-code run DE8 to the last digit printed).
*
* Start: the supplies and code bits are at their levels from t = 0 and each transient starts
* from ngspice's transient operating point (optran: the circuit from 0 V with every source held
* at its t = 0 value, the clocks in the phase they have at t = 0; 4.7 ns at a step of 50 ps),
* since the Newton operating point of the path fails (gmin and source stepping). The clocks run
* in their steady state from t = 0 (no edge within 50 ps of it). The 4.7 ns of the operating
* point and the 0.31 ns before the step's window add up to 5.0 ns, as in the decks before
* (4.2 + 0.81 ns until 2026-12-20): the channel's code-7 low level still creeps at 5 ns by about
* 0.3 mV/ns (the slowest of its skin-effect branches, "Design failures met", Driver), so the
* channel's figures of this form differ from the former deck's by up to 0.02 dB (code 7 at ss:
* 7.144 against 7.12455, its low level 0.25 mV higher); into the reference load the code-7 low
* level is that of the former timing within 0.03 mV (DE8 against DE4).
*
* Pattern: symbol 0 from t = 0, then symbol 3 (both rails; its first window at the serialiser
* opens at 312.5 ps, one clock period earlier than in the deck before) to the end of the run.
* Each transient is a tran command of the control section, steps of 4 ps at most (2 ps moved no
* figure by more than 0.001 dB at tt: runs DE1 .. DE4): the reference load's 1.375 ns (8 UI of
* symbol 3 at the pad), the channel's 2.375 ns (16 UI, as before: its pad still rings from the
* line's round trip, about 7 UI, 8 to 12 UI after the edge, and read over those UI the
* channel's figures moved by up to 0.19 dB, trial runs DE6, DE7).
* Measurement at the driver pad, per code k, on each load:
*   vlo    mean of v(pad) over 162.5..362.5 ps (settled symbol 0, before the step reaches the pad)
*   vhi    mean of v(pad) over the last 4 UI of the run: 912.5..1,362.5 ps on the reference
*          load (4.1 to 7.7 UI after the pad's edge), 1,912.5..2,362.5 ps on the channel (12.1 to
*          15.7 UI after it)
*   tc     the pad's rising crossing of (vlo + vhi)/2 after 187.5 ps
*   vfirst v(pad) at tc + UI/2, the middle of the first UI after the step
*   de-emphasis = 20*log10((vfirst - vlo)/(vhi - vlo)): the first UI's swing over the settled
*   swing of a full-scale step ("ebb-quad: blocks and ports", "Benches")
* Figures, the reference load (the rows'): deemph_off_db (code 0), deemph_max_db (code 7), and per
* code deemph_db_code_k, pad_low_v_code_k, pad_high_v_code_k, pad_first_v_code_k. The channel
* (reported): deemph_off_channel_db, deemph_max_channel_db, deemph_channel_db_code_k,
* pad_low_channel_v_code_k, pad_high_channel_v_code_k, pad_first_channel_v_code_k. A transient
* that stops short of its end time prints an error line, which voids the run; so does an
* operating point that fails (no transient, no time vector).
*
* Results (signoff sim signoff/ebb_quad.toml driver --corner C --out build/sim/DE_C, 2026-12-20:
* runs DE8 tt, DE9 ss, DE10 ff), codes 0 and 7: de-emphasis (dB), then the pad levels
* low / high / first UI (V):
*                reference load (the rows)                    channel (reported)
*   tt  code 0 -0.0911083 1.98e-05  0.29191 0.28886       -0.95851  9.65e-06  0.31029 0.27787
*       code 7  9.27402   0.12321   0.18415 0.30045        8.4582   0.13001   0.19406 0.2996
*   ss  code 0 -0.0975775 0.000218  0.24156 0.23887       -1.6013   0.000240  0.27545 0.22912
*       code 7  8.77719   0.10201   0.15659 0.25195        7.144    0.11704   0.1796  0.25944
*   ff  code 0 -0.0327117 1.68e-05  0.33835 0.33708       -0.23578  4.34e-06  0.33408 0.32513
*       code 7  9.36562   0.1433    0.21219 0.3458         9.4004   0.13783   0.20422 0.33378
* deemph_off and deemph_max are met at every corner. Into the channel the near end takes 0.87 dB
* (tt), 1.50 dB (ss) and 0.20 dB (ff) from code 0. The former deck read the rows into the channel
* (-0.958947 / 8.46744, -1.60172 / 7.12455, -0.236378 / 9.4159 dB at tt / ss / ff, runs C3D17 ..
* C3D19, "Runs behind the figures"); its channel figures are this deck's within 0.02 dB.
* The sweep of every code at tt (`make driver-sweep CORNER=tt`, run DE11), codes 0 .. 7:
*   reference load  -0.0911083 0.591407 1.27561 2.10346 3.13933 4.49222 6.37292 9.27402 dB
*   channel         -0.958508 -0.29317 0.386333 1.21227 2.24994 3.6106 5.51026 8.45824 dB
* (codes 0 and 7 those of DE8 to the digit; the channel's within 0.01 dB of C3D22's).
*
* Cost, codes 0 and 7 on both loads: 90.5 / 87.5 / 87.7 CPU-seconds at tt / ss / ff (DE8 ..
* DE10, load average 13 to 21), of which the channel's two runs take about three quarters (32 to
* 42 s of analysis time each, about 1,290 of their 3,300 to 3,550 iterations in the operating
* point) and the reference load's two about 11 to 13 s each (1,214 equations against the
* channel's 6,705). Side by side at tt with the former deck (load 19 to 22): 91.5 against 114.8
* CPU-seconds (DE13, DE12), 20 % less; the sweep of every code 331.4 CPU-seconds (DE11, against
* 368.3 for C3D22).

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include /opt/pdk/asap7/netlist/asap7sc7p5t_28_R.sp
.include analog/mux4.sp
.include analog/s2d.sp
.include analog/predrv.sp
.include analog/drv.sp
.include analog/tx.sp
.include channel/channel.sp

.param vdd=0.7 res_scale=1 cap_scale=1 wire_local=0.15f wire_clk=1f
.param lmc=2 llc=3 kd=0 iref_a=100u
* ld: the load on the pad, 0 the reference load (the rows'), 1 the channel (set per run below)
.param ld=0
* kd_all = 1 runs every de-emphasis code 0..7 (make driver-sweep); 0, the bench's default, runs
* codes 0 and 7, the two that its rows read
.param kd_all=0
.csparam kd_all={kd_all}

* supplies: the IP's two domains and the bench's own kit cells, at vdd from t = 0 (each
* transient starts from the transient operating point, optran in the control section)
Vser vdd_ser 0 {vdd}
Vdrv vdd_drv 0 {vdd}
Vbench vdd_bench 0 {vdd}
* ground: node 0 itself; with a net vss tied to 0 by a 0 V source the kit cells that signoff
* converts (BUFx4_ASAP7_75t_R) gave a singular operating point
* quarter-rate clocks: 0..vdd trapezoids, 25 ps edges, behind 100 ohm, period 500 ps, in their
* steady state from t = 0: ck0 rises through vdd/2 at 312.5 ps (+ n*500 ps), ck90, ck180, ck270
* 125, 250, 375 ps later; at t = 0 ck0 and ck90 are high, ck180 and ck270 low
Vs_ck0 s_ck0 0 pulse({vdd} 0 50p 25p 25p 225p 500p)
Rs_ck0 s_ck0 ck0 100
Vs_ck90 s_ck90 0 pulse({vdd} 0 175p 25p 25p 225p 500p)
Rs_ck90 s_ck90 ck90 100
Vs_ck180 s_ck180 0 pulse(0 {vdd} 50p 25p 25p 225p 500p)
Rs_ck180 s_ck180 ck180 100
Vs_ck270 s_ck270 0 pulse(0 {vdd} 175p 25p 25p 225p 500p)
Rs_ck270 s_ck270 ck270 100
* the sixteen 2 GBd streams (the logic's 8:4 stage): trapezoids of 25 ps edges behind
* 100 ohm into kit cells BUFx4_ASAP7_75t_R; d_i changes 250 ps before its window opens;
* post rails: the inverted copy of their main rail one UI late; symbol 0 until the window at
* 312.5 ps, symbol 3 from it to the end of every run
Vs_dm0 s_dm0 0 pwl(
+ 0p 0 50p 0 75p {vdd} )
Rs_dm0 s_dm0 a_dm0 100
Xbuf_dm0 0 vdd_bench a_dm0 dm0 BUFx4_ASAP7_75t_R
Vs_dm1 s_dm1 0 pwl(
+ 0p 0 175p 0 200p {vdd} )
Rs_dm1 s_dm1 a_dm1 100
Xbuf_dm1 0 vdd_bench a_dm1 dm1 BUFx4_ASAP7_75t_R
Vs_dm2 s_dm2 0 pwl(
+ 0p 0 300p 0 325p {vdd} )
Rs_dm2 s_dm2 a_dm2 100
Xbuf_dm2 0 vdd_bench a_dm2 dm2 BUFx4_ASAP7_75t_R
Vs_dm3 s_dm3 0 pwl(
+ 0p 0 425p 0 450p {vdd} )
Rs_dm3 s_dm3 a_dm3 100
Xbuf_dm3 0 vdd_bench a_dm3 dm3 BUFx4_ASAP7_75t_R
Vs_dl0 s_dl0 0 pwl(
+ 0p 0 50p 0 75p {vdd} )
Rs_dl0 s_dl0 a_dl0 100
Xbuf_dl0 0 vdd_bench a_dl0 dl0 BUFx4_ASAP7_75t_R
Vs_dl1 s_dl1 0 pwl(
+ 0p 0 175p 0 200p {vdd} )
Rs_dl1 s_dl1 a_dl1 100
Xbuf_dl1 0 vdd_bench a_dl1 dl1 BUFx4_ASAP7_75t_R
Vs_dl2 s_dl2 0 pwl(
+ 0p 0 300p 0 325p {vdd} )
Rs_dl2 s_dl2 a_dl2 100
Xbuf_dl2 0 vdd_bench a_dl2 dl2 BUFx4_ASAP7_75t_R
Vs_dl3 s_dl3 0 pwl(
+ 0p 0 425p 0 450p {vdd} )
Rs_dl3 s_dl3 a_dl3 100
Xbuf_dl3 0 vdd_bench a_dl3 dl3 BUFx4_ASAP7_75t_R
Vs_pm0 s_pm0 0 pwl(
+ 0p {vdd} 550p {vdd} 575p 0 )
Rs_pm0 s_pm0 a_pm0 100
Xbuf_pm0 0 vdd_bench a_pm0 pm0 BUFx4_ASAP7_75t_R
Vs_pm1 s_pm1 0 pwl(
+ 0p {vdd} 175p {vdd} 200p 0 )
Rs_pm1 s_pm1 a_pm1 100
Xbuf_pm1 0 vdd_bench a_pm1 pm1 BUFx4_ASAP7_75t_R
Vs_pm2 s_pm2 0 pwl(
+ 0p {vdd} 300p {vdd} 325p 0 )
Rs_pm2 s_pm2 a_pm2 100
Xbuf_pm2 0 vdd_bench a_pm2 pm2 BUFx4_ASAP7_75t_R
Vs_pm3 s_pm3 0 pwl(
+ 0p {vdd} 425p {vdd} 450p 0 )
Rs_pm3 s_pm3 a_pm3 100
Xbuf_pm3 0 vdd_bench a_pm3 pm3 BUFx4_ASAP7_75t_R
Vs_pl0 s_pl0 0 pwl(
+ 0p {vdd} 550p {vdd} 575p 0 )
Rs_pl0 s_pl0 a_pl0 100
Xbuf_pl0 0 vdd_bench a_pl0 pl0 BUFx4_ASAP7_75t_R
Vs_pl1 s_pl1 0 pwl(
+ 0p {vdd} 175p {vdd} 200p 0 )
Rs_pl1 s_pl1 a_pl1 100
Xbuf_pl1 0 vdd_bench a_pl1 pl1 BUFx4_ASAP7_75t_R
Vs_pl2 s_pl2 0 pwl(
+ 0p {vdd} 300p {vdd} 325p 0 )
Rs_pl2 s_pl2 a_pl2 100
Xbuf_pl2 0 vdd_bench a_pl2 pl2 BUFx4_ASAP7_75t_R
Vs_pl3 s_pl3 0 pwl(
+ 0p {vdd} 425p {vdd} 450p 0 )
Rs_pl3 s_pl3 a_pl3 100
Xbuf_pl3 0 vdd_bench a_pl3 pl3 BUFx4_ASAP7_75t_R
* static codes: DC sources of vdd*bit (thermometer codes lmc, llc and kd)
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
* reference current into the driver's iref: a voltage over an on-die resistor of the
* terminations' kind, so I = 100 uA/res_scale
Iiref vdd_drv iref {iref_a/res_scale}
* the transmitter into one of two loads, chosen by ld (alterparam and reset in the control
* section; .if builds only the chosen one, so the reference load's run carries no channel):
*   ld = 0  the reference load of the de-emphasis rows: 50 ohm to vss (fixed, the test load's,
*           not an on-die resistor) and the pad's 200 fF {200f*cap_scale}, beside the driver's own
*           50 ohm {50*res_scale} back-termination: 25 ohm in all at tt
*   ld = 1  the channel (channel/channel.sp, its own 200 fF pads), the DRAM end terminated by
*           50 ohm {50*res_scale} to vss, the quiet neighbour's two ends by 50 ohm each
Xtx dm0 dm1 dm2 dm3 dl0 dl1 dl2 dl3 pm0 pm1 pm2 pm3 pl0 pl1 pl2 pl3 ck0 ck90 ck180 ck270
+ lm0 lm1 lm2 lm3 ll0 ll1 ll2 ll3 d0 d1 d2 d3 d4 d5 d6 iref pad vdd_ser vdd_drv 0 tx
.if (ld == 0)
Rref pad 0 50
Cref pad 0 {200f*cap_scale}
.else
Xch pad pad_rx na nb 0 channel
Rfar pad_rx 0 {50*res_scale}
Rna na 0 {50*res_scale}
Rnb nb 0 {50*res_scale}
.endif

* KLU: a large transient. Each run's transient is a tran command of the control section (the
* reference load's 1.375 ns, the channel's 2.375 ns, steps of 4 ps at most); the deck has no .tran
.options klu
.control
if kd_all > 0
  set codes = ( 0 1 2 3 4 5 6 7 )
else
  set codes = ( 0 7 )
end
foreach k $codes
 foreach l 0 1
  alterparam kd=$k
  alterparam ld=$l
  reset
* the operating point: a transient of the circuit with its sources held, 4.7 ns (see the header)
  optran 0 0 0 50p 4.7n 0
  if $l = 0
    tran 1p 1375p 0 4p
    let tstop = 1.375e-09
    let hfrom = 912.5e-12
    let hto = 1362.5e-12
  else
    tran 1p 2375p 0 4p
    let tstop = 2.375e-09
    let hfrom = 1912.5e-12
    let hto = 2362.5e-12
  end
  rusage all
  let tend = time[length(time)-1]
  if tend < tstop*0.999
    echo Error: the transient of code $k on load $l stopped at $&tend s
  end
  meas tran vlo avg v(pad) from=162.5p to=362.5p
  meas tran vhi avg v(pad) from=hfrom to=hto
  let vmid = (vlo + vhi)/2
  meas tran tc when v(pad)=vmid rise=1 td=187.5p
  let tf = tc + 62.5p
  meas tran vfirst find v(pad) at=tf
  let db = 20*log10((vfirst - vlo)/(vhi - vlo))
  if $l = 0
    echo deemph_db_code_$k = $&db
    echo pad_low_v_code_$k = $&vlo
    echo pad_high_v_code_$k = $&vhi
    echo pad_first_v_code_$k = $&vfirst
    if $k = 0
      set offdb = $&db
    end
    if $k = 7
      set maxdb = $&db
    end
  else
    echo deemph_channel_db_code_$k = $&db
    echo pad_low_channel_v_code_$k = $&vlo
    echo pad_high_channel_v_code_$k = $&vhi
    echo pad_first_channel_v_code_$k = $&vfirst
    if $k = 0
      set offchdb = $&db
    end
    if $k = 7
      set maxchdb = $&db
    end
  end
  destroy all
 end
end
echo deemph_off_db = $offdb
echo deemph_max_db = $maxdb
echo deemph_off_channel_db = $offchdb
echo deemph_max_channel_db = $maxchdb
.endc
.end
