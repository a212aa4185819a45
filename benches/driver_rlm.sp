* driver_rlm: RLM at the driver pad on the linearity pattern, at de-emphasis code 0 and at the
* hand-set code 4, with the hand-set level codes.
*
* What it runs: the same transmit path, sources, channel and terminations as benches/driver.sp
* (analog/tx.sp driven as the lane drives it; iref = 100 uA/res_scale; level codes lm = 2 for the
* MSB pre-drivers, ll = 3 for the LSB pre-drivers). Pattern: symbol 0 for 16 UI, then each
* level 0, 1, 2, 3 held for 8 UI, then symbol 0; on the clock grid the holds start at 2.5, 3.5,
* 4.5 and 5.5 ns. One transient at de-emphasis code 0 and one at code 4 (4 of the 17 tail units
* of each rail on the post tap; the code hand-set in codes/handset.toml).
* Measurement: va..vd, the mean of v(pad) from 600 ps to 975 ps after the start of each hold on
* the clock grid (3.1-3.475 ns, 4.1-4.475, 5.1-5.475, 6.1-6.475 ns): with the path's delay
* (pad_delay_ps) this is the settled part of the hold, after the post-cursor UI and before the
* next step; RLM = 6*Smin/(vd - va), Smin = min(vb - va, vc - vb, vd - vc)/2 ("Design of a PAM4
* transmitter for a PAM4-binary bridge", Section 2.2).
* Figures: rlm_0db, rlm_code_4, pad_level_{a,b,c,d}_v_code_k, and pad_delay_ps_code_k, the time
* from the grid's step from level 0 to level 1 (3.5 ns) to the pad's crossing of (va + vb)/2.
* The level codes lm = 2, ll = 3 and de-emphasis code 4 are those of codes/handset.toml (chosen
* there by `make sweep-codes` on the lane at tt); this bench measures them and chooses nothing.
* A transient that stops short of its end time prints an error line, which voids the run.
* Start: the supplies ramp from 0 to vdd in the first 200 ps and each transient starts from the
* operating point with them at 0, because at full supply ngspice finds no operating point of
* the whole tx (benches/mux4_tran.sp, and docs/failures.md for benches/driver.sp). Ground is node
* 0 itself, as in benches/driver.sp (a net vss tied to 0 by a 0 V source gave the converted kit
* cells a singular operating point there).
* The measures also print va, vb, vc, vd and tab (the crossing time, s) of each code.
*
* Results at tt (signoff sim CONFIG driver_rlm --corner tt --out build/sim/rlm_tt, 2026-12-19,
* CONFIG a private configuration that includes signoff/ebb_quad.toml and adds this deck as bench
* driver_rlm; the kit buffers as signoff's C-only netlists; the driver with 17 tail units a
* rail), 6.6 minutes:
*   code 0: pad_level_a..d_v_code_0 0.0000, 0.1075, 0.2100, 0.3091 V; rlm_0db 0.962;
*           pad_delay_ps_code_0 86.5
*   code 4: pad_level_a..d_v_code_4 0.0784, 0.1362, 0.1914, 0.2467 V; rlm_code_4 0.985;
*           pad_delay_ps_code_4 84.3
* At code 0 the steps are 107.5, 102.5 and 99.1 mV: the top step is the smallest (compression
* of the top levels). The levels are above those of benches/drv_dc.sp (0.292 V at the top,
* into 25 ohm): here the pad's load is 50 ohm in parallel with the channel's series resistance
* and the far end's 50 ohm. With the pad's delay
* of 86.5 ps the windows lie 4.1 to 7.1 UI into each hold at the pad.
* With 19 tail units (the same bench, 2026-12-19): RLM 0.960 at code 0 and 0.982 at code 4,
* pad levels 0 to 0.313 V at code 0 and 0.0717 to 0.2572 V at code 4.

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

* supplies: the IP's two domains and the bench's own kit cells
* (they ramp from 0 to vdd in the first 200 ps: see "Start" in the header)
Vser vdd_ser 0 pwl(0 0 200p {vdd})
Vdrv vdd_drv 0 pwl(0 0 200p {vdd})
Vbench vdd_bench 0 pwl(0 0 200p {vdd})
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
+ 0p 0 4237.5p 0 4262.5p {vdd} 6237.5p {vdd} 6262.5p 0 )
Rs_dm0 s_dm0 a_dm0 100
Xbuf_dm0 0 vdd_bench a_dm0 dm0 BUFx4_ASAP7_75t_R
Vs_dm1 s_dm1 0 pwl(
+ 0p 0 4362.5p 0 4387.5p {vdd} 6362.5p {vdd} 6387.5p 0 )
Rs_dm1 s_dm1 a_dm1 100
Xbuf_dm1 0 vdd_bench a_dm1 dm1 BUFx4_ASAP7_75t_R
Vs_dm2 s_dm2 0 pwl(
+ 0p 0 4487.5p 0 4512.5p {vdd} 6487.5p {vdd} 6512.5p 0 )
Rs_dm2 s_dm2 a_dm2 100
Xbuf_dm2 0 vdd_bench a_dm2 dm2 BUFx4_ASAP7_75t_R
Vs_dm3 s_dm3 0 pwl(
+ 0p 0 4612.5p 0 4637.5p {vdd} 6612.5p {vdd} 6637.5p 0 )
Rs_dm3 s_dm3 a_dm3 100
Xbuf_dm3 0 vdd_bench a_dm3 dm3 BUFx4_ASAP7_75t_R
Vs_dl0 s_dl0 0 pwl(
+ 0p 0 3237.5p 0 3262.5p {vdd} 4237.5p {vdd} 4262.5p 0 5237.5p 0 5262.5p {vdd} 6237.5p {vdd}
+ 6262.5p 0 )
Rs_dl0 s_dl0 a_dl0 100
Xbuf_dl0 0 vdd_bench a_dl0 dl0 BUFx4_ASAP7_75t_R
Vs_dl1 s_dl1 0 pwl(
+ 0p 0 3362.5p 0 3387.5p {vdd} 4362.5p {vdd} 4387.5p 0 5362.5p 0 5387.5p {vdd} 6362.5p {vdd}
+ 6387.5p 0 )
Rs_dl1 s_dl1 a_dl1 100
Xbuf_dl1 0 vdd_bench a_dl1 dl1 BUFx4_ASAP7_75t_R
Vs_dl2 s_dl2 0 pwl(
+ 0p 0 3487.5p 0 3512.5p {vdd} 4487.5p {vdd} 4512.5p 0 5487.5p 0 5512.5p {vdd} 6487.5p {vdd}
+ 6512.5p 0 )
Rs_dl2 s_dl2 a_dl2 100
Xbuf_dl2 0 vdd_bench a_dl2 dl2 BUFx4_ASAP7_75t_R
Vs_dl3 s_dl3 0 pwl(
+ 0p 0 3612.5p 0 3637.5p {vdd} 4612.5p {vdd} 4637.5p 0 5612.5p 0 5637.5p {vdd} 6612.5p {vdd}
+ 6637.5p 0 )
Rs_dl3 s_dl3 a_dl3 100
Xbuf_dl3 0 vdd_bench a_dl3 dl3 BUFx4_ASAP7_75t_R
Vs_pm0 s_pm0 0 pwl(
+ 0p {vdd} 4737.5p {vdd} 4762.5p 0 )
Rs_pm0 s_pm0 a_pm0 100
Xbuf_pm0 0 vdd_bench a_pm0 pm0 BUFx4_ASAP7_75t_R
Vs_pm1 s_pm1 0 pwl(
+ 0p {vdd} 4362.5p {vdd} 4387.5p 0 6362.5p 0 6387.5p {vdd} )
Rs_pm1 s_pm1 a_pm1 100
Xbuf_pm1 0 vdd_bench a_pm1 pm1 BUFx4_ASAP7_75t_R
Vs_pm2 s_pm2 0 pwl(
+ 0p {vdd} 4487.5p {vdd} 4512.5p 0 6487.5p 0 6512.5p {vdd} )
Rs_pm2 s_pm2 a_pm2 100
Xbuf_pm2 0 vdd_bench a_pm2 pm2 BUFx4_ASAP7_75t_R
Vs_pm3 s_pm3 0 pwl(
+ 0p {vdd} 4612.5p {vdd} 4637.5p 0 6612.5p 0 6637.5p {vdd} )
Rs_pm3 s_pm3 a_pm3 100
Xbuf_pm3 0 vdd_bench a_pm3 pm3 BUFx4_ASAP7_75t_R
Vs_pl0 s_pl0 0 pwl(
+ 0p {vdd} 3737.5p {vdd} 3762.5p 0 4737.5p 0 4762.5p {vdd} 5737.5p {vdd} 5762.5p 0 )
Rs_pl0 s_pl0 a_pl0 100
Xbuf_pl0 0 vdd_bench a_pl0 pl0 BUFx4_ASAP7_75t_R
Vs_pl1 s_pl1 0 pwl(
+ 0p {vdd} 3362.5p {vdd} 3387.5p 0 4362.5p 0 4387.5p {vdd} 5362.5p {vdd} 5387.5p 0 6362.5p 0
+ 6387.5p {vdd} )
Rs_pl1 s_pl1 a_pl1 100
Xbuf_pl1 0 vdd_bench a_pl1 pl1 BUFx4_ASAP7_75t_R
Vs_pl2 s_pl2 0 pwl(
+ 0p {vdd} 3487.5p {vdd} 3512.5p 0 4487.5p 0 4512.5p {vdd} 5487.5p {vdd} 5512.5p 0 6487.5p 0
+ 6512.5p {vdd} )
Rs_pl2 s_pl2 a_pl2 100
Xbuf_pl2 0 vdd_bench a_pl2 pl2 BUFx4_ASAP7_75t_R
Vs_pl3 s_pl3 0 pwl(
+ 0p {vdd} 3612.5p {vdd} 3637.5p 0 4612.5p 0 4637.5p {vdd} 5612.5p {vdd} 5637.5p 0 6612.5p 0
+ 6637.5p {vdd} )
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
* the transmitter, the channel and the DRAM end's 50 ohm; the neighbour DQ quiet, its
* ends terminated by 50 ohm
Xtx dm0 dm1 dm2 dm3 dl0 dl1 dl2 dl3 pm0 pm1 pm2 pm3 pl0 pl1 pl2 pl3 ck0 ck90 ck180 ck270
+ lm0 lm1 lm2 lm3 ll0 ll1 ll2 ll3 d0 d1 d2 d3 d4 d5 d6 iref pad vdd_ser vdd_drv 0 tx
Xch pad pad_rx na nb 0 channel
Rfar pad_rx 0 {50*res_scale}
Rna na 0 {50*res_scale}
Rnb nb 0 {50*res_scale}

.tran 0.5p 7.6n 0 1p
.control
foreach k 0 4
  alterparam kd=$k
  reset
  run
  let tend = time[length(time)-1]
  if tend lt 7.6e-9*0.999
    echo Error: the transient of code $k stopped at $&tend s
  end
  meas tran va avg v(pad) from=3.1n to=3.475n
  meas tran vb avg v(pad) from=4.1n to=4.475n
  meas tran vc avg v(pad) from=5.1n to=5.475n
  meas tran vd avg v(pad) from=6.1n to=6.475n
  let s1 = vb - va
  let s2 = vc - vb
  let s3 = vd - vc
  let smin = s1
  if s2 lt smin
    let smin = s2
  end
  if s3 lt smin
    let smin = s3
  end
  let rlm = 6*(smin/2)/(vd - va)
  let vab = 0.5*(va + vb)
  meas tran tab when v(pad)=$&vab rise=1 from=3.3n to=4.1n
  let dly = (tab - 3.5n)*1e12
  echo pad_level_a_v_code_$k = $&va
  echo pad_level_b_v_code_$k = $&vb
  echo pad_level_c_v_code_$k = $&vc
  echo pad_level_d_v_code_$k = $&vd
  echo pad_delay_ps_code_$k = $&dly
  if $k = 0
    echo rlm_0db = $&rlm
  else
    echo rlm_code_$k = $&rlm
  end
  destroy all
end
.endc
.end
