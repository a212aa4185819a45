# ebb-quad datasheet

ebb-quad is the write-data slice of a GDDR-style PAM4 memory interface: eight DQ lanes and a
forwarded WCK at 8 GBd PAM4 (16 Gb/s a pin), on the ASAP7 predictive FinFET kit at 0.7 V. A lane
runs from the controller's logic through a quarter-rate serialiser, a one-slice PMOS
current-mode driver with post-cursor de-emphasis, a lossy channel of the project's own
(packages, 50 mm of board, a coupled neighbour), and the DRAM's 50 ohm termination, receive
equaliser and six StrongARM slicers, clocked from WCK through a buffer, a 64-code phase
interpolator and a clock driver. The controller's logic (SystemVerilog) trains each lane's
codes itself: the PI phase, the six thresholds, the two level trims, the de-emphasis and the
equaliser's peaking code. The README has the block diagram.

Sources of the figures, as each row names them:
- **schematic**: the hand-written transistor netlists (`analog/*.sp`) with junction areas and
  the specification's estimated wire loads (0.15 fF a local net, 1 fF a clock net), simulated in
  ngspice 45 with the kit's BSIM-CMG models;
- **model**: the bit-by-bit model of 8 lanes and WCK (`model/`), built at each corner from the
  transistor benches of the blocks in the same run; its error rates and margins are estimates;
- **layout**: the logic placed and routed by the kit's stock OpenROAD flow (`flow/`), timed at
  the kit's slow and fast corners;
- **RTL**: the logic's own benches (cocotb with Verilator, Icarus).

Each figure names the run that made it (`docs/runs.md` records every run's command). The limits
are the specification's. What is not met is listed at the end, with its reason, as in
`signoff/pending`. Only `signoff run`'s SIGNOFF PASS is a sign-off; the project's CI run Z29
(2026-12-22, the receive equaliser ctle v9) ended SIGNOFF OPEN, every failing item on the pending
list (docs/runs.md, "CI run Z29 (2026-12-22)"), with the figures of CI runs Z28 .. Z24 on the
same circuits and parameter files, so the tables cite Z24 where they changed with ctle v9. Figures
from benches that the change did not touch cite the earlier runs that made them (Z9, Z13, Z20,
Z22).

## Pins

### The analog lane (`analog/lane.sp`, one DQ lane)
| pins | dir | what |
|---|---|---|
| dm0..dm3, dl0..dl3 | in | MSB and LSB main streams, 2 GBd CMOS each, four to a serialiser |
| pm0..pm3, pl0..pl3 | in | MSB and LSB post-cursor streams: the inverted copy one UI late |
| ck0 ck90 ck180 ck270 | in | quarter-rate clocks, 2 GHz |
| lm0..lm3, ll0..ll3 | in | level trim of the MSB and LSB pre-drivers, thermometer 0..4 |
| d0..d6 | in | de-emphasis, thermometer 0..7 (k of 17 tail units on the post tap) |
| iref | in | driver reference current, 100 uA |
| wi wib wq wqb | in | 4 GHz WCK quadrature |
| s0 s1, t0..t15 | in | PI code: quadrant (binary), units (thermometer); 64 codes of 3.906 ps |
| ibias | in | interpolator bias current, 25 uA |
| cK0..cK4 (K = 0..5) | in | threshold code of slicer K, 5-bit binary, 2.58 mV a code over about +-40 mV |
| pk0 pk1 | in | the receive equaliser's peaking code (code = pk0 + 2 pk1, reset 1) |
| qK, qbK (K = 0..5) | out | slicer decisions: K = 0, 1, 2 on ck (even symbols), 3, 4, 5 on ckb (odd) |
| pad_tx, pad_rx | - | the controller's and the DRAM's pads (200 fF each) |
| na, nb | - | the coupled neighbour DQ's two ends |
| vdd_ser, vdd_drv, vdd_wck, vdd_rx, vss | - | the four supply domains and ground |

### The logic (`rtl/ebb_quad_top.sv`, 8 lanes)
| port | dir | width | what |
|---|---|---|---|
| clk_word_i | in | 1 | word clock, 1 GHz: one 16-bit word a lane a cycle |
| clk_fast_i | in | 1 | the 8:4 stage's clock, 2 GHz, from the same source (rising with every word clock edge) |
| rst_ni | in | 1 | reset, active low, asserted asynchronously, released on the word clock |
| tx_lines_o | out | 8 x 16 | each lane's four rails (MSB, LSB main; MSB, LSB post) of four 2 GBd streams, on the fast clock |
| rx_q_i | in | 8 x 24 | each lane's 8 symbols a word, 3 slicer decisions a symbol |
| lvl_msb_o, lvl_lsb_o | out | 8 x 4 each | level trims, thermometer |
| deemph_o | out | 8 x 7 | de-emphasis, thermometer |
| pi_s_o, pi_t_o | out | 8 x 2, 8 x 16 | PI quadrant and units |
| th_c_o | out | 8 x 30 | six 5-bit threshold codes a lane |
| pk_o | out | 8 x 2 | the receive equaliser's peaking code |
| wdata_i | in | 8 x 16 | mission words, sent when PRBS is off |
| train_start_i, train_done_o, train_busy_o | in, out, out | 1 each | start (rising level), done (every lane trained), busy |
| reg_req_i, reg_we_i, reg_addr_i, reg_wdata_i, reg_rdata_o, reg_err_o | | 1, 1, 8, 16, 16, 1 | register access (the map is in the top's header) |

## Supplies and operating conditions
| | min | typ | max |
|---|---|---|---|
| supply (every domain) | 0.665 V (ss) | 0.70 V | 0.735 V (ff) |
| temperature | 0 C (ff) | 25 C (tt) | 105 C (ss) |
| resistors (ideal, on-die) | x0.8 (ff) | x1.0 | x1.2 (ss) |
| capacitors (on-die) | x0.9 (ff) | x1.0 | x1.1 (ss) |
| symbol rate | | 8 GBd (UI 125 ps) | |
| serialiser clocks | | four 2 GHz phases, 50 % duty, from the controller | |
| WCK | | 4 GHz quadrature, forwarded | |
| reference currents | | iref 100 uA, ibias 25 uA (each I/res_scale, from an on-die resistor) | |
| threshold offset of a one-fin device (mismatch) | | 15 mV sigma, over sqrt(nfin) | |

Supply domains: `vdd_ser` (four serialisers), `vdd_drv` (s2d, pre-drivers, driver), `vdd_wck`
(WCK buffer, interpolator, clock driver), `vdd_rx` (equaliser, ladder, selectors, slicers); one
ground. The logic runs on the kit's standard cells at the stock flow's corners (slow: SS
libraries; fast: FF libraries).

## Modes
- **Reset** (rst_ni low): every flip-flop at its reset value; the codes at level 2/3,
  de-emphasis 1, PI 0, thresholds 16, peaking 1; PRBS on (the reset test checks every output
  bit for x or z around reset: RTL, run T3).
- **PRBS7** (CTRL bit 0, reset 1): every lane sends the shared PRBS7 word (x^7 + x^6 + 1), and
  each lane's checker locks on it and counts bit errors and, for each slicer, the decisions that
  differ from those expected.
- **Training** (a rising train_start_i): every lane at once, on PRBS7: acquisition, threshold and
  PI passes, the level trim over de-emphasis 0..3, the peaking code and the two level codes,
  then final PI and threshold passes; train_done_o when every lane is done, a watchdog at 50,000
  word clocks (the worst case is 47,282). The top's header gives the schedule and its waits.
  The trained codes hold at the temperature and supply of the training; train again after
  either moves (on the codes trained at tt, 25 C and 0.70 V, the same tt lane at 105 C and 0.665 V makes
  no error in 144 symbols but its smallest sub-eye at +-15 mV is 0.256 UI wide, against 0.377 UI
  on codes trained there and the 0.30 UI asked at each corner; runs TH1, TH3b). Start the
  training once data has run long enough after power-up or an idle for the equaliser's level
  loop to settle at the data's mean (a time constant of about 0.85 us; see "The receive
  equaliser at each pad level").
- **Mission** (CTRL bit 0 low, no training): each lane sends its wdata_i word, Gray-coded with
  its post-cursor copies. A burst after an idle starts with the equaliser's levels off their
  trained thresholds until the level loop settles again (see "The receive equaliser at each pad
  level").
- **Register access** (one word clock a request): CTRL, STATUS, CYCLES, SUMMARY and, for each
  lane, its codes (read and write while not training), flags, error counts and the offsets that
  the training measured.

## Every row of the specification
Every row of the specification's table at every corner that it names, then the project's own
design bounds. RLM is read in the form 6·Smin/(VD − VA), Smin = ½·min(VB − VA, VC − VB,
VD − VC), on the linearity pattern's settled levels (*Design of a PAM4 transmitter for a
PAM4-binary bridge*, Section 2.2, whence the 0.92 too); in the IEEE 802.3 ES1/ES2 form, min(3·ES1,
3·ES2, 2 − 3·ES1, 2 − 3·ES2), the same levels of rlm_trained read 0.906 / 0.913 / 0.802 at tt / ss
/ ff and miss 0.92 at every corner (run RI1 on Z22's lane folders, ctle v7's trained codes). De-emphasis is read as 20·log10 of the
first UI's step from the settled low over the settled swing of a full-scale step; the
transition over non-transition form reads higher at every code from 1 up (with ideal tail units
at code k of 17 on the post tap, (17 − k)/(17 − 2k) in this form against 17/(17 − 2k)). The
figures are from CI run Z24 (`signoff run
signoff/ebb_quad.toml` on a clean clone, 2026-12-22). The source of each row is named at the end
of its text: schematic, model, RTL, channel model or layout. A stretch row gates nothing; a row
marked "reported" has no limit. "not measured": the run printed no figure for it (the routed
layout's rows, whose detailed route CI does not run).
<!-- rows begin -->
Generated by tools/datasheet_rows.py from run Z24's values.csv and table.md (signoff's statuses, copied); regenerate, don't edit.

| row | what | limit | tt | ss | ff | status (signoff) |
|---|---|---|---|---|---|---|
| prbs_tt_errors | PAM4 PRBS7 at 8 GBd through pads and channel, symbols in error, typical corner (schematic) | 0 symbols | 0 |  |  | met on the schematic |
| prbs_tt_symbols | PAM4 symbols compared with those sent, typical corner (schematic) | >= 127 symbols | 144 |  |  | met on the schematic |
| prbs_errors | PAM4 PRBS7 at 8 GBd through pads and channel, symbols in error, every corner (schematic) | 0 symbols | 0 | 0 | 0 | met on the schematic |
| prbs_symbols | PAM4 symbols compared with those sent, every corner (schematic) | >= 127 symbols | 144 | 144 | 144 | met on the schematic |
| rlm_0db | RLM at the driver pad after level trim, de-emphasis off (schematic) | >= 0.92 | 0.9609 | 0.9824 | 0.9313 | met on the schematic |
| rlm_trained | RLM at the driver pad after level trim, at the trained de-emphasis (schematic) | >= 0.92 | 0.9606 | 0.9822 | 0.9311 | met on the schematic |
| rlm_0db_stretch (stretch) | RLM at the driver pad, de-emphasis off, stretch (schematic) | >= 0.95 | 0.9609 | 0.9824 | 0.9313 | missed on the schematic (stretch) |
| rlm_trained_stretch (stretch) | RLM at the driver pad, trained de-emphasis, stretch (schematic) | >= 0.95 | 0.9606 | 0.9822 | 0.9311 | missed on the schematic (stretch) |
| subeye_height | smallest PAM4 sub-eye at the slicer input, height at its centre, noiseless (schematic) | >= 40 mV | 76.03 | 60.91 | 76.78 | met on the schematic |
| subeye_width | smallest PAM4 sub-eye at the slicer input, width at +-15 mV about its threshold, noiseless (schematic) | >= 0.3 UI | 0.4883 | 0.2674 | 0.5239 | missed on the schematic |
| energy | energy of serialiser, driver, WCK path and receiver per bit carried, typical corner (schematic) | 0 .. 2.2 pJ/bit | 1.111 |  |  | met on the schematic |
| agree_height | model against transistors on the smallest sub-eye's height, at each corner (model and schematic) | 0 .. 20 % | 5.686 | 5.128 | 0.382 | met on the schematic |
| agree_width | model against transistors on the smallest sub-eye's width, at each corner (model and schematic) | 0 .. 20 % | 5.127 | 2.921 | 0.6361 | met on the schematic |
| pi_dnl | phase interpolator, largest /DNL/ over its 64 codes, LSB of 3.906 ps (schematic, block bench) | 0 .. 1 LSB | 0.2793 | 0.5482 | 0.255 | met on the schematic |
| pi_monotonic | phase interpolator, steps of its 64 codes that do not move the phase forward (schematic, block bench) | 0 steps | 0 | 0 | 0 | met on the schematic |
| pi_dnl_wire2x | phase interpolator DNL with the wire loads of the interpolator and WCK buffer doubled (schematic, block bench) | 0 .. 1 LSB | 0.3129 | 0.5535 | 0.2533 | met on the schematic |
| pi_monotonic_wire2x | phase interpolator monotonicity with the wire loads of the interpolator and WCK buffer doubled (schematic, block bench) | 0 steps | 0 | 0 | 0 | met on the schematic |
| deemph_max | post-cursor de-emphasis at the driver pad, largest code (schematic) | >= 6 dB | 9.274 | 8.777 | 9.366 | met on the schematic |
| deemph_off | post-cursor de-emphasis at the driver pad, code 0 (schematic) | -0.5 .. 0.5 dB | -0.09111 | -0.09758 | -0.03271 | met on the schematic |
| offset_sigma | slicer input-referred offset, sigma over the fixed seeds, before trim; the model assumes 11 mV (schematic) | 0 .. 11 mV | 5.582 |  |  | met on the schematic |
| mismatch_pi_dnl | phase interpolator, largest /DNL/ over the fixed mismatch seeds (schematic) | 0 .. 1 LSB | 0.5327 |  |  | met on the schematic |
| mismatch_samples | mismatch seeds simulated (schematic) | >= 20 seeds | 20 |  |  | met on the schematic |
| channel_loss | channel insertion loss at 4 GHz between 50 ohm ports, packages and 50 mm trace, pads excluded (channel model) | 8 .. 8.5 dB | 8.234 |  |  | met |
| channel_pulse | peak error of the channel netlist's one-UI pulse response in ngspice against the pulse from an FFT of the S21 of its own RLGC equations, share of the pulse peak (channel model) | 0 .. 5 % | 0.0925 |  |  | met |
| margin | timing margin on the worst sub-eye at an estimated 1e-12 symbol error rate, 1 ps rms jitter on data and WCK, 2 mV rms slicer noise (model) | >= 0.1 UI | 0.0962 | 0 | 0 | missed on the schematic |
| margin_stretch (stretch) | timing margin at an estimated 1e-12 symbol error rate, stretch (model) | >= 0.14 UI | 0.0962 | 0 | 0 | missed on the schematic (stretch) |
| margin_wire2x (stretch) | timing margin with the wire loads of the interpolator and WCK buffer doubled, reported (model) | reported | 0.1116 | 0 | 0.1348 | measured on the schematic (stretch) |
| margin_linear (stretch) | the same margin with linear driver levels and ideal interpolator steps, as a statistical eye would claim, reported (model) | reported | 0.1102 | 0.04324 | 0.1539 | measured on the schematic (stretch) |
| train_time | training from reset to done, the RTL in Verilator on the model of 8 DQ lanes and WCK (model) | 1 .. 50000 word clocks | 47,855 | 47,770 | 47,852 | met on the schematic |
| train_pi | trained PI code against the model's eye centre, worst lane (model) | 0 .. 2 codes | 1 | 2 | 1 | met on the schematic |
| train_threshold | trained slicer threshold codes against the model's eye centre, worst slicer and lane (model) | 0 .. 1 codes | 3 | 4 | 4 | missed on the schematic |
| offset_before (stretch) | largest slicer offset that the training measured before trim, reported (model) | reported | 26.29 | 35.39 | 32.18 | measured on the schematic (stretch) |
| offset_after (stretch) | largest slicer offset that the training measured after trim, reported (model) | reported | 6.452 | 11.03 | 9.484 | measured on the schematic (stretch) |
| logic_failures | failed cases of the logic's self-checking bench, loops closed around the model, a closed-eye case among them (RTL in Verilator) | 0 cases | 7 |  |  | missed |
| logic_cases | cases run by the logic's self-checking bench (RTL in Verilator) | >= 6 cases | 13 |  |  | met |
| reset_unknown | output bits unknown after reset (RTL in Icarus) | 0 bits | 0 |  |  | met |
| reset_outputs | output bits checked after reset (RTL in Icarus) | >= 16 bits | 667 |  |  | met |
| flow_violations | routing violations after the kit's stock OpenROAD flow (layout of the logic) | 0 violations |  |  |  | not measured |
| flow_setup | worst setup slack over the kit's slow and fast corners with a 5 % derate (layout of the logic) | >= 0 ns |  |  |  | not measured |
| flow_hold | worst hold slack over the kit's slow and fast corners with a 5 % derate (layout of the logic) | >= 0 ns |  |  |  | not measured |
| flow_fast_clock | period of the 8:4 stage's clock as the flow timed it (layout of the logic) | 0.05 .. 0.5 ns | 0.5 |  |  | met |
| flow_word_clock | period of the word clock as the flow timed it (layout of the logic) | 0.05 .. 1 ns | 1 |  |  | met |
| ctle_peaking | the project's design bound, not a row of the specification: receive equaliser gain at 4 GHz against DC, pad at 150 mV, loaded by six slicers (schematic) | 3 .. 8 dB | 7.059 | 7.179 | 5.867 | met on the schematic |
| ctle_dc_gain | the project's design bound, not a row of the specification: receive equaliser gain at 10 MHz from the pad to the slicer input, pad at 150 mV (schematic) | >= -0.5 dB | 1.928 | 1.211 | 2.058 | met on the schematic |
| ctle_rlm | the project's design bound, not a row of the specification: RLM of the receive equaliser's held output levels for pad levels 0, 100, 200, 300 mV (from the operating point at the pad's 150 mV, where its level loop settles); at 0.85 the smallest of its three steps is at least 85 % of their mean (schematic) | >= 0.85 | 0.9637 | 0.905 | 0.9824 | met on the schematic |
| ctle_power | the project's design bound, not a row of the specification: receive equaliser power from its supply, pad at 150 mV (schematic); at most 4 mW, 0.25 pJ/bit at 16 Gb/s: the 1 mW bound was set on ctle v4 before its output noise was counted, and 2 mV rms of noise at the slicer input costs current (ctle v7) | 0 .. 4000 uW | 3939 | 3522 | 5216 | missed on the schematic |
| ctle_noise | the project's design bound, not a row of the specification: receive equaliser output noise at the slicer input, rms over 10 MHz .. 35 GHz, pad at 150 mV (schematic); the margin at 1e-12 needs the decision's noise near the slicers' own 2 mV | 0 .. 3 mV | 1.866 | 1.826 | 1.912 | met on the schematic |
| ctle_kick | the project's design bound, not a row of the specification: peak to peak of the slicer input while the six slicers are clocked, pad held at 200 mV (schematic) | 0 .. 4 mV | 2.977 | 2.394 | 3.843 | met on the schematic |
| ctle_level_spread | the project's design bound, not a row of the specification: receive equaliser peaking at 4 GHz against DC at pad levels 0, 150, 300 mV, the largest less the smallest, at the reset code (schematic) | 0 .. 2.5 dB | 0.8888 | 1.287 | 0.5685 | met on the schematic |
| lane_energy_bound | the project's design bound, not a row of the specification (which allows 2.2 pJ/bit): energy of serialiser, driver, WCK path and receiver per bit carried, typical corner (schematic) | 0 .. 1.2 pJ/bit | 1.111 |  |  | met on the schematic |
| ctle_mismatch_unsplit | the project's design bound, not a row of the specification: seeds of the mismatch bench's 20 on which a sub-eye of the receive equaliser's held levels at the slicer input is split by no threshold code of its window (schematic, fixed-seed mismatch) | 0 seeds | 0 |  |  | met on the schematic |
<!-- rows end -->

## Performance at the typical corner (tt, 0.70 V, 25 C)
Codes: those that the training found on the model at tt for the lane of zero offset and skew
(Z24): level 2 (MSB) / 3 (LSB), de-emphasis 0, peaking 2, PI 30. The sub-eyes are read at the
equaliser's output (slin), the RLM and the de-emphasis at the driver pad.

| figure | value | limit | source | run |
|---|---|---|---|---|
| PRBS7 symbols in error, through pads, channel and equaliser | 0 of 144 | 0 of at least 127 | schematic | Z24 |
| smallest sub-eye height at the slicer input (noiseless) | 76.0 mV | >= 40 mV | schematic | Z24 |
| smallest sub-eye width at +-15 mV about its threshold | 0.488 UI | >= 0.30 UI | schematic | Z24 |
| RLM at the driver pad, trained de-emphasis (0) / de-emphasis off, in the form that "Every row of the specification" states | 0.961 / 0.961 | >= 0.92 | schematic | Z24 |
| energy a bit, four domains and the serialisers' clock pins | 1.111 pJ | <= 2.2 pJ (the project's own bound 1.2) | schematic | Z24 |
| model against transistors, smallest sub-eye: height, width at threshold | 5.69 %, 5.13 % | <= 20 % | model and schematic | Z24 |
| the trained codes against the transistor eye's centres (reported): PI, worst threshold | -5.91 codes (-23.1 ps) from the sub-eyes' mean peak phase, -1.44 codes (-5.6 ps) from the middle of the run at which all six sub-eyes are open (the centre that the training aims at); -3.63 codes (-9.4 mV) | | schematic | Z24 |
| de-emphasis at code 0 / code 7 at the driver pad, into the reference load (50 ohm to VSS and 200 fF, the back-termination beside it), the first UI's step from the settled low over the settled swing (the transition over non-transition form reads higher at code 7) | -0.091 dB / 9.27 dB | 0 +- 0.5 / >= 6 dB | schematic | Z9 |
| the same with the channel attached (reported) | -0.96 dB / 8.46 dB | | schematic | Z9 |
| de-emphasis codes 1..6 into the reference load / with the channel attached, in the same form (the transition over non-transition form reads higher at every one of them) | 0.59, 1.28, 2.10, 3.14, 4.49, 6.37 / -0.29, 0.39, 1.21, 2.25, 3.61, 5.51 dB | | schematic | DE11 |
| PI DNL / non-monotonic steps (64 codes) | 0.279 LSB / 0 | <= 1 LSB / 0 | schematic | Z9 |
| PI INL; delay wi to ck at code 0 | 0.72 LSB; 115.2 ps | | schematic | PT1 |
| WCK path power (buffer, interpolator, clock driver) | 323 uW | | schematic | PT1 |
| receive equaliser (ctle v9) at the reset peaking code 1: DC gain, peaking at 4 GHz, power | +1.93 dB, 7.06 dB, 3.94 mW | power <= 4 mW (the project's bound) | schematic | V9-1b, Z24 |
| receive equaliser: peaking at 4 GHz at codes 0, 1, 2, 3 | 7.84, 7.06, 6.57, 6.00 dB | | schematic | V9-1b |
| receive equaliser: output noise, 10 MHz .. 35 GHz; kickback of the six slicers | 1.87 mV rms; 2.98 mV peak to peak | <= 3 mV; <= 4 mV (the project's bounds) | schematic | V9-1b, Z24 |
| the slicers' kickback as the model carries it on ctle v7: each slicer's shift of its sub-eye centre at slin at the aperture (ck low, middle, high; ckb low, middle, high) | +2.85, +1.22, +0.08; +3.20, +1.51, +0.32 mV | | schematic (characterisation) | IN2 |
| channel loss at 4 GHz between 50 ohm ports; pulse against its RLGC equations | 8.234 dB; 0.0925 % | 8.0 .. 8.5 dB; <= 5 % | channel model | Z9 |
| channel NEXT / FEXT at 4 GHz | -33.1 / -41.8 dB | | channel model | C1 |
| slicer: decision errors at +-3 mV, 4 GHz; clock to q; threshold kickback | 0 of 72; 55.5 ps; 1.14 mV peak to peak | | schematic | R2 |
| threshold ladder current | 30.0 uA | | schematic | R1 |

## The receive equaliser at each pad level
ctle v9 (`analog/ctle.sp`, whose header holds the same tables) at the reset peaking code 1. Its
levels at the slicer input, held from the operating point at the pad's 150 mV (its level loop
settled at the data's mean and held; the ctle bench's held levels' transient), in mV, and ctle
v7's on the same bench in brackets (runs V9-1b, V7C; source: schematic). These levels, and
every sub-eye, width and trained code in this datasheet, hold with data running and the level
loop settled at the data's mean. After the pad rests at one level for about the loop's time
constant (0.85 us at tt) or longer, and after power-up, the loop has moved them, and the
sub-eyes sit off their trained thresholds until it settles again. At ss, after a rest at level
0, every level at slin sits 15 to 19 mV low and the two low sub-eyes are 0 UI wide at +-15 mV
about their trained thresholds (run RS1; 0.257 UI with the loop at the data's mean, RS0; the
noiseless run made no error in 144 symbols):
| pad | tt | ss | ff |
|---|---|---|---|
| 0 mV | 42.0 (42.0) | 55.0 (54.9) | 40.5 (40.4) |
| 100 mV | 162.4 (162.4) | 165.7 (165.7) | 163.0 (163.0) |
| 200 mV | 286.6 (286.7) | 279.9 (279.8) | 289.1 (289.2) |
| 300 mV | 402.3 (402.5) | 377.0 (377.0) | 410.1 (410.3) |
| RLM (the project's bound ctle_rlm, >= 0.85) | 0.964 | 0.905 | 0.982 |
The ctle bench's AC about the pad's 0, 150 and 300 mV, each about its own DC operating point:
DC gain (dB), peaking at 4 GHz against DC (dB), -3 dB bandwidth (GHz); run V9-1b:
| pad | tt | ss | ff |
|---|---|---|---|
| 0 mV | +1.09, 6.17, 16.6 | -0.01, 5.89, 12.2 | +1.33, 5.30, 22.1 |
| 150 mV | +1.93, 7.06, 26.8 | +1.21, 7.18, 19.0 | +2.06, 5.87, 35.7 |
| 300 mV | -0.11, 6.87, 26.8 | -4.33, 7.11, 20.0 | +0.96, 5.79, 36.1 |
| peaking spread (the project's bound ctle_level_spread, <= 2.5 dB) | 0.89 dB | 1.29 dB | 0.57 dB |
At the pad's 0 and 300 mV that operating point is not the data's: the level loop follows a static
pad level and moves the main sink to put slin on its line (at ss slin 36.6 mV at the pad's 0 V
against 55.0 mV held), so the bottom level's d2 diode carries less current and the top level's
output stack more than with data (ctle v7, whose loop held the sink at every level, read +0.36,
6.33, 13.6 and -2.16, 7.07, 19.5 at ss). The response about the held bottom and top levels is
not measured (`signoff/pending`, ctle_level_table). The levels' RLM at ss is 0.905 against the
aim of 0.92, and the large fall (pad 300 -> 0 mV) slews at 0.54 .. 0.57 of the same rise: aims
of the design that are not met (`signoff/pending`, ctle_dc_levels, ctle_fall).

## Energy by domain (the lane bench)
The lane bench's energy a bit carried (16 Gb/s), each domain's supply current times its supply
over the run's PRBS window, plus the serialisers' four 2 GHz clock pins (vdd times the charge
the bench's phases push into them, which the controller's clock tree would pay):
| domain | tt | ss | ff | what |
|---|---|---|---|---|
| serialisers: vdd_ser and their clock pins | 0.00297 pJ | 0.00273 pJ | 0.00337 pJ | four mux4 |
| driver path (vdd_drv) | 0.834 pJ | 0.598 pJ | 1.155 pJ | s2d, six pre-drivers, the driver's constant tail current |
| WCK path (vdd_wck) | 0.0202 pJ | 0.0155 pJ | 0.0276 pJ | buffer, interpolator, clock driver |
| receiver (vdd_rx) | 0.254 pJ | 0.220 pJ | 0.343 pJ | equaliser (3.94 mW of it at tt), ladder, selectors, six slicers |
| total | 1.111 pJ (limit 2.2, the project's bound 1.2, at tt) | 0.835 pJ | 1.529 pJ | run Z24 |
The driver's share is its constant current: 75 % of the total at tt; the quiet equaliser's
3.94 mW is 0.25 pJ of it (ctle v7: 1.108 pJ in all, Z20; ctle v4: 0.67 mW, total 0.906 pJ, Z9).

## Training and model (all three corners)
The RTL's training on the bit-by-bit model of 8 lanes and WCK, whose parameters come from the
block characterisation at the same corner in the same run (the receive equaliser at each peaking
code and, for each, its rise and fall steps at the pad's low, middle and high levels); every
lane has its own slicer offsets (11 mV sigma, the specification's) and skew (10 ps rms) from the
seed "slice". Source: model.
| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| training, reset to done, 8 lanes, the worst of the model bench's 8 seeds | 47,855 | 47,770 | 47,852 word clocks | <= 50,000 | Z24 |
| trained PI code against the model's eye centre on the margin's criterion, worst lane and seed | 1 | 2 | 1 code | <= 2 | Z24 |
| trained threshold codes against the same centre, worst slicer and seed | 3 (missed) | 4 (missed) | 4 codes (missed) | <= 1 | Z24 |
| largest sub-eye centre before trim less the lanes' mean / largest distance of a trained threshold from the model's centre, worst seed | 26.3 / 6.5 | 35.4 / 11.0 | 32.2 / 9.5 mV | | Z24 |
| timing margin at an estimated 1e-12 symbol error rate, worst sub-eye, with the front end's noise, the worst of 8 seeds (median) | 0.0962 (0.117; missed) | 0 (0; missed) | 0 (0.127; missed) UI | >= 0.10 | Z24 |
| the noise at the decision point: the slicers' and the equaliser's at the margin lane's peaking code | 2 and 1.87: 2.74 | 2 and 1.83: 2.71 | 2 and 1.91: 2.77 mV rms | | Z24 |
| the same margin with linear levels and ideal 3.906 ps PI steps, at the linear model's own training's codes | 0.110 | 0.043 | 0.154 UI | | Z24 |
| the margin on ctle v7 (its DC sweep as the model's static curve) | 0.0337 | 0 | 0 UI | | Z20 |
| the margin on ctle v4 (10.5 .. 12.7 mV at the decision) | 0 | 0 | 0 UI | | Z18 |
The worst-case training takes 47,282 word clocks (the RTL top's header). The margin is read with
the front end's noise at each decision: the root sum of squares of the specification's 2 mV rms
of slicer noise and the receive equaliser's own output noise at the lane's peaking code, which
the characterisation measures by a `.noise` over 10 MHz .. 35 GHz at each code; 1 ps rms jitter
on data and WCK; 1.29 mV threshold steps after trim. The training itself runs on the model with
the slicers' 2 mV alone (`signoff/pending`, train_noise). The bathtub plot below shows the worst lane at tt. The logic's own
bench: 13 cases, 7 of them missing on train_threshold (Z24; `signoff/pending`, logic_failures).

## Other corners
On the codes that the training found at each corner for the lane of zero offset and skew (ss:
level 2/3, de-emphasis 0, peaking 1, PI 29; ff: level 2/3, de-emphasis 0, peaking 1, PI 31; Z24).
| figure | ss (0.665 V, 105 C) | ff (0.735 V, 0 C) | run |
|---|---|---|---|
| PRBS7 symbols in error | 0 of 144 | 0 of 144 | Z24 |
| smallest sub-eye height at the slicer input | 60.9 mV | 76.8 mV | Z24 |
| smallest sub-eye width at +-15 mV | 0.267 UI (missed) | 0.524 UI | Z24 |
| RLM, trained / off (the form of "Every row of the specification") | 0.982 / 0.982 | 0.931 / 0.931 | Z24 |
| energy a bit | 0.835 pJ | 1.529 pJ | Z24 |
| model against transistors: height, width at threshold | 5.13 %, 2.92 % | 0.38 %, 0.64 % | Z24 |
| the trained codes against the transistor eye's centres: PI (mean peak phase; open run's middle), worst threshold | -5.31, -3.30 codes; +4.25 codes | -6.09, -0.48 codes; -5.44 codes | Z24 |
| receive equaliser (ctle v9) at the reset peaking code 1: DC gain, peaking at 4 GHz, power | +1.21 dB, 7.18 dB, 3.52 mW | +2.06 dB, 5.87 dB, 5.22 mW (the project's 4 mW missed) | V9-1b, Z24 |
| PI DNL / non-monotonic | 0.548 / 0 | 0.255 / 0 | Z9 |
| de-emphasis code 0 / code 7, into the reference load (the first UI's step from the settled low over the settled swing; the transition over non-transition form reads higher at code 7) | -0.098 / 8.78 dB | -0.033 / 9.37 dB | Z9 |
| the same with the channel attached (reported) | -1.60 / 7.14 dB | -0.24 / 9.40 dB | Z9 |
With the channel attached the pad's code 0 moves with the corner by the channel's near end: the
pad sees the controller package's 45 ohm for the first UI and, settled, the line's DC
resistance and the far end's termination (60 ohm at ss, 40 ohm at ff); the rows are read into
the reference load, where the field reads a transmitter's de-emphasis, in the first-UI form of
"Every row of the specification" (the field's ratio of transition to non-transition swing reads
higher at every code from 1 up).

## The WCK wire loads doubled (1x against 2x)
The specification asks how eye width and PI DNL move when the wire loads of the interpolator and
the WCK buffer double (wire_wck_scale = 2). Each cell: 1x; 2x.
| figure | tt | ss | ff | source | runs |
|---|---|---|---|---|---|
| PI DNL (block bench) | 0.279; 0.313 LSB | 0.548; 0.554 LSB | 0.255; 0.253 LSB | schematic | Z9 |
| timing margin (model, the trained codes at each wire load), at the slicers' 2 mV alone | 0.090; 0.099 UI | 0.027; 0.028 UI | 0.130; 0.118 UI | model | Z9 |
| the same with the equaliser's noise counted | 0; 0 UI | 0; 0 UI | 0; 0 UI | model | Z13 |
| smallest sub-eye width at its threshold | 0.455; 0.440 UI | 0.262; 0.253 UI | 0.496; not run | schematic | L11 .. L13; L14, L15 |
| smallest sub-eye width at +-15 mV | 0.319; 0.308 UI | 0; 0 UI | 0.391; not run | schematic | L11 .. L13; L14, L15 |
| smallest sub-eye height | 68.8; 67.5 mV | 37.2; 36.8 mV | 77.7; not run | schematic | L11 .. L13; L14, L15 |
The transistor lane's rows at 2x are of an earlier equaliser (ctle v2): the lane at 2x was not
run on ctle v4 (`make lane-wire2x` runs tt and ss; not in CI). The PI's DNL moves by at most
0.034 LSB with the doubled loads, and the model's margin by at most 0.012 UI.

## Mismatch
The mismatch bench (`benches/mismatch.py`) draws, for each of 20 fixed, named seeds (s01 ..
s20), a threshold offset (BSIM-CMG's delvtrand) of N(0, vt_sigma_1fin/sqrt(nfin)), 15 mV for one
fin, on every device of the six slicers and their threshold selectors, of the WCK buffer, PI
and clock driver (786 devices a seed), and of the receive equaliser (a positive delvtrand lowers
|Vt|, checked on one device of each polarity). Each seed's six slicer offsets come from an 8-step bisection of a DC input
behind the equaliser's output impedance, against the ladder's tap; its PI DNL from one run of the
WCK path over the 64 codes on 3-period dwells at steps of a WCK period / 64, each dwell's
settled phase extrapolated from its last three periods (under mismatch a unit's switching kicks
ck's phase by up to 1 LSB, decaying about 3 times a period); its equaliser's levels at the
slicer input for the pad's 0, 100, 200, 300 mV held from the operating point at the pad's 150 mV
(one transient: the equaliser's level loop settled at the data's mean and held), each sub-eye's
margin being the distance from the tap of its threshold window nearest the middle of its two
levels to the nearer of them (0 or less: no threshold code splits them). At tt (this kit has no
statistical models):
| figure | value | limit | run |
|---|---|---|---|
| slicer input-referred offset, sigma over 120 offsets (20 seeds x 6 slicers), before trim | 5.58 mV (low / middle / high window 6.46 / 4.99 / 5.05 mV) | <= 11 mV | Z9 |
| the offsets' mean; the largest | -3.61 mV (the nominal devices read -3 to -4 mV: the slicers' kickback through the equaliser's output impedance); 20.8 mV | | Z9 |
| PI's largest \|DNL\| over the 20 seeds | 0.533 LSB (seed s08; median 0.323) | <= 1 LSB | Z9 |
| PI non-monotonic steps over the seeds | 0 | | Z9 |
| seeds | 20 | >= 20 | Z9 |
| the model's raw offset sigma (the specification's assumption) | 11 mV | | - |
| the slicer header's linear estimate (one device at a time) | 6.9 mV | | design-time |
| seeds whose receive equaliser (ctle v9) leaves a sub-eye that no threshold code splits (the project's bound) | **0 of 20** (ctle v7: 11, MC1) | 0 | MC6 |
| the equaliser's smallest sub-eye margin over the seeds; the median of each seed's smallest; the copy without mismatch | 55.7 mV (seed s12); 57.3 mV; 56.6 mV | | MC6 |
| spread of the equaliser's four held levels, sigma over the seeds; the largest move of a level | 4.92, 3.52, 2.99, 3.12 mV; 10.9 mV (ctle v7: 84.9 .. 108.9 mV; 274 mV) | | MC6 |
The slicers' own offset sigma (5.58 mV) is half the 11 mV that the model assumes, and for the
slicers alone the model's margins and its training's offsets are the more pessimistic. The
receive equaliser's held levels move by 3.0 .. 4.9 mV rms under the same mismatch (MC6), the
OTA of its level loop the most of it, against threshold windows of +-40 mV: every sub-eye of every
seed keeps a threshold code between its two levels, with 55.7 mV of margin at the least against
56.6 mV without mismatch. The model carries no offset of the equaliser, and the transistor lane
draws no mismatch; at 4.9 mV rms beside the slicers' 5.6 mV the model's 11 mV a slicer still
stands above the two together (7.4 mV by root sum of squares, taking the two as independent). ctle v7's loop put
its 1/40 replica's offsets on slin one for one (85 .. 109 mV rms, 11 of 20 seeds unsplit, MC1;
docs/failures.md, "The receive equaliser under mismatch"). The short PI run agrees with the pi
bench within 0.037 LSB on every step without mismatch (PC25 of "Cheaper PI runs", docs/runs.md).
The bench costs about 46 CPU-minutes in CI on Z9's host and 36 on Z11's (the same bench).

## The logic's layout
The logic (`rtl/`, top `ebb_quad_top`: 8 lanes and the training) through the kit's stock
OpenROAD-flow-scripts asap7 flow (`flow/`): SLVT cells (RVT misses the word clock's training
datapath at the slow corner by 658 ps, LVT by 230 ps), an 84.7 um square die at 40 %
utilisation, one site of cell padding. The SDC is in ps and fF: clk_fast 500 ps and clk_word
1000 ps from one source (timed as synchronous), a 5 % derate early and late, every port delay as
-min and -max (300 ps of the word clock, 150 ps of the fast one), 10 / 5 ps of uncertainty.
| figure | value | limit | source | run |
|---|---|---|---|---|
| cells, flip-flops after synthesis | 17,457, 3,016 | | layout | G1, Z9 |
| fast clock's period as the flow timed it | 0.5 ns | 0.05 .. 0.5 ns | layout (global route) | Z9 |
| word clock's period as the flow timed it | 1.0 ns | 0.05 .. 1.0 ns | layout (global route) | Z9 |
| worst setup slack at the global route, slow / fast corner (placement parasitics) | +10.9 / +243.7 ps | | layout (global route) | Z9 |
| worst hold slack at the global route, slow / fast corner | +9.3 / +7.9 ps | | layout (global route) | Z9 |
| routing violations after the detailed route | not measured: 777 after 3 iterations when stopped | 0 | layout | F6 |
| setup / hold slack after the detailed route | not measured | >= 0 | layout | - |
| the flow's CPU to the global route, one thread | 11.6 minutes (G1); 10.8 in CI (Z9), 7.7 on Z11's host | | | G1, Z9, Z11 |
The detailed route is beyond CI's means (8,465 CPU-s on 4 threads for three iterations, F6), so
CI runs the flow to its global route and the three rows of the routed layout stay open.

## Plots
| plot | what | made by |
|---|---|---|
| ![channel loss](img/channel_loss.png) | the channel's loss, crosstalk and one-UI pulse | `python3 channel/plot_loss.py` (the channel's RLGC equations) |
| ![eye tt](img/eye_tt.png) | the eye at the slicer input at tt, trained codes, 144 PRBS7 symbols (Z20's lane bench on ctle v7, one ngspice run over the frame) | `make plots` from the lane bench's run (footer) |
| ![eye ss](img/eye_ss.png) | the same at ss | `make plots` |
| ![eye ff](img/eye_ff.png) | the same at ff | `make plots` |
| ![bathtub](img/bathtub_tt.png) | the model's bathtub at tt: each slicer's error rate against its phase, the worst lane of 8 (lane 6) of a training on the seed "slice" at its trained codes, on the committed parameter file `model/params/tt.json` (ctle v7, its noise counted: margin 0.110 UI at 1e-12 on that seed; the worst of the model bench's 8 seeds is 0.0337 UI, Z20), drawn on 2026-12-21 | `make plots` (`model/plot_bathtub.py`) |
| ![training trace](img/training_trace.png) | the training on the model at tt: PI codes of 8 lanes, lane 0's thresholds and counts | `make plots` (the logic bench's case train_tt) |
| ![layout](img/layout.png) | the logic's layout at its global route (Z18's flow bench): placed cells, power grid and pins, 87.6 um square; no detailed route | `make plots` (`flow/plot_layout.py`) |

## Not met, with the reason
Each row below stands on `signoff/pending` with its best figure, its analysis and its attempts;
none of them is eased. In brief:
| row | figure | limit | reason |
|---|---|---|---|
| subeye_width | 0.267 UI at ss on ctle v9 (tt 0.488, ff 0.524 UI; Z24) | >= 0.30 UI | on ctle v7 (0.231 UI at ss, Z20, IN2) ckb's low sub-eye was at most 0.270 .. 0.275 UI at any threshold code at ss on the trained level and peaking codes (IN6), the other five 0.31 .. 0.55; the trained thresholds stood 4.1 codes from the transistor centres there, 2.4 of them the model's own waveform (LA1; on ctle v9 +4.25 codes, Z24); ctle v4: 0.133 UI (Z18), best 0.274 (AL2) |
| margin | 0.0962 / 0 / 0 UI at tt / ss / ff (median of the 8 seeds 0.117 / 0 / 0.127; Z24), with 2.74 / 2.71 / 2.77 mV rms at the decision point on ctle v9 (ctle v7 0.0337 / 0 / 0, Z20) | >= 0.10 UI | on ctle v7 the account (README, "Where the margin goes"): the real equaliser's response costs 0.06 / 0.14 / 0.05 UI against an ideal one, the driver's levels and step 0.02 / 0.06 / 0, the centre and the trained codes about 0.02 .. 0.03, and the noise then closes the lanes whose trained thresholds stand 3 .. 5 codes from the centre (train_threshold) |
| train_threshold | 3 / 4 / 4 codes at tt / ss / ff, the worst of the model bench's 8 seeds (Z24; ctle v7 3 / 5 / 3, Z20; ctle v4 4 / 3 / 5, Z18) | <= 1 code | judged against the model's eye centre on the margin's criterion (the centre of each slicer's estimated 1e-12 window, on codes continued past 0 .. 31): a 32-word probe is clean half the time at about 5e-3, where a sub-eye's run is 25 .. 30 codes high, so most runs reach code 0 or 31 of the +-40 mV ladder and the training sees one edge; the final pass's centre of a cut run from its visible edge brought 6 / 4 / 5 to 2 / 2 / 2 on the seed "slice" (CC6); PRBS15 as the training's pattern and a longer window did not move it (PB2, PB5) |
| logic_failures | 7 of 13 cases (Z24) | 0 | the seven training cases miss on train_threshold (above); on ctle v7 (Z20, IN10) train_ff also on one register check (a final run flagged cut where the model's was not) |
| ctle_power (the project's bound) | 5.22 mW at ff (3.94 / 3.52 at tt / ss; V9-1b) | <= 4 mW | ctle v9's load and class-A sink at ff (ctle v7's, with the level loop's OTA beside them); attempts V7H-c2, V7H-v2 |
| flow_violations, flow_setup, flow_hold | not measured in CI | 0, >= 0, >= 0 | the detailed route's cost (above); at the global route setup +12.0 ps and hold +8.8 ps (Z18) |
No out_of_reach record in the locked table covers these rows, so a release check (`signoff run
--release`) refuses them (as Z7R did the nine rows of Z7). Met in Z9 and pending before it:
subeye_height (58.2 mV at ss) and deemph_off (read into the reference load); train_threshold (1
code at every corner against the former centre, the noiseless PRBS7's) and logic_failures (9 of
9) were met until the training was judged on the margin's criterion (2026-12-21). Beside the
rows: CI's cost is in docs/runs.md, "CI run Z29 (2026-12-22)" and "CI run Z26 (2026-12-22)", with
each bench's CPU: 100.5 CPU-minutes and 17 min 31 s of wall (Z29; Z28 100.2), within the budget of 150
CPU-minutes and 25 minutes, and 202.0 and 33 min 4 s (Z26) on a host about half as fast, over it.
train_pi, pending on ctle v7 (3 codes at ss, Z20), is met on ctle v9 (1 / 2 / 1 codes, Z24).

## Not characterised
The receive equaliser's own switching transient when its peaking code changes (the model
leaves it out); the lane between the corners' own temperatures and supplies, but for runs TH1,
TH2 and TH3b (tt transistors at 105 C and 0.665 V, and at 0 C and 0.735 V; the characterisation
fails at tt with 105 C and 0.665 V: docs/failures.md, "The trained codes off their temperature
and supply"); supply noise, the analog blocks' layout and any extracted parasitics. The
model's margins and error rates are estimates, not measurements; a transistor run compares 144
symbols and proves no low error rate.

## Runs
| run | command (from the project root) | date |
|---|---|---|
| TH0, TH1, TH2, TH3, TH3b | the lane bench at tt and ss on commit 19fa665 (TH0); TH0 tt's codes at tt with 105 C and 0.665 V (TH1) and 0 C and 0.735 V (TH2) through a private configuration (`benches/lane.py --codes FILE`); the bench's own training at 105 C and 0.665 V (TH3, failed in the characterisation) and with a scratch timing of its kick part (TH3b) (docs/runs.md, "The trained codes off their temperature and supply, and the line after a rest (2026-12-22)") | 2026-12-22 |
| RS0, RS1 | the lane at ss on TH0 ss's codes with the equaliser's main sink gate started at its value with data (RS0) and after a long rest at level 0 (RS1), by a scratch wrapper of benches/lane.py (docs/runs.md, "The trained codes off their temperature and supply, and the line after a rest (2026-12-22)") | 2026-12-22 |
| Z29, Z28, Z27 | the `.ci/run` on a clean clone with an empty HOME after the documents of the trained codes' and the level loop's conditions; Z27 with one test that raced a worker's reaper, Z28 with it mended, Z29 after the review's wording mends (docs/runs.md, "CI run Z27 (2026-12-22)", "CI run Z28 (2026-12-22)", "CI run Z29 (2026-12-22)") | 2026-12-22 |
| Z26 | the `.ci/run` on a clean clone with an empty HOME after the lane and model benches took `--jobs 1` (docs/runs.md, "CI run Z26 (2026-12-22)") | 2026-12-22 |
| Z24, Z25 | the `.ci/run` on ctle v9 on a clean clone with an empty HOME: `signoff run signoff/ebb_quad.toml` whole, the five faults, pytest; Z25 after the pending list's train_pi row was removed (docs/runs.md, "CI runs Z24 and Z25 (2026-12-22)") | 2026-12-22 |
| Z22 | the `.ci/run` at the end of an earlier change on a clean clone with an empty HOME: `signoff run signoff/ebb_quad.toml` whole, the five faults, pytest (docs/runs.md, "CI run Z22 (2026-12-21)") | 2026-12-21 |
| RI1 | the driver-pad levels of Z22's lane folders read again (`benches/lane.py --reuse --codes FILE` with measure.rlm's levels printed), RLM in the project's and the IEEE 802.3 ES1/ES2 forms (docs/runs.md, "RLM and de-emphasis in the field's other forms (2026-12-21)") | 2026-12-21 |
| V9-1b, V7C | `signoff sim signoff/ebb_quad.toml ctle --corner C --out build/sim/V9-1b_C` on ctle v9; V7C ctle v7's cell in the same deck by hand (docs/runs.md, "The receive equaliser's level loop (2026-12-22)") | 2026-12-22 |
| MC6 | the mismatch bench's equaliser part on ctle v9, as MC1 (docs/runs.md, "The receive equaliser's level loop (2026-12-22)") | 2026-12-22 |
| MC1 | the mismatch bench's equaliser part, `python3 benches/mismatch.py --part ctle --workers 6`, through a scratch configuration of its cells at tt (docs/runs.md, "The receive equaliser under mismatch (2026-12-21)") | 2026-12-21 |
| Z18 | the `.ci/run` at the end of the training's change on a clean clone: `signoff run signoff/ebb_quad.toml` whole, the five faults, pytest (docs/runs.md, "CI run Z18 at the end of the training's change (2026-12-21)") | 2026-12-21 |
| CC6, PB2, PB5 | the training's centre of a cut run; PRBS15 as its pattern; a 40-word window (docs/runs.md, "The centre of a threshold run cut by the code range (2026-12-21)", "The training's pattern: PRBS15 while training (2026-12-20; branch prbs, not landed)") | 2026-12-21 |
| Z11 | the `.ci/run` at the end of an earlier change on a clean clone: `signoff run signoff/ebb_quad.toml` whole, the faults, pytest; the lane on one ngspice run over its frame (docs/runs.md, "Cost of CI, fifth cut (2026-12-20)") | 2026-12-20 |
| AL1 .. AL7, CV1 .. CV18 | the trained codes against the transistor eye and the slow corner's width at its best codes; ctle v5's runs (docs/runs.md, "The trained codes against the transistor eye (2026-12-20)", "The receive equaliser v5 for the slow corner's width (2026-12-20)") | 2026-12-20 |
| Z9 | the `.ci/run` before this change on a clean clone: `signoff run signoff/ebb_quad.toml` whole (every bench at every corner its rows name), the faults, pytest (docs/runs.md, "The CI run at the end of the slow corner's equaliser") | 2026-12-20 |
| Z7, Z7R | the CI run and the release check before ctle v4 (docs/runs.md, "The CI run of the layout and mismatch benches") | 2026-12-20 |
| IL_tt .. IM_ff, A3 | the lane and model benches on the integration of ctle v4 and the level-following stage; A3 the third attempt at the slow corner's width (docs/runs.md, "Integration of the slow corner's equaliser (2026-12-20)", "The CI run at the end of the slow corner's equaliser") | 2026-12-20 |
| CE13, CE15 | `signoff sim signoff/ebb_quad.toml ctle --corner C --out build/sim/CE15_C`; CE13 the 48-run sweep of ctle v4 (docs/runs.md, "The receive equaliser for the slow corner (2026-12-20)") | 2026-12-20 |
| DE11 | `make driver-sweep CORNER=tt` on the driver bench into the reference load (docs/runs.md, "De-emphasis into the reference load (2026-12-20)") | 2026-12-20 |
| PT1 | the pi bench at steps of a WCK period / 64 at tt (docs/runs.md, "Cost of CI, fourth cut (2026-12-20)") | 2026-12-20 |
| PC25 | the mismatch bench's PI run without mismatch against the pi bench (docs/runs.md, "Cheaper PI runs (2026-12-20)") | 2026-12-20 |
| G1, FG1 | `signoff sim signoff/ebb_quad.toml flow --corner tt --out build/sim/flow_G1`; FG1 the same in a copy with tests/faults/fault_layout.patch | 2026-12-20 |
| F6, F6r4 | the flow bench's committed form on one thread; its detailed route resumed on 4 threads (docs/runs.md, "The logic's layout (2026-12-20)") | 2026-12-20 |
| M35, M33 | `signoff sim signoff/ebb_quad.toml mismatch --corner tt --out build/M_full2`; M33 the short PI run without mismatch against the pi bench (docs/runs.md, "Mismatch (2026-12-20)") | 2026-12-20 |
| J1 | `make lane` from a clean start with an empty HOME | 2026-12-20 |
| L21 | `signoff sim signoff/ebb_quad.toml lane --corner tt --out build/sim/L21_tt` (ss, ff) | 2026-12-19 |
| H21, T3 | `signoff sim signoff/ebb_quad.toml logic --corner tt --out build/sim/H21`; `... reset --corner tt --out build/sim/T3` | 2026-12-19 |
| E20 | the model's per-slicer margins at 1e-12 on a model bench run at tt (a scratch script) | 2026-12-19 |
| L11 .. L15 | the lane bench at tt, ss, ff and at 2x at tt and ss (`make lane-wire2x`), the equaliser before its peaking code | 2026-12-19 |
| X14 | `signoff sim signoff/ebb_quad.toml ctle --corner tt,ss,ff -j 1` | 2026-12-19 |
| C3D22 | `signoff sim signoff/ebb_quad.toml driver --corner tt --at kd_all=1` (`make driver-sweep`) | 2026-12-20 |
| S1, S2 | the driver path into an ideal 25 ohm and 200 fF (`benches/drv_step.sp` through a private configuration) | 2026-12-19 |
| P1 | `signoff sim signoff/ebb_quad.toml pi --corner tt` (the INL, delay and power figures) | 2026-12-19 |
| C1 | `signoff sim signoff/ebb_quad.toml channel --corner tt` | 2026-12-19 |
| R1, R2 | `benches/vsel_dc.sp`, `benches/slicer_tran.sp` through a private configuration | 2026-12-18 |
Every other run named is in `docs/runs.md`.
