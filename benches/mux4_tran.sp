* mux4_tran: the four quarter-rate serialisers of one lane, transient at 8 GBd.
*
* What it runs: four mux4 as in analog/tx.sp (MSB main, LSB main, MSB post, LSB post) on one
* vdd_ser, sharing the four 2 GHz phases; each clock is a 0..vdd trapezoid of 25 ps edges
* (0-100 %) behind 100 ohm. Each data input comes from a kit cell BUFx4_ASAP7_75t_R driven by a
* trapezoid of 25 ps edges behind 100 ohm (the logic's 8:4 stage), and changes 250 ps after
* its window opens. The MSB main mux4 (output sm) carries a known 32-bit pattern with runs of
* one to four equal bits; the LSB main carries the pattern reversed, the post rails the
* inverted copies one UI late, as the logic makes them. The four mux4 are those of analog/tx.sp
* (the deck instantiates tx), so each output is loaded as in the lane: two s2d and two
* pre-drivers on each MSB rail, one of each on each LSB rail, then the driver (level codes
* lm = 2, ll = 3, de-emphasis code 0, iref = 100 uA/res_scale, the pad into 50 ohm {50*res_scale}
* standing for the terminated line), with wire_local on every net between the blocks. The
* pattern runs three times; the last two (64 UI) are measured.
*
* Start: the supplies ramp from 0 to vdd in the first 200 ps and the transient starts from the
* operating point with them at 0, because at full supply ngspice found no operating point of
* the whole tx (gmin and source stepping failed; docs/failures.md has the same for
* benches/driver.sp). The clocks start at 487.5 ps and the measured part at 5 ns.
* The kit buffers are signoff's C-only netlists of the kit cells (signoff/ebb_quad.toml).
*
* Figures (the pattern and edge figures of the MSB main output sm, the heaviest load; the power
* figures of all four mux4):
*   pattern_errors  UIs whose sample at the UI centre differs from the pattern (the ideal grid
*                   plus 62.5 ps plus the delay of one edge, the first after two equal bits);
*                   pattern_bits the count compared; any error prints an error line and stops
*   y_latency_ps    mean delay of the vdd/2 crossings of sm after the ideal UI grid (clock edges)
*   y_skew_ps       worst |edge time - (ideal grid + y_latency_ps)| over every edge of the 64 UI
*   y_rise_ps       mean 20-80 % rise time; y_fall_ps the same for falls
*   ser_power_uw    mean power from vdd_ser (four mux4) over the 64 UI
*   ser_energy_pj_bit  ser_power_uw over 16 Gb/s (the lane's bit rate)
*   clk_power_uw    the power that CMOS clock drivers on a vdd supply would draw to charge the four
*                   clock nets as the bench's sources do: vdd times the charge flowing out of the
*                   four sources (their charging current only) over the 64 UI, over that time.
*                   The power delivered by the ideal sources themselves is near zero: their
*                   25 ps ramps are slow against the 100 ohm times the net's capacitance, so the
*                   energy of each rising edge comes back on the falling edge.
*   clk_charge_fc   that charge per clock period, for the four clocks together
*   y_edges         the count of edges of sm in the 64 UI
*   qser            the charge from vdd_ser over the 64 UI (C), printed by its measure
* Crossing times are read on a 0.25 ps linearised grid: an edge's crossing is the start of its
* +-40 ps window (about grid plus latency) plus the count of samples on the far side of the
* level times the step. A window that does not hold the whole edge (old level beyond 20/80 % at
* its start, new level beyond 80/20 % at its end) prints an error line and stops the run.
*
* Results at tt (signoff sim build/txrev/txrev.toml tx_mux4_tran --corner tt, 2026-12-19; the
* kit buffers as signoff's C-only netlists): pattern_errors 0 of pattern_bits 64, y_latency_ps
* 42.1, y_skew_ps 8.64, y_rise_ps 17.8, y_fall_ps 17.8, y_edges 32, ser_power_uw 26.8,
* ser_energy_pj_bit 0.00167, clk_power_uw 24.6, clk_charge_fc 17.6 (4.4 fC a clock net a
* period, about 6.3 fF at 0.7 V), qser -3.06e-13. 7 minutes.

** include
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include /opt/pdk/asap7/netlist/asap7sc7p5t_28_R.sp
.include analog/mux4.sp
.include analog/s2d.sp
.include analog/predrv.sp
.include analog/drv.sp
.include analog/tx.sp

** parameters (defaults for a run by hand; signoff's header comes after and wins)
.param vdd=0.7 res_scale=1 cap_scale=1 wire_local=0.15f wire_clk=1f
.param ui=125p t0=1n

** sources (the ground node 0 is the blocks' vss: a 0 V source between them made the kit
** buffers' operating point diverge)
* supplies ramp from 0 to vdd in the first 200 ps (see "Start" in the header)
Vser vdd_ser 0 pwl(0 0 200p {vdd})
Vdrv vdd_drv 0 pwl(0 0 200p {vdd})
Vlog vdd_log 0 pwl(0 0 200p {vdd})
* quarter-rate clocks: 50 % crossings of the rising edges at 500 + 125 i ps, period 500 ps
Vs_ck0 ck0_s 0 pulse(0 {vdd} 487.5p 25p 25p 225p 500p)
Rs_ck0 ck0_s ck0 100
Vs_ck90 ck90_s 0 pulse(0 {vdd} 612.5p 25p 25p 225p 500p)
Rs_ck90 ck90_s ck90 100
Vs_ck180 ck180_s 0 pulse(0 {vdd} 737.5p 25p 25p 225p 500p)
Rs_ck180 ck180_s ck180 100
Vs_ck270 ck270_s 0 pulse(0 {vdd} 862.5p 25p 25p 225p 500p)
Rs_ck270 ck270_s ck270 100
* data: trapezoids of 25 ps edges behind 100 ohm into kit buffers (the logic's 8:4 stage)
Vs_dmm0 dmm0_s 0 pwl(
+ 0.0p 0 237.5p 0 262.5p {vdd} 1237.5p {vdd} 1262.5p 0 1737.5p 0 1762.5p {vdd} 2737.5p {vdd}
+ 2762.5p 0 3237.5p 0 3262.5p {vdd} 3737.5p {vdd} 3762.5p 0 4237.5p 0 4262.5p {vdd} 5237.5p
+ {vdd} 5262.5p 0 5737.5p 0 5762.5p {vdd} 6737.5p {vdd} 6762.5p 0 7237.5p 0 7262.5p {vdd}
+ 7737.5p {vdd} 7762.5p 0 8237.5p 0 8262.5p {vdd} 9237.5p {vdd} 9262.5p 0 9737.5p 0 9762.5p
+ {vdd} 10737.5p {vdd} 10762.5p 0 11237.5p 0 11262.5p {vdd} 11737.5p {vdd} 11762.5p 0
+ 12237.5p 0 12262.5p {vdd} )
Rs_dmm0 dmm0_s dmm0_a 100
Xbuf_dmm0 0 vdd_log dmm0_a dmm0 BUFx4_ASAP7_75t_R
Vs_dmm1 dmm1_s 0 pwl(
+ 0.0p {vdd} 362.5p {vdd} 387.5p 0 2362.5p 0 2387.5p {vdd} 2862.5p {vdd} 2887.5p 0 3862.5p 0
+ 3887.5p {vdd} 4362.5p {vdd} 4387.5p 0 6362.5p 0 6387.5p {vdd} 6862.5p {vdd} 6887.5p 0
+ 7862.5p 0 7887.5p {vdd} 8362.5p {vdd} 8387.5p 0 10362.5p 0 10387.5p {vdd} 10862.5p {vdd}
+ 10887.5p 0 11862.5p 0 11887.5p {vdd} 12362.5p {vdd} 12387.5p 0 )
Rs_dmm1 dmm1_s dmm1_a 100
Xbuf_dmm1 0 vdd_log dmm1_a dmm1 BUFx4_ASAP7_75t_R
Vs_dmm2 dmm2_s 0 pwl(
+ 0.0p {vdd} 487.5p {vdd} 512.5p 0 987.5p 0 1012.5p {vdd} 1987.5p {vdd} 2012.5p 0 2487.5p 0
+ 2512.5p {vdd} 2987.5p {vdd} 3012.5p 0 3487.5p 0 3512.5p {vdd} 4487.5p {vdd} 4512.5p 0
+ 4987.5p 0 5012.5p {vdd} 5987.5p {vdd} 6012.5p 0 6487.5p 0 6512.5p {vdd} 6987.5p {vdd}
+ 7012.5p 0 7487.5p 0 7512.5p {vdd} 8487.5p {vdd} 8512.5p 0 8987.5p 0 9012.5p {vdd} 9987.5p
+ {vdd} 10012.5p 0 10487.5p 0 10512.5p {vdd} 10987.5p {vdd} 11012.5p 0 11487.5p 0 11512.5p
+ {vdd} 12487.5p {vdd} 12512.5p 0 12987.5p 0 13012.5p {vdd} )
Rs_dmm2 dmm2_s dmm2_a 100
Xbuf_dmm2 0 vdd_log dmm2_a dmm2 BUFx4_ASAP7_75t_R
Vs_dmm3 dmm3_s 0 pwl(
+ 0.0p 0 612.5p 0 637.5p {vdd} 2112.5p {vdd} 2137.5p 0 2612.5p 0 2637.5p {vdd} 3112.5p {vdd}
+ 3137.5p 0 4612.5p 0 4637.5p {vdd} 6112.5p {vdd} 6137.5p 0 6612.5p 0 6637.5p {vdd} 7112.5p
+ {vdd} 7137.5p 0 8612.5p 0 8637.5p {vdd} 10112.5p {vdd} 10137.5p 0 10612.5p 0 10637.5p
+ {vdd} 11112.5p {vdd} 11137.5p 0 12612.5p 0 12637.5p {vdd} )
Rs_dmm3 dmm3_s dmm3_a 100
Xbuf_dmm3 0 vdd_log dmm3_a dmm3 BUFx4_ASAP7_75t_R
Vs_dlm0 dlm0_s 0 pwl(
+ 0.0p {vdd} 1237.5p {vdd} 1262.5p 0 2737.5p 0 2762.5p {vdd} 3237.5p {vdd} 3262.5p 0 3737.5p
+ 0 3762.5p {vdd} 5237.5p {vdd} 5262.5p 0 6737.5p 0 6762.5p {vdd} 7237.5p {vdd} 7262.5p 0
+ 7737.5p 0 7762.5p {vdd} 9237.5p {vdd} 9262.5p 0 10737.5p 0 10762.5p {vdd} 11237.5p {vdd}
+ 11262.5p 0 11737.5p 0 11762.5p {vdd} )
Rs_dlm0 dlm0_s dlm0_a 100
Xbuf_dlm0 0 vdd_log dlm0_a dlm0 BUFx4_ASAP7_75t_R
Vs_dlm1 dlm1_s 0 pwl(
+ 0.0p {vdd} 862.5p {vdd} 887.5p 0 1362.5p 0 1387.5p {vdd} 2362.5p {vdd} 2387.5p 0 2862.5p 0
+ 2887.5p {vdd} 3362.5p {vdd} 3387.5p 0 3862.5p 0 3887.5p {vdd} 4862.5p {vdd} 4887.5p 0
+ 5362.5p 0 5387.5p {vdd} 6362.5p {vdd} 6387.5p 0 6862.5p 0 6887.5p {vdd} 7362.5p {vdd}
+ 7387.5p 0 7862.5p 0 7887.5p {vdd} 8862.5p {vdd} 8887.5p 0 9362.5p 0 9387.5p {vdd} 10362.5p
+ {vdd} 10387.5p 0 10862.5p 0 10887.5p {vdd} 11362.5p {vdd} 11387.5p 0 11862.5p 0 11887.5p
+ {vdd} 12862.5p {vdd} 12887.5p 0 )
Rs_dlm1 dlm1_s dlm1_a 100
Xbuf_dlm1 0 vdd_log dlm1_a dlm1 BUFx4_ASAP7_75t_R
Vs_dlm2 dlm2_s 0 pwl(
+ 0.0p 0 1487.5p 0 1512.5p {vdd} 1987.5p {vdd} 2012.5p 0 2987.5p 0 3012.5p {vdd} 3487.5p
+ {vdd} 3512.5p 0 5487.5p 0 5512.5p {vdd} 5987.5p {vdd} 6012.5p 0 6987.5p 0 7012.5p {vdd}
+ 7487.5p {vdd} 7512.5p 0 9487.5p 0 9512.5p {vdd} 9987.5p {vdd} 10012.5p 0 10987.5p 0
+ 11012.5p {vdd} 11487.5p {vdd} 11512.5p 0 )
Rs_dlm2 dlm2_s dlm2_a 100
Xbuf_dlm2 0 vdd_log dlm2_a dlm2 BUFx4_ASAP7_75t_R
Vs_dlm3 dlm3_s 0 pwl(
+ 0.0p 0 612.5p 0 637.5p {vdd} 1612.5p {vdd} 1637.5p 0 2112.5p 0 2137.5p {vdd} 2612.5p {vdd}
+ 2637.5p 0 3112.5p 0 3137.5p {vdd} 4112.5p {vdd} 4137.5p 0 4612.5p 0 4637.5p {vdd} 5612.5p
+ {vdd} 5637.5p 0 6112.5p 0 6137.5p {vdd} 6612.5p {vdd} 6637.5p 0 7112.5p 0 7137.5p {vdd}
+ 8112.5p {vdd} 8137.5p 0 8612.5p 0 8637.5p {vdd} 9612.5p {vdd} 9637.5p 0 10112.5p 0
+ 10137.5p {vdd} 10612.5p {vdd} 10637.5p 0 11112.5p 0 11137.5p {vdd} 12112.5p {vdd} 12137.5p
+ 0 12612.5p 0 12637.5p {vdd} )
Rs_dlm3 dlm3_s dlm3_a 100
Xbuf_dlm3 0 vdd_log dlm3_a dlm3 BUFx4_ASAP7_75t_R
Vs_dmp0 dmp0_s 0 pwl(
+ 0.0p {vdd} 737.5p {vdd} 762.5p 0 2237.5p 0 2262.5p {vdd} 2737.5p {vdd} 2762.5p 0 3237.5p 0
+ 3262.5p {vdd} 4737.5p {vdd} 4762.5p 0 6237.5p 0 6262.5p {vdd} 6737.5p {vdd} 6762.5p 0
+ 7237.5p 0 7262.5p {vdd} 8737.5p {vdd} 8762.5p 0 10237.5p 0 10262.5p {vdd} 10737.5p {vdd}
+ 10762.5p 0 11237.5p 0 11262.5p {vdd} 12737.5p {vdd} 12762.5p 0 )
Rs_dmp0 dmp0_s dmp0_a 100
Xbuf_dmp0 0 vdd_log dmp0_a dmp0 BUFx4_ASAP7_75t_R
Vs_dmp1 dmp1_s 0 pwl(
+ 0.0p {vdd} 362.5p {vdd} 387.5p 0 1362.5p 0 1387.5p {vdd} 1862.5p {vdd} 1887.5p 0 2862.5p 0
+ 2887.5p {vdd} 3362.5p {vdd} 3387.5p 0 3862.5p 0 3887.5p {vdd} 4362.5p {vdd} 4387.5p 0
+ 5362.5p 0 5387.5p {vdd} 5862.5p {vdd} 5887.5p 0 6862.5p 0 6887.5p {vdd} 7362.5p {vdd}
+ 7387.5p 0 7862.5p 0 7887.5p {vdd} 8362.5p {vdd} 8387.5p 0 9362.5p 0 9387.5p {vdd} 9862.5p
+ {vdd} 9887.5p 0 10862.5p 0 10887.5p {vdd} 11362.5p {vdd} 11387.5p 0 11862.5p 0 11887.5p
+ {vdd} 12362.5p {vdd} 12387.5p 0 )
Rs_dmp1 dmp1_s dmp1_a 100
Xbuf_dmp1 0 vdd_log dmp1_a dmp1 BUFx4_ASAP7_75t_R
Vs_dmp2 dmp2_s 0 pwl(
+ 0.0p 0 487.5p 0 512.5p {vdd} 2487.5p {vdd} 2512.5p 0 2987.5p 0 3012.5p {vdd} 3987.5p {vdd}
+ 4012.5p 0 4487.5p 0 4512.5p {vdd} 6487.5p {vdd} 6512.5p 0 6987.5p 0 7012.5p {vdd} 7987.5p
+ {vdd} 8012.5p 0 8487.5p 0 8512.5p {vdd} 10487.5p {vdd} 10512.5p 0 10987.5p 0 11012.5p
+ {vdd} 11987.5p {vdd} 12012.5p 0 12487.5p 0 12512.5p {vdd} )
Rs_dmp2 dmp2_s dmp2_a 100
Xbuf_dmp2 0 vdd_log dmp2_a dmp2 BUFx4_ASAP7_75t_R
Vs_dmp3 dmp3_s 0 pwl(
+ 0.0p 0 612.5p 0 637.5p {vdd} 1112.5p {vdd} 1137.5p 0 2112.5p 0 2137.5p {vdd} 2612.5p {vdd}
+ 2637.5p 0 3112.5p 0 3137.5p {vdd} 3612.5p {vdd} 3637.5p 0 4612.5p 0 4637.5p {vdd} 5112.5p
+ {vdd} 5137.5p 0 6112.5p 0 6137.5p {vdd} 6612.5p {vdd} 6637.5p 0 7112.5p 0 7137.5p {vdd}
+ 7612.5p {vdd} 7637.5p 0 8612.5p 0 8637.5p {vdd} 9112.5p {vdd} 9137.5p 0 10112.5p 0
+ 10137.5p {vdd} 10612.5p {vdd} 10637.5p 0 11112.5p 0 11137.5p {vdd} 11612.5p {vdd} 11637.5p
+ 0 12612.5p 0 12637.5p {vdd} 13112.5p {vdd} 13137.5p 0 )
Rs_dmp3 dmp3_s dmp3_a 100
Xbuf_dmp3 0 vdd_log dmp3_a dmp3 BUFx4_ASAP7_75t_R
Vs_dlp0 dlp0_s 0 pwl(
+ 0.0p 0 237.5p 0 262.5p {vdd} 737.5p {vdd} 762.5p 0 1737.5p 0 1762.5p {vdd} 2237.5p {vdd}
+ 2262.5p 0 2737.5p 0 2762.5p {vdd} 3237.5p {vdd} 3262.5p 0 4237.5p 0 4262.5p {vdd} 4737.5p
+ {vdd} 4762.5p 0 5737.5p 0 5762.5p {vdd} 6237.5p {vdd} 6262.5p 0 6737.5p 0 6762.5p {vdd}
+ 7237.5p {vdd} 7262.5p 0 8237.5p 0 8262.5p {vdd} 8737.5p {vdd} 8762.5p 0 9737.5p 0 9762.5p
+ {vdd} 10237.5p {vdd} 10262.5p 0 10737.5p 0 10762.5p {vdd} 11237.5p {vdd} 11262.5p 0
+ 12237.5p 0 12262.5p {vdd} 12737.5p {vdd} 12762.5p 0 )
Rs_dlp0 dlp0_s dlp0_a 100
Xbuf_dlp0 0 vdd_log dlp0_a dlp0 BUFx4_ASAP7_75t_R
Vs_dlp1 dlp1_s 0 pwl(
+ 0.0p 0 1362.5p 0 1387.5p {vdd} 2862.5p {vdd} 2887.5p 0 3362.5p 0 3387.5p {vdd} 3862.5p
+ {vdd} 3887.5p 0 5362.5p 0 5387.5p {vdd} 6862.5p {vdd} 6887.5p 0 7362.5p 0 7387.5p {vdd}
+ 7862.5p {vdd} 7887.5p 0 9362.5p 0 9387.5p {vdd} 10862.5p {vdd} 10887.5p 0 11362.5p 0
+ 11387.5p {vdd} 11862.5p {vdd} 11887.5p 0 )
Rs_dlp1 dlp1_s dlp1_a 100
Xbuf_dlp1 0 vdd_log dlp1_a dlp1 BUFx4_ASAP7_75t_R
Vs_dlp2 dlp2_s 0 pwl(
+ 0.0p 0 987.5p 0 1012.5p {vdd} 1487.5p {vdd} 1512.5p 0 2487.5p 0 2512.5p {vdd} 2987.5p
+ {vdd} 3012.5p 0 3487.5p 0 3512.5p {vdd} 3987.5p {vdd} 4012.5p 0 4987.5p 0 5012.5p {vdd}
+ 5487.5p {vdd} 5512.5p 0 6487.5p 0 6512.5p {vdd} 6987.5p {vdd} 7012.5p 0 7487.5p 0 7512.5p
+ {vdd} 7987.5p {vdd} 8012.5p 0 8987.5p 0 9012.5p {vdd} 9487.5p {vdd} 9512.5p 0 10487.5p 0
+ 10512.5p {vdd} 10987.5p {vdd} 11012.5p 0 11487.5p 0 11512.5p {vdd} 11987.5p {vdd} 12012.5p
+ 0 12987.5p 0 13012.5p {vdd} )
Rs_dlp2 dlp2_s dlp2_a 100
Xbuf_dlp2 0 vdd_log dlp2_a dlp2 BUFx4_ASAP7_75t_R
Vs_dlp3 dlp3_s 0 pwl(
+ 0.0p {vdd} 1612.5p {vdd} 1637.5p 0 2112.5p 0 2137.5p {vdd} 3112.5p {vdd} 3137.5p 0 3612.5p
+ 0 3637.5p {vdd} 5612.5p {vdd} 5637.5p 0 6112.5p 0 6137.5p {vdd} 7112.5p {vdd} 7137.5p 0
+ 7612.5p 0 7637.5p {vdd} 9612.5p {vdd} 9637.5p 0 10112.5p 0 10137.5p {vdd} 11112.5p {vdd}
+ 11137.5p 0 11612.5p 0 11637.5p {vdd} )
Rs_dlp3 dlp3_s dlp3_a 100
Xbuf_dlp3 0 vdd_log dlp3_a dlp3 BUFx4_ASAP7_75t_R

** DUT: the four mux4 of analog/tx.sp, sharing the clocks, loaded by the rest of tx as in the
** lane (two s2d and two pre-drivers on each MSB rail, one of each on each LSB rail, the driver;
** wire_local on every net between them). Level codes lm = 2, ll = 3 and de-emphasis code 0,
** tied to vdd_drv or vss; iref = 100 uA/res_scale into the driver; the pad into 50 ohm
** {50*res_scale} standing for the terminated line.
Xtx dmm0 dmm1 dmm2 dmm3 dlm0 dlm1 dlm2 dlm3 dmp0 dmp1 dmp2 dmp3 dlp0 dlp1 dlp2 dlp3
+ ck0 ck90 ck180 ck270 vdd_drv vdd_drv 0 0 vdd_drv vdd_drv vdd_drv 0 0 0 0 0 0 0 0
+ iref pad vdd_ser vdd_drv 0 tx
Iiref vdd_drv iref {100u/res_scale}
Rline pad 0 {50*res_scale}

** measures
.tran 0.25p 13.250n 0 0.5p
.control
run
let tstop = 1.325000e-08
let tend = time[length(time)-1]
if tend lt tstop*0.9999
  echo "Error: the transient stopped at $&tend s, before its end time"
  quit 1
end
* power over the two measured repeats (64 UI, 16 clock periods)
let tm0 = 1n + 32*125p
let tm1 = 1n + 96*125p
meas tran qser integ i(Vser) from=$&tm0 to=$&tm1
let vsup = v(vdd_ser)[length(time)-1]
let ser_power_uw = -qser*vsup/(tm1-tm0)*1e6
let ser_energy_pj_bit = -qser*vsup/(tm1-tm0)/16e9*1e12
* (printed here: linearize makes a new plot, where these vectors are not seen)
print ser_power_uw ser_energy_pj_bit
* crossing times and the clock charge on a uniform grid
linearize v(xtx.sm) v(vdd_ser) i(Vs_ck0) i(Vs_ck90) i(Vs_ck180) i(Vs_ck270)
let vsup = v(vdd_ser)[length(time)-1]
let dt = time[1]-time[0]
let tm0 = 1n + 32*125p
let tm1 = 1n + 96*125p
let j0 = floor((tm0 - time[0])/dt + 0.5)
let j1 = floor((tm1 - time[0])/dt + 0.5)
let ick = i(Vs_ck0)*(i(Vs_ck0) lt 0) + i(Vs_ck90)*(i(Vs_ck90) lt 0) + i(Vs_ck180)*(i(Vs_ck180) lt 0) + i(Vs_ck270)*(i(Vs_ck270) lt 0)
let qck = -mean(ick[j0, j1 - 1])*(j1 - j0)*dt
let clk_power_uw = qck*vsup/(tm1-tm0)*1e6
let clk_charge_fc = qck/16*1e15
let vh = vsup*0.5
let v20 = vsup*0.2
let v80 = vsup*0.8
compose pat values 1 0 1 1 0 0 1 1 1 0 0 0 1 1 1 1 0 0 0 0 1 0 1 0 0 1 1 0 1 0 0 1 1 0 1 1 0 0 1 1 1 0 0 0 1 1 1 1 0 0 0 0 1 0 1 0 0 1 1 0 1 0 0 1
let y = v(xtx.sm)
* latency: the first edge of the measured region that follows two equal bits
let k = 2
let klat = 0
while k lt 64
  if klat = 0
    if pat[k] ne pat[k-1]
      if pat[k-1] = pat[k-2]
        let klat = k
      end
    end
  end
  let k = k + 1
end
* search the edge from the clock edge that opens its UI to 110 ps after it
let i0 = floor((1n + (32+klat)*125p - time[0])/dt)
let w = y[i0, i0 + floor(110p/dt)]
if pat[klat] = 1
  let nb = mean(w lt vh)*length(w)
else
  let nb = mean(w gt vh)*length(w)
end
let lat = nb*dt
* pattern: sample each UI at its centre
let nerr = 0
let k = 0
while k lt 64
  let ic = floor((1n + (32+k)*125p + 62.5p + lat - time[0])/dt + 0.5)
  let yb = y[ic] gt vh
  if yb ne pat[k]
    let nerr = nerr + 1
  end
  let k = k + 1
end
let pattern_errors = nerr
let pattern_bits = 64
print pattern_errors pattern_bits
if nerr gt 0
  echo "Error: mux4 output differs from the pattern in $&nerr UIs; edges not measured"
  quit 1
end
* every edge: vdd/2 crossing and 20/80 % crossings inside +-40 ps of grid plus latency
let nw = floor(80p/dt)
let sdev = 0
let dmin = 1
let dmax = -1
let wdev = 0
let nbad = 0
let nr = 0
let nf = 0
let sr = 0
let sf = 0
let k = 1
while k lt 64
  if pat[k] ne pat[k-1]
    let tg = 1n + (32+k)*125p
    let i0 = floor((tg + lat - 40p - time[0])/dt)
    let ts = time[i0]
    let w = y[i0, i0 + nw]
    if pat[k] = 1
      let te = ts + mean(w lt vh)*length(w)*dt
      let t2 = ts + mean(w lt v20)*length(w)*dt
      let t8 = ts + mean(w lt v80)*length(w)*dt
      let sr = sr + (t8 - t2)
      let nr = nr + 1
      if w[0] gt v20
        let nbad = nbad + 1
      end
      if w[nw] lt v80
        let nbad = nbad + 1
      end
    else
      let te = ts + mean(w gt vh)*length(w)*dt
      let t8 = ts + mean(w gt v80)*length(w)*dt
      let t2 = ts + mean(w gt v20)*length(w)*dt
      let sf = sf + (t2 - t8)
      let nf = nf + 1
      if w[0] lt v80
        let nbad = nbad + 1
      end
      if w[nw] gt v20
        let nbad = nbad + 1
      end
    end
    let dev = te - tg
    let sdev = sdev + dev
    if dev lt dmin
      let dmin = dev
    end
    if dev gt dmax
      let dmax = dev
    end
  end
  let k = k + 1
end
if nbad gt 0
  echo "Error: $&nbad edge windows of 80 ps do not hold their whole edge; edges not measured"
  quit 1
end
let dmean = sdev/(nr+nf)
let y_latency_ps = dmean*1e12
let y_skew_ps = 1e12*(dmax - dmean)
if (dmean - dmin) gt (dmax - dmean)
  let y_skew_ps = 1e12*(dmean - dmin)
end
let y_rise_ps = sr/nr*1e12
let y_fall_ps = sf/nf*1e12
let y_edges = nr + nf
print y_latency_ps y_skew_ps y_rise_ps y_fall_ps y_edges
print clk_power_uw clk_charge_fc
.endc
.end
