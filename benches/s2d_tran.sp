* s2d_tran: one single-to-differential converter (the LSB size) at 8 GBd, loaded by its
* pre-driver.
*
* What it runs: a trapezoid of 25 ps edges (0-100 %) behind 100 ohm drives a kit cell
* BUFx4_ASAP7_75t_R, standing for the mux4's output inverter, which drives one s2d. The s2d is
* loaded as the LSB main s2d of analog/tx.sp: its outputs drive the LSB main pre-driver
* (analog/predrv.sp, level code ll = 3), whose outputs drive the LSB main switch pair of the
* driver (analog/drv.sp, de-emphasis code 0, iref = 100 uA/res_scale, the pad into 50 ohm
* {50*res_scale} standing for the terminated line); the driver's other three taps are driven
* by the other five pre-drivers of tx with their inputs held at CMOS levels behind 100 ohm.
* in, outp, outn and every net between the blocks carry wire_local as in analog/tx.sp. The
* sequence is 16 UI of 1010 (a 4 GHz square wave) and then a 32-bit pattern with runs of one
* to four equal bits, twice.
*
* Figures:
*   duty_pct        outp's high time over its period on the 1010 part, at vdd/2, mean of 5 periods
*   duty_n_pct      the same for outn's low time (outn is the complement)
*   in_duty_pct     the same for in (the kit buffer's output), for reference
*   cross_skew_ps   worst |t(outp crosses vdd/2) - t(outn crosses vdd/2)| over every edge
*   cross_skew_rise_ps  mean of t(outp) - t(outn) over the edges where outp rises
*   cross_skew_fall_ps  the same where outp falls
*   s2d_delay_ps    mean delay from in to the outp/outn crossing midpoint (vdd/2)
*   s2d_edges       the count of edges in the means above (every edge of the 80 UI)
*   outp_rise_ps, outp_fall_ps, outn_rise_ps, outn_fall_ps  mean 20-80 % edge times
*   pre_low_v, pre_high_v  the LSB main pre-driver's output levels (glm_p: least and greatest
*                   from 1 ns on), for reference
*   pre_rise_ps, pre_fall_ps  mean 20-80 % (of that swing) rise and fall times of glm_p and
*                   glm_n together: the rise turns a driver switch off, the fall turns it on
*   pre_delay_ps    mean delay from the s2d's crossing midpoint to the pre-driver's (glm_p and
*                   glm_n crossing the middle of their swing), for reference
* Each edge is read in a window from its UI boundary (the source's 50 % crossing) to 120 ps
* after it (from 40 to 160 ps after it for the pre-driver's outputs); a window that does not
* hold the whole edge (old level beyond 20/80 % at its start, new level beyond 80/20 % at its
* end, on in, outp, outn, glm_p and glm_n) prints an error line and stops the run.
* Crossing times are read on a 0.25 ps linearised grid: an edge's crossing is the start of its
* window plus the count of samples on the far side of the level times the step.
*
* Results at tt (signoff sim build/txrev/txrev.toml tx_s2d_tran --corner tt, 2026-12-19; the
* kit buffer as signoff's C-only netlist): in_duty_pct 51.0, duty_pct 54.7, duty_n_pct 47.8,
* cross_skew_ps 10.0, cross_skew_rise_ps -7.25, cross_skew_fall_ps 10.0, s2d_delay_ps 30.4,
* s2d_edges 48, outp_rise_ps 43.0, outp_fall_ps 26.0, outn_rise_ps 45.0, outn_fall_ps 27.25,
* pre_low_v 0.111, pre_high_v 0.708, pre_rise_ps 19.8, pre_fall_ps 16.9, pre_delay_ps 8.4.
* Into the pre-driver the s2d's outputs rise in 43-45 ps (20-80 %), over a third of a UI, and
* fall in 26-27 ps; outp rises 7 ps before outn falls and falls 10 ps after outn rises, so
* outp's high time is 3.7 points above the input's duty.

** include
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include /opt/pdk/asap7/netlist/asap7sc7p5t_28_R.sp
.include analog/s2d.sp
.include analog/predrv.sp
.include analog/drv.sp

** parameters (defaults for a run by hand; signoff's header comes after and wins)
.param vdd=0.7 res_scale=1 cap_scale=1 wire_local=0.15f

** sources (the ground node 0 is the blocks' vss: a 0 V source between them made the kit
** buffers' operating point diverge)
Vdrv vdd_drv 0 {vdd}
Vlog vdd_log 0 {vdd}
Vs_in in_s 0 pwl(
+ 0.0p {vdd} 612.5p {vdd} 637.5p 0 737.5p 0 762.5p {vdd} 862.5p {vdd} 887.5p 0 987.5p 0
+ 1012.5p {vdd} 1112.5p {vdd} 1137.5p 0 1237.5p 0 1262.5p {vdd} 1362.5p {vdd} 1387.5p 0
+ 1487.5p 0 1512.5p {vdd} 1612.5p {vdd} 1637.5p 0 1737.5p 0 1762.5p {vdd} 1862.5p {vdd}
+ 1887.5p 0 1987.5p 0 2012.5p {vdd} 2112.5p {vdd} 2137.5p 0 2237.5p 0 2262.5p {vdd} 2362.5p
+ {vdd} 2387.5p 0 2487.5p 0 2512.5p {vdd} 2612.5p {vdd} 2637.5p 0 2737.5p 0 2762.5p {vdd}
+ 2987.5p {vdd} 3012.5p 0 3237.5p 0 3262.5p {vdd} 3612.5p {vdd} 3637.5p 0 3987.5p 0 4012.5p
+ {vdd} 4487.5p {vdd} 4512.5p 0 4987.5p 0 5012.5p {vdd} 5112.5p {vdd} 5137.5p 0 5237.5p 0
+ 5262.5p {vdd} 5362.5p {vdd} 5387.5p 0 5612.5p 0 5637.5p {vdd} 5862.5p {vdd} 5887.5p 0
+ 5987.5p 0 6012.5p {vdd} 6112.5p {vdd} 6137.5p 0 6362.5p 0 6387.5p {vdd} 6612.5p {vdd}
+ 6637.5p 0 6737.5p 0 6762.5p {vdd} 6987.5p {vdd} 7012.5p 0 7237.5p 0 7262.5p {vdd} 7612.5p
+ {vdd} 7637.5p 0 7987.5p 0 8012.5p {vdd} 8487.5p {vdd} 8512.5p 0 8987.5p 0 9012.5p {vdd}
+ 9112.5p {vdd} 9137.5p 0 9237.5p 0 9262.5p {vdd} 9362.5p {vdd} 9387.5p 0 9612.5p 0 9637.5p
+ {vdd} 9862.5p {vdd} 9887.5p 0 9987.5p 0 10012.5p {vdd} 10112.5p {vdd} 10137.5p 0 10362.5p
+ 0 10387.5p {vdd} )
Rs_in in_s in_a 100
Xbuf_in 0 vdd_log in_a in BUFx4_ASAP7_75t_R

** DUT
Xs2d in outp outn vdd_drv 0 s2d

** loads: as in analog/tx.sp, the s2d drives the LSB main pre-driver (level code ll = 3), whose
** outputs drive the driver's LSB main switch pair; the driver's other taps are driven by the
** other five pre-drivers of tx (two on each MSB tap, one on the LSB post tap, lm = 2), their
** inputs held at CMOS levels behind 100 ohm (MSB main on the dump, post taps at code 0 with no
** current); de-emphasis code 0; iref = 100 uA/res_scale into the driver; the pad into 50 ohm
** {50*res_scale} standing for the terminated line. Code bits are tied to vdd_drv or vss.
Xpre_lm outp outn vdd_drv vdd_drv vdd_drv 0 glm_p glm_n vdd_drv 0 predrv
Vs_hold_hi s_hi 0 {vdd}
Rs_mm_p 0 smm_p 100
Rs_mm_n s_hi smm_n 100
Rs_mp_p 0 smp_p 100
Rs_mp_n s_hi smp_n 100
Rs_lp_p 0 slp_p 100
Rs_lp_n s_hi slp_n 100
Xpre_mm_a smm_p smm_n vdd_drv vdd_drv 0 0 gmm_p gmm_n vdd_drv 0 predrv
Xpre_mm_b smm_p smm_n vdd_drv vdd_drv 0 0 gmm_p gmm_n vdd_drv 0 predrv
Xpre_mp_a smp_p smp_n vdd_drv vdd_drv 0 0 gmp_p gmp_n vdd_drv 0 predrv
Xpre_mp_b smp_p smp_n vdd_drv vdd_drv 0 0 gmp_p gmp_n vdd_drv 0 predrv
Xpre_lp   slp_p slp_n vdd_drv vdd_drv vdd_drv 0 glp_p glp_n vdd_drv 0 predrv
Iiref vdd_drv iref {100u/res_scale}
Xdrv gmm_p gmm_n glm_p glm_n gmp_p gmp_n glp_p glp_n 0 0 0 0 0 0 0 iref pad vdd_drv 0 drv
Rline pad 0 {50*res_scale}
Cw_in in 0 {wire_local*cap_scale}
Cw_outp outp 0 {wire_local*cap_scale}
Cw_outn outn 0 {wire_local*cap_scale}
Cw_smm_p smm_p 0 {wire_local*cap_scale}
Cw_smm_n smm_n 0 {wire_local*cap_scale}
Cw_smp_p smp_p 0 {wire_local*cap_scale}
Cw_smp_n smp_n 0 {wire_local*cap_scale}
Cw_slp_p slp_p 0 {wire_local*cap_scale}
Cw_slp_n slp_n 0 {wire_local*cap_scale}
Cw_gmm_p gmm_p 0 {wire_local*cap_scale}
Cw_gmm_n gmm_n 0 {wire_local*cap_scale}
Cw_glm_p glm_p 0 {wire_local*cap_scale}
Cw_glm_n glm_n 0 {wire_local*cap_scale}
Cw_gmp_p gmp_p 0 {wire_local*cap_scale}
Cw_gmp_n gmp_n 0 {wire_local*cap_scale}
Cw_glp_p glp_p 0 {wire_local*cap_scale}
Cw_glp_n glp_n 0 {wire_local*cap_scale}

** measures
.tran 0.25p 10.750n 0 0.5p
.control
run
let tstop = 1.075000e-08
let tend = time[length(time)-1]
if tend lt tstop*0.9999
  echo "Error: the transient stopped at $&tend s, before its end time"
  quit 1
end
linearize v(in) v(outp) v(outn) v(glm_p) v(glm_n) v(vdd_drv)
let dt = time[1]-time[0]
let vsup = v(vdd_drv)[0]
let vh = vsup*0.5
let v20 = vsup*0.2
let v80 = vsup*0.8
compose bits values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 0 1 1 1 0 0 0 1 1 1 1 0 0 0 0 1 0 1 0 0 1 1 0 1 0 0 1 1 0 1 1 0 0 1 1 1 0 0 0 1 1 1 1 0 0 0 0 1 0 1 0 0 1 1 0 1 0 0 1
let nbits = 80
let yi = v(in)
let yp = v(outp)
let yn = v(outn)
let nw = floor(120p/dt)
let sabs = 0
let srp = 0
let nrp = 0
let sfp = 0
let nfp = 0
let sdel = 0
let hp = 0
let hi = 0
let hn = 0
let ndel = 0
let spr = 0
let spf = 0
let snr = 0
let snf = 0
let nbad = 0
let smid = 0
let k = 1
while k lt nbits
  if bits[k] ne bits[k-1]
    let i0 = floor((5.0000e-10 + k*125p - time[0])/dt)
    let ts = time[i0]
    let wi = yi[i0, i0 + nw]
    let wp = yp[i0, i0 + nw]
    let wn = yn[i0, i0 + nw]
    if bits[k] = 1
      let ti = ts + mean(wi lt vh)*length(wi)*dt
      let tp = ts + mean(wp lt vh)*length(wp)*dt
      let tn = ts + mean(wn gt vh)*length(wn)*dt
      let srp = srp + (tp - tn)
      let nrp = nrp + 1
      let spr = spr + mean(wp lt v80)*length(wp)*dt - mean(wp lt v20)*length(wp)*dt
      let snf = snf + mean(wn gt v20)*length(wn)*dt - mean(wn gt v80)*length(wn)*dt
* the window must hold the whole edge: old level at its start, new level at its end
      if wi[0] gt v20
        let nbad = nbad + 1
      end
      if wi[nw] lt v80
        let nbad = nbad + 1
      end
      if wp[0] gt v20
        let nbad = nbad + 1
      end
      if wp[nw] lt v80
        let nbad = nbad + 1
      end
      if wn[0] lt v80
        let nbad = nbad + 1
      end
      if wn[nw] gt v20
        let nbad = nbad + 1
      end
    else
      let ti = ts + mean(wi gt vh)*length(wi)*dt
      let tp = ts + mean(wp gt vh)*length(wp)*dt
      let tn = ts + mean(wn lt vh)*length(wn)*dt
      let sfp = sfp + (tp - tn)
      let nfp = nfp + 1
      let spf = spf + mean(wp gt v20)*length(wp)*dt - mean(wp gt v80)*length(wp)*dt
      let snr = snr + mean(wn lt v80)*length(wn)*dt - mean(wn lt v20)*length(wn)*dt
      if wi[0] lt v80
        let nbad = nbad + 1
      end
      if wi[nw] gt v20
        let nbad = nbad + 1
      end
      if wp[0] lt v80
        let nbad = nbad + 1
      end
      if wp[nw] gt v20
        let nbad = nbad + 1
      end
      if wn[0] gt v20
        let nbad = nbad + 1
      end
      if wn[nw] lt v80
        let nbad = nbad + 1
      end
    end
    let sk = abs(tp - tn)
    if sk gt sabs
      let sabs = sk
    end
    let sdel = sdel + (0.5*(tp + tn) - ti)
    let smid = smid + 0.5*(tp + tn)
    let ndel = ndel + 1
    if k gt 5
      if k lt 16
        if bits[k] = 1
          let hp = hp - tp
          let hi = hi - ti
          let hn = hn - tn
        else
          let hp = hp + tp
          let hi = hi + ti
          let hn = hn + tn
        end
      end
    end
    if k = 6
      let tr6p = tp
      let tr6n = tn
      let tr6i = ti
    end
    if k = 16
      let tr16p = tp
      let tr16n = tn
      let tr16i = ti
    end
  end
  let k = k + 1
end
* the pre-driver's outputs glm_p (true) and glm_n: levels from 1 ns on, then each edge in a
* window from 40 ps to 160 ps after its UI boundary, crossings at the middle of the swing
let yq = v(glm_p)
let yr = v(glm_n)
let i1 = floor((1n - time[0])/dt)
let ilast = length(yq) - 1
let qlo = vecmin(yq[i1, ilast])
let qhi = vecmax(yq[i1, ilast])
let qh = 0.5*(qlo + qhi)
let q20 = qlo + 0.2*(qhi - qlo)
let q80 = qlo + 0.8*(qhi - qlo)
let sqr = 0
let sqf = 0
let srr = 0
let srf = 0
let nqr = 0
let nqf = 0
let sqmid = 0
let k = 1
while k lt nbits
  if bits[k] ne bits[k-1]
    let j0 = floor((5.0000e-10 + k*125p + 40p - time[0])/dt)
    let ts = time[j0]
    let wq = yq[j0, j0 + nw]
    let wr = yr[j0, j0 + nw]
    if bits[k] = 1
      let tq = ts + mean(wq lt qh)*length(wq)*dt
      let tr = ts + mean(wr gt qh)*length(wr)*dt
      let sqr = sqr + mean(wq lt q80)*length(wq)*dt - mean(wq lt q20)*length(wq)*dt
      let srf = srf + mean(wr gt q20)*length(wr)*dt - mean(wr gt q80)*length(wr)*dt
      let nqr = nqr + 1
      if wq[0] gt q20
        let nbad = nbad + 1
      end
      if wq[nw] lt q80
        let nbad = nbad + 1
      end
      if wr[0] lt q80
        let nbad = nbad + 1
      end
      if wr[nw] gt q20
        let nbad = nbad + 1
      end
    else
      let tq = ts + mean(wq gt qh)*length(wq)*dt
      let tr = ts + mean(wr lt qh)*length(wr)*dt
      let sqf = sqf + mean(wq gt q20)*length(wq)*dt - mean(wq gt q80)*length(wq)*dt
      let srr = srr + mean(wr lt q80)*length(wr)*dt - mean(wr lt q20)*length(wr)*dt
      let nqf = nqf + 1
      if wq[0] lt q80
        let nbad = nbad + 1
      end
      if wq[nw] gt q20
        let nbad = nbad + 1
      end
      if wr[0] gt q20
        let nbad = nbad + 1
      end
      if wr[nw] lt q80
        let nbad = nbad + 1
      end
    end
    let sqmid = sqmid + 0.5*(tq + tr)
  end
  let k = k + 1
end
if nbad gt 0
  echo "Error: $&nbad edge windows of 120 ps do not hold their whole edge; nothing measured"
  quit 1
end
* 1010 part: bit 0 is 1, so outp rises at even k; five periods from k = 6 to k = 16
let duty_pct = 100*hp/(tr16p - tr6p)
let duty_n_pct = 100*hn/(tr16n - tr6n)
let in_duty_pct = 100*hi/(tr16i - tr6i)
let cross_skew_ps = sabs*1e12
let cross_skew_rise_ps = srp/nrp*1e12
let cross_skew_fall_ps = sfp/nfp*1e12
let s2d_delay_ps = sdel/ndel*1e12
let s2d_edges = ndel
let outp_rise_ps = spr/nrp*1e12
let outp_fall_ps = spf/nfp*1e12
let outn_rise_ps = snr/nfp*1e12
let outn_fall_ps = snf/nrp*1e12
print in_duty_pct duty_pct duty_n_pct cross_skew_ps cross_skew_rise_ps cross_skew_fall_ps s2d_delay_ps s2d_edges
print outp_rise_ps outp_fall_ps outn_rise_ps outn_fall_ps
let pre_low_v = qlo
let pre_high_v = qhi
let pre_rise_ps = (sqr + srr)/(nqr + nqf)*1e12
let pre_fall_ps = (sqf + srf)/(nqr + nqf)*1e12
let pre_delay_ps = (sqmid - smid)/ndel*1e12
print pre_low_v pre_high_v pre_rise_ps pre_fall_ps pre_delay_ps
.endc
.end
