* drv_step: the transmit path of benches/driver.sp into an ideal load and into the channel, to
* tell the driver's own step from the channel's near end; probes the driver's tail bias vbp and
* its tail nodes.
*
* What it runs: the stimulus of benches/driver.sp (analog/tx.sp through its real serialisers,
* s2d and pre-drivers; four 2 GHz clocks and sixteen 2 GBd streams through kit cells
* BUFx4_ASAP7_75t_R, 25 ps edges behind 100 ohm; level codes lm = 2, ll = 3; iref =
* 100 uA/res_scale). Pattern: symbol 0 for 36 UI, symbol 3 for 16 UI, then symbol 0 (the step
* leaves the serialiser at 5.0 ns). Two loads on the pad, chosen by the parameter ld:
*   ld = 0  the ideal load: 50 ohm {50*res_scale} and 200 fF {200f*cap_scale} to vss, the
*           terminated line and the pad capacitance of the channel; with the driver's own 50 ohm
*           back-termination, an ideal 25 ohm and its 200 fF. No channel.
*   ld = 1  channel/channel.sp as benches/driver.sp loads the pad (its own 200 fF pads, the DRAM
*           end's 50 ohm, the neighbour's ends 50 ohm each).
* The load not chosen hangs behind 1 Gohm. De-emphasis codes 0 and 7 on each load, one transient
* each (alterparam and reset), 7.1 ns, steps of 2 ps at most.
* Measurement at the pad, per code k and load l (as benches/driver.sp): vlo (mean over
* 4.35..5.05 ns), vhi (mean over 6.6..7.05 ns), tc (the rising crossing of their middle), vfirst
* (v(pad) at tc + UI/2) and deemph_db_code_k_load_l = 20*log10((vfirst - vlo)/(vhi - vlo)); the
* pad at tc + 0.25, 0.5 and 1.0 ns (pad_t250_v_..., pad_t500_v_..., pad_t1000_v_...). The
* driver's bias vbp: its mean over 4.35..5.05 ns (vbp_lo_v), its value at tc + UI/2
* (vbp_first_v), its extremes over the 0.5 ns after tc (vbp_min_v, vbp_max_v) and its mean over
* 6.6..7.05 ns (vbp_hi_v); the tail nodes tail_mm and tail_mp at the same times (lo, first, hi).
* Each transient writes its waveforms (pad, pad_rx, vbp, the four tails, dump, the MSB main
* pre-driver's outputs, iref) to step_code_k_load_l.txt in the run folder (wrdata), for plots by
* hand; none is committed. A transient that stops short of its end time prints an error line,
* which voids the run.
*
* Run: signoff sim CONFIG drv_step --corner C, CONFIG a private configuration that includes
* signoff/ebb_quad.toml and adds [[bench]] name = "drv_step", deck = "benches/drv_step.sp".
* Results: "Runs behind the figures", Driver attempts. At tt, 5.5 min of one core in all (1.2 min a
* transient on the ideal load, 1.4 min on the channel).

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include /opt/pdk/asap7/netlist/asap7sc7p5t_28_R.sp
.include analog/mux4.sp
.include analog/s2d.sp
.include analog/predrv.sp
.include analog/drv.sp
.include analog/tx.sp
.include channel/channel.sp

.param vdd=0.7 res_scale=1 cap_scale=1 wire_local=0.15f wire_clk=1f
.param lmc=2 llc=3 kd=0 iref_a=100u ld=0

* supplies: the IP's two domains and the bench's own kit cells
* the supplies and code bits rise from 0 V over 200 ps and the transient starts from all nodes
* at 0 V (uic): the operating point of the path failed (gmin and source stepping)
Vser vdd_ser 0 PWL(0 0 200p {vdd})
Vdrv vdd_drv 0 PWL(0 0 200p {vdd})
Vbench vdd_bench 0 PWL(0 0 200p {vdd})
* ground: node 0 itself; with a net vss tied to 0 by a 0 V source the kit cells that signoff
* converts (BUFx4_ASAP7_75t_R) gave a singular operating point
* quarter-rate clocks: 0..vdd trapezoids, 25 ps edges, behind 100 ohm; ck0 rises through
* vdd/2 at 500 ps, the others 125, 250, 375 ps later (period 500 ps)
Vs_ck0 s_ck0 0 pulse(0 {vdd} 487.5p 25p 25p 225p 500p)
Rs_ck0 s_ck0 ck0 100
Vs_ck90 s_ck90 0 pulse(0 {vdd} 612.5p 25p 25p 225p 500p)
Rs_ck90 s_ck90 ck90 100
Vs_ck180 s_ck180 0 pulse(0 {vdd} 737.5p 25p 25p 225p 500p)
Rs_ck180 s_ck180 ck180 100
Vs_ck270 s_ck270 0 pulse(0 {vdd} 862.5p 25p 25p 225p 500p)
Rs_ck270 s_ck270 ck270 100
* the sixteen 2 GBd streams (the logic's 8:4 stage): trapezoids of 25 ps edges behind
* 100 ohm into kit cells BUFx4_ASAP7_75t_R; d_i changes 250 ps before its window opens;
* post rails: the inverted copy of their main rail one UI late
Vs_dm0 s_dm0 0 pwl(
+ 0p 0 4737.5p 0 4762.5p {vdd} 6737.5p {vdd} 6762.5p 0 )
Rs_dm0 s_dm0 a_dm0 100
Xbuf_dm0 0 vdd_bench a_dm0 dm0 BUFx4_ASAP7_75t_R
Vs_dm1 s_dm1 0 pwl(
+ 0p 0 4862.5p 0 4887.5p {vdd} 6862.5p {vdd} 6887.5p 0 )
Rs_dm1 s_dm1 a_dm1 100
Xbuf_dm1 0 vdd_bench a_dm1 dm1 BUFx4_ASAP7_75t_R
Vs_dm2 s_dm2 0 pwl(
+ 0p 0 4987.5p 0 5012.5p {vdd} 6987.5p {vdd} 7012.5p 0 )
Rs_dm2 s_dm2 a_dm2 100
Xbuf_dm2 0 vdd_bench a_dm2 dm2 BUFx4_ASAP7_75t_R
Vs_dm3 s_dm3 0 pwl(
+ 0p 0 5112.5p 0 5137.5p {vdd} 7112.5p {vdd} 7137.5p 0 )
Rs_dm3 s_dm3 a_dm3 100
Xbuf_dm3 0 vdd_bench a_dm3 dm3 BUFx4_ASAP7_75t_R
Vs_dl0 s_dl0 0 pwl(
+ 0p 0 4737.5p 0 4762.5p {vdd} 6737.5p {vdd} 6762.5p 0 )
Rs_dl0 s_dl0 a_dl0 100
Xbuf_dl0 0 vdd_bench a_dl0 dl0 BUFx4_ASAP7_75t_R
Vs_dl1 s_dl1 0 pwl(
+ 0p 0 4862.5p 0 4887.5p {vdd} 6862.5p {vdd} 6887.5p 0 )
Rs_dl1 s_dl1 a_dl1 100
Xbuf_dl1 0 vdd_bench a_dl1 dl1 BUFx4_ASAP7_75t_R
Vs_dl2 s_dl2 0 pwl(
+ 0p 0 4987.5p 0 5012.5p {vdd} 6987.5p {vdd} 7012.5p 0 )
Rs_dl2 s_dl2 a_dl2 100
Xbuf_dl2 0 vdd_bench a_dl2 dl2 BUFx4_ASAP7_75t_R
Vs_dl3 s_dl3 0 pwl(
+ 0p 0 5112.5p 0 5137.5p {vdd} 7112.5p {vdd} 7137.5p 0 )
Rs_dl3 s_dl3 a_dl3 100
Xbuf_dl3 0 vdd_bench a_dl3 dl3 BUFx4_ASAP7_75t_R
Vs_pm0 s_pm0 0 pwl(
+ 0p {vdd} 5237.5p {vdd} 5262.5p 0 )
Rs_pm0 s_pm0 a_pm0 100
Xbuf_pm0 0 vdd_bench a_pm0 pm0 BUFx4_ASAP7_75t_R
Vs_pm1 s_pm1 0 pwl(
+ 0p {vdd} 4862.5p {vdd} 4887.5p 0 6862.5p 0 6887.5p {vdd} )
Rs_pm1 s_pm1 a_pm1 100
Xbuf_pm1 0 vdd_bench a_pm1 pm1 BUFx4_ASAP7_75t_R
Vs_pm2 s_pm2 0 pwl(
+ 0p {vdd} 4987.5p {vdd} 5012.5p 0 6987.5p 0 7012.5p {vdd} )
Rs_pm2 s_pm2 a_pm2 100
Xbuf_pm2 0 vdd_bench a_pm2 pm2 BUFx4_ASAP7_75t_R
Vs_pm3 s_pm3 0 pwl(
+ 0p {vdd} 5112.5p {vdd} 5137.5p 0 7112.5p 0 7137.5p {vdd} )
Rs_pm3 s_pm3 a_pm3 100
Xbuf_pm3 0 vdd_bench a_pm3 pm3 BUFx4_ASAP7_75t_R
Vs_pl0 s_pl0 0 pwl(
+ 0p {vdd} 5237.5p {vdd} 5262.5p 0 )
Rs_pl0 s_pl0 a_pl0 100
Xbuf_pl0 0 vdd_bench a_pl0 pl0 BUFx4_ASAP7_75t_R
Vs_pl1 s_pl1 0 pwl(
+ 0p {vdd} 4862.5p {vdd} 4887.5p 0 6862.5p 0 6887.5p {vdd} )
Rs_pl1 s_pl1 a_pl1 100
Xbuf_pl1 0 vdd_bench a_pl1 pl1 BUFx4_ASAP7_75t_R
Vs_pl2 s_pl2 0 pwl(
+ 0p {vdd} 4987.5p {vdd} 5012.5p 0 6987.5p 0 7012.5p {vdd} )
Rs_pl2 s_pl2 a_pl2 100
Xbuf_pl2 0 vdd_bench a_pl2 pl2 BUFx4_ASAP7_75t_R
Vs_pl3 s_pl3 0 pwl(
+ 0p {vdd} 5112.5p {vdd} 5137.5p 0 7112.5p 0 7137.5p {vdd} )
Rs_pl3 s_pl3 a_pl3 100
Xbuf_pl3 0 vdd_bench a_pl3 pl3 BUFx4_ASAP7_75t_R
* static codes: DC sources of vdd*bit (thermometer codes lmc, llc and kd)
Vlm0 lm0 0 PWL(0 0 200p {vdd*(lmc>0)})
Vlm1 lm1 0 PWL(0 0 200p {vdd*(lmc>1)})
Vlm2 lm2 0 PWL(0 0 200p {vdd*(lmc>2)})
Vlm3 lm3 0 PWL(0 0 200p {vdd*(lmc>3)})
Vll0 ll0 0 PWL(0 0 200p {vdd*(llc>0)})
Vll1 ll1 0 PWL(0 0 200p {vdd*(llc>1)})
Vll2 ll2 0 PWL(0 0 200p {vdd*(llc>2)})
Vll3 ll3 0 PWL(0 0 200p {vdd*(llc>3)})
Vd0 d0 0 PWL(0 0 200p {vdd*(kd>0)})
Vd1 d1 0 PWL(0 0 200p {vdd*(kd>1)})
Vd2 d2 0 PWL(0 0 200p {vdd*(kd>2)})
Vd3 d3 0 PWL(0 0 200p {vdd*(kd>3)})
Vd4 d4 0 PWL(0 0 200p {vdd*(kd>4)})
Vd5 d5 0 PWL(0 0 200p {vdd*(kd>5)})
Vd6 d6 0 PWL(0 0 200p {vdd*(kd>6)})
* reference current into the driver's iref: a voltage over an on-die resistor of the
* terminations' kind, so I = 100 uA/res_scale
Iiref vdd_drv iref {iref_a/res_scale}
* the transmitter into one of two loads, chosen by ld: ld = 0 the ideal load (the line's 50 ohm
* and the pad's 200 fF), ld = 1 the channel of benches/driver.sp (its own 200 fF pads, the DRAM
* end's 50 ohm, the neighbour's ends 50 ohm each); the load not chosen hangs behind 1 Gohm
Xtx dm0 dm1 dm2 dm3 dl0 dl1 dl2 dl3 pm0 pm1 pm2 pm3 pl0 pl1 pl2 pl3 ck0 ck90 ck180 ck270
+ lm0 lm1 lm2 lm3 ll0 ll1 ll2 ll3 d0 d1 d2 d3 d4 d5 d6 iref pad vdd_ser vdd_drv 0 tx
Rsel_i pad pad_i {ld > 0.5 ? 1e9 : 1m}
Rline pad_i 0 {50*res_scale}
Cpad pad_i 0 {200f*cap_scale}
Rsel_c pad pad_c {ld > 0.5 ? 1m : 1e9}
Xch pad_c pad_rx na nb 0 channel
Rfar pad_rx 0 {50*res_scale}
Rna na 0 {50*res_scale}
Rnb nb 0 {50*res_scale}

* KLU: a large transient; the operating point that failed under the default solver is skipped (uic)
.options klu
.tran 1p 7.1n 0 2p uic
.control
foreach l 0 1
 foreach k 0 7
  alterparam kd=$k
  alterparam ld=$l
  reset
  run
  let tend = time[length(time)-1]
  if tend < 7.1e-9*0.999
    echo Error: the transient of code $k stopped at $&tend s
  end
  meas tran vlo avg v(pad) from=4.35n to=5.05n
  meas tran vhi avg v(pad) from=6.6n to=7.05n
  let vmid = (vlo + vhi)/2
  meas tran tc when v(pad)=vmid rise=1 td=4.875n
  let tf = tc + 62.5p
  let t1 = tc + 250p
  let t2 = tc + 500p
  let t3 = tc + 1000p
  meas tran vfirst find v(pad) at=tf
  meas tran p1 find v(pad) at=t1
  meas tran p2 find v(pad) at=t2
  meas tran p3 find v(pad) at=t3
  meas tran bl avg v(xtx.xdrv.vbp) from=4.35n to=5.05n
  meas tran bh avg v(xtx.xdrv.vbp) from=6.6n to=7.05n
  meas tran bmin min v(xtx.xdrv.vbp) from=tc to=t2
  meas tran bmax max v(xtx.xdrv.vbp) from=tc to=t2
  meas tran bf find v(xtx.xdrv.vbp) at=tf
  meas tran mml avg v(xtx.xdrv.tail_mm) from=4.35n to=5.05n
  meas tran mmf find v(xtx.xdrv.tail_mm) at=tf
  meas tran mmh avg v(xtx.xdrv.tail_mm) from=6.6n to=7.05n
  meas tran mpl avg v(xtx.xdrv.tail_mp) from=4.35n to=5.05n
  meas tran mpf find v(xtx.xdrv.tail_mp) at=tf
  meas tran mph avg v(xtx.xdrv.tail_mp) from=6.6n to=7.05n
  let db = 20*log10((vfirst - vlo)/(vhi - vlo))
  echo deemph_db_code_{$k}_load_{$l} = $&db
  echo pad_low_v_code_{$k}_load_{$l} = $&vlo
  echo pad_high_v_code_{$k}_load_{$l} = $&vhi
  echo pad_first_v_code_{$k}_load_{$l} = $&vfirst
  echo pad_t250_v_code_{$k}_load_{$l} = $&p1
  echo pad_t500_v_code_{$k}_load_{$l} = $&p2
  echo pad_t1000_v_code_{$k}_load_{$l} = $&p3
  echo vbp_lo_v_code_{$k}_load_{$l} = $&bl
  echo vbp_first_v_code_{$k}_load_{$l} = $&bf
  echo vbp_min_v_code_{$k}_load_{$l} = $&bmin
  echo vbp_max_v_code_{$k}_load_{$l} = $&bmax
  echo vbp_hi_v_code_{$k}_load_{$l} = $&bh
  echo tail_mm_lo_v_code_{$k}_load_{$l} = $&mml
  echo tail_mm_first_v_code_{$k}_load_{$l} = $&mmf
  echo tail_mm_hi_v_code_{$k}_load_{$l} = $&mmh
  echo tail_mp_lo_v_code_{$k}_load_{$l} = $&mpl
  echo tail_mp_first_v_code_{$k}_load_{$l} = $&mpf
  echo tail_mp_hi_v_code_{$k}_load_{$l} = $&mph
  set wr_singlescale
  set wr_vecnames
  wrdata step_code_{$k}_load_{$l}.txt v(pad) v(pad_rx) v(xtx.xdrv.vbp) v(xtx.xdrv.tail_mm) v(xtx.xdrv.tail_lm) v(xtx.xdrv.tail_mp) v(xtx.xdrv.tail_lp) v(xtx.xdrv.dump) v(xtx.gmm_n) v(xtx.gmm_p) v(iref)
  destroy all
 end
end
.endc
.end
