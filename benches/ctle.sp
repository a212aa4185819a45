* ctle: the receive equaliser as the lane has it, loaded by six slicers
*
* What it runs: the DRAM end of the lane without the line: a source behind 50 ohm standing for
* the line (fixed, as the channel's board and package elements are), the pad's 200 fF of pad and
* ESD capacitance ({200f*cap_scale}, on-die), the 50 ohm termination to vss ({50*res_scale}, as
* in analog/rx.sp), the pad's wire load, the ctle (analog/ctle.sp) from its own supply vdd_ctle,
* its code pins pk0 pk1 at static levels behind 100 ohm, its output slin with its wire load and the
* inp of six slicers (analog/slicer.sp), three on ck and three on ckb, as in rx; each slicer's inn
* sits at a ladder window's nominal threshold
* (analog/vladder.sp: 0.1713, 0.3177, 0.4551 of vdd) behind 1 kohm with 500 fF, as a selector's
* output with its hold capacitor (analog/vsel.sp); q and qb drive kit cell inputs
* (BUFx2_ASAP7_75t_R). The clocks are 0..vdd trapezoids of 25 ps edges behind 100 ohm; ck stays
* low (the slicers in reset) until 6 ns, then both clocks run at 4 GHz.
* Analyses (the post script benches/ctle_post.py reads their data and prints the figures):
*   op + ac   the pad at 150 mV (mid-level: the source's DC value is 150 mV times
*             1 + 1/res_scale, the line's 50 ohm against the termination's {50*res_scale}),
*             the slicers in reset: ctle_ac.txt holds
*             v(slin) and v(pad), complex, 10 MHz .. 40 GHz, 50 points a decade; the response
*             is taken from the pad node to slin (the ctle's own, without the pad's pole)
*   dc        the source swept 0 .. 0.8 V in 4 mV steps (the pad 0 .. 356 mV at ff, 0 .. 436 mV
*             at ss, in steps of the same share):
*             ctle_dc.txt holds v(pad), v(slin) and the ctle's supply current; the four levels of
*             the linearity pattern are slin where the pad is at 0, 100, 200, 300 mV
*   tran      from the operating point, the pad at 100 mV, a step to 200 mV at 1 ns with a
*             10 ps edge (0..100 %), held to the end; ck and ckb start at 6 ns, the pad held at
*             200 mV: ctle_tran.txt holds the raw time points of v(pad), v(slin), v(ck), v(ckb),
*             before any linearize; step 1 ps, to 8 ns
*   per code  then, for each peaking code 0 .. 3 in turn (the code pins' sources altered): op,
*             the same ac (ctle_ac_kK.txt) and the same dc sweep (ctle_dc_kK.txt); the analyses
*             above run at the deck's peaking_code (the reset code 1 unless a run sets it), which
*             the log echoes as `peaking_code = N`
* The source of the step stands for the line's end: the pad's own pole (25 ohm || 200 fF, 5 ps)
* shapes the edge that the ctle sees, as in the lane.
* What it does not prove: the eye (the lane bench carries PRBS7 through the channel); offset
* under mismatch (no mismatch is drawn); noise (ngspice's devices are silent in transient); the
* slicers' decisions (no figure reads q); corners other than the run's; the step and the
* kickback at codes other than the deck's peaking_code (a run with peaking_code set gives them).

* ---- parameters (defaults for a run by hand; signoff's header comes after and wins)
.param vdd=0.7 res_scale=1 cap_scale=1 wire_local=0.15f wire_clk=1f

* ---- supplies: the ctle apart, to read its current; slicers and kit cells on vdd
Vdd_ctle vdd_ctle 0 {vdd}
Vdd vdd 0 {vdd}

* ---- the line's end: 50 ohm source, pad capacitance, termination, wire load
Vsrc src 0 DC {0.15*(1+1/res_scale)} AC 1
+ PWL(0 {0.1*(1+1/res_scale)} 1n {0.1*(1+1/res_scale)} 1.01n {0.2*(1+1/res_scale)})
Rline src pad 50
Cpad pad 0 {200f*cap_scale}
Rterm pad 0 {50*res_scale}
Cw_pad pad 0 {wire_local*cap_scale}

* ---- the peaking code: the code of the project's rows (dc, tran and the first ac), the reset
* code 1 unless a run sets peaking_code; the code pins are static levels behind 100 ohm. The
* control section refuses a code that is not a whole number from 0 to 3.
.param peaking_code=1
.csparam peaking_code={peaking_code}
.csparam vdd_code={vdd}
Vpk0 pk0_src 0 {vdd*(peaking_code-2*floor(peaking_code/2))}
Vpk1 pk1_src 0 {vdd*floor(peaking_code/2)}
Rpk0 pk0_src pk0 100
Rpk1 pk1_src pk1 100
Cw_pk0 pk0 0 {wire_local*cap_scale}
Cw_pk1 pk1 0 {wire_local*cap_scale}

* ---- the device under test
Xctle pad slin pk0 pk1 vdd_ctle 0 ctle
Cw_slin slin 0 {wire_local*cap_scale}

* ---- clocks: low until 6 ns, then 4 GHz, ckb the complement, behind 100 ohm
Vck ck_src 0 PULSE(0 {vdd} 6.1n 25p 25p 100p 250p)
Vckb ckb_src 0 PULSE(0 {vdd} 6.225n 25p 25p 100p 250p)
Rck ck_src ck 100
Rckb ckb_src ckb 100
Cw_ck ck 0 {wire_clk*cap_scale}
Cw_ckb ckb 0 {wire_clk*cap_scale}

* ---- thresholds: the ladder's nominal thresholds behind a selector's output
Vth0 th0_src 0 {0.171286*vdd}
Vth1 th1_src 0 {0.317714*vdd}
Vth2 th2_src 0 {0.455143*vdd}
Rth0 th0_src th0 1k
Rth1 th1_src th1 1k
Rth2 th2_src th2 1k
Cth0 th0 0 500f
Cth1 th1 0 500f
Cth2 th2 0 500f

* ---- six slicers on slin, as in rx: 0..2 on ck, 3..5 on ckb
Xsl0 slin th0 ck q0 qb0 vdd 0 slicer
Xsl1 slin th1 ck q1 qb1 vdd 0 slicer
Xsl2 slin th2 ck q2 qb2 vdd 0 slicer
Xsl3 slin th0 ckb q3 qb3 vdd 0 slicer
Xsl4 slin th1 ckb q4 qb4 vdd 0 slicer
Xsl5 slin th2 ckb q5 qb5 vdd 0 slicer
Xbq0 0 vdd q0 yq0 BUFx2_ASAP7_75t_R
Xbqb0 0 vdd qb0 yqb0 BUFx2_ASAP7_75t_R
Xbq1 0 vdd q1 yq1 BUFx2_ASAP7_75t_R
Xbqb1 0 vdd qb1 yqb1 BUFx2_ASAP7_75t_R
Xbq2 0 vdd q2 yq2 BUFx2_ASAP7_75t_R
Xbqb2 0 vdd qb2 yqb2 BUFx2_ASAP7_75t_R
Xbq3 0 vdd q3 yq3 BUFx2_ASAP7_75t_R
Xbqb3 0 vdd qb3 yqb3 BUFx2_ASAP7_75t_R
Xbq4 0 vdd q4 yq4 BUFx2_ASAP7_75t_R
Xbqb4 0 vdd qb4 yqb4 BUFx2_ASAP7_75t_R
Xbq5 0 vdd q5 yq5 BUFx2_ASAP7_75t_R
Xbqb5 0 vdd qb5 yqb5 BUFx2_ASAP7_75t_R
* the slicers in reset hold their NOR latches: start them at q low, qb high
.nodeset v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0
.nodeset v(qb0)={vdd} v(qb1)={vdd} v(qb2)={vdd} v(qb3)={vdd} v(qb4)={vdd} v(qb5)={vdd}

.include ../analog/ctle.sp
.include ../analog/slicer.sp

.save v(pad) v(slin) v(ck) v(ckb) i(vdd_ctle)

.control
set noaskquit
set wr_vecnames
if peaking_code < 0 | peaking_code > 3 | peaking_code <> floor(peaking_code)
  echo "Error: peaking_code is not a whole number from 0 to 3"
  quit
end
echo "peaking_code = $&peaking_code"
* small signal about the mid-level: the source's DC value puts the pad at 150 mV
op
ac dec 50 10meg 40g
wrdata ctle_ac.txt v(slin) v(pad)
* the DC transfer of the linearity pattern's range
dc Vsrc 0 0.8 0.004
wrdata ctle_dc.txt v(pad) v(slin) i(vdd_ctle)
* the step between two pad levels, then the slicers clocked
tran 1p 8n 0 1p
wrdata ctle_tran.txt v(pad) v(slin) v(ck) v(ckb)
* each peaking code in turn: its small signal and its DC transfer
foreach code 0 1 2 3
  let pk1_bit = floor($code/2)
  let pk0_bit = $code - 2*pk1_bit
  alter Vpk0 dc = pk0_bit*vdd_code
  alter Vpk1 dc = pk1_bit*vdd_code
  op
  ac dec 50 10meg 40g
  wrdata ctle_ac_k{$code}.txt v(slin) v(pad)
  dc Vsrc 0 0.8 0.004
  wrdata ctle_dc_k{$code}.txt v(pad) v(slin) i(vdd_ctle)
end
.endc
.end
