# ebb-quad

ebb-quad is product IP: the write-data slice of a GDDR-style PAM4 memory interface, one DQ lane
at 8 GBd (16 Gb/s a pin) on the ASAP7 FinFET kit at 0.7 V. It runs from the controller's
serialiser through a one-slice PMOS current-mode driver whose post-cursor de-emphasis is set by
steering tail current between the main and the post tap (the total held constant), a lossy
channel of the project's own (controller package, 50 mm board trace, DRAM package, one coupled
neighbour), and the DRAM's 50 ohm termination and six StrongARM slicers, clocked by a forwarded
4 GHz WCK through a buffer, a 64-code phase interpolator and a clock driver. It is a pre-layout
design on predictive models: every analog figure below comes from the transistor schematics
with estimated wire loads, simulated in ngspice 45; the logic's come from its RTL benches and
its layout by the kit's stock flow.

The lane runs on codes that its own logic found: the blocks are characterised at each corner,
the bit-by-bit model of 8 lanes and WCK is built from those figures, the RTL's training runs
on that model under Verilator, and the transistor lane takes the codes of a lane of zero offset
and skew (the transistor lane draws no mismatch) and carries PRBS7 through pads and channel. The
model is then compared with the transistors on the smallest sub-eye. The trained codes hold at
the temperature and supply of the training, so the lane trains again after either moves (on the
codes trained at tt, 25 C and 0.70 V, the same tt lane at 105 C and 0.665 V keeps a smallest sub-eye
0.256 UI wide at +-15 mV, against 0.377 UI trained there: runs TH1, TH3b of docs/runs.md, "The
trained codes off their temperature and supply, and the line after a rest (2026-12-22)"). The logic (RTL: transmit
word path, 8:4 stage, PRBS7 generator and checker, training sequencer, registers) passes its
reset test in Icarus and its cocotb bench on the model. A receive equaliser (`ctle`, ctle v9:
1.9 mV rms of its own output noise, its level held by a loop on its own output and input) sits between the DRAM pad and the slicers, with a 2-bit
peaking code that the logic's level trim trains and its register block holds; the model holds
the equaliser at each code, its noise, and the slicers' kickback onto its output. A mismatch
bench draws the transistors' threshold offsets over 20 fixed seeds (the slicers' offset, the
PI's DNL, and the receive equaliser's DC levels against the slicers' threshold windows, which
on ctle v9 leave no seed of the 20 with a sub-eye that no threshold code splits, against 11 on
ctle v7: runs MC6, MC1). The logic is laid out by the kit's stock OpenROAD flow: in CI through its global route
and timed there at the kit's slow and fast corners; its detailed route costs more than CI can
carry and has not reached its end (`signoff/pending`). `signoff/pending` lists each row that is
not met and each part not built, with its reason. The datasheet is `docs/datasheet.md`.

## Block diagram

```
 controller side (TX)                                                    DRAM side (RX)
                      vdd_ser          vdd_drv
 16 x 2 GBd  ->  4 x mux4 --8 GBd--> s2d -> predrv --+                  vdd_rx
 (MSB, LSB main;  (quarter rate,     (MSB rails: two  |   drv: PMOS current-mode,   +-> ctle -slin-> 6 x slicer -> q0..q5
  MSB, LSB post)   ck0..ck270)        in parallel)    +-> main + post tap, one slice |   (StrongARM; 3 on ck,
                                      lm, ll level      de-emphasis d0..d6 steers    |    3 on ckb)
                                      codes             tail current, 50 ohm to VSS  |       ^ vth0..vth5
                                                              |                      |   vladder -> 6 x vsel
                                                         pad_tx (200 fF)          pad_rx (200 fF), 50 ohm to VSS
                                                              |                      |
                                                              +--- channel ----------+
                                                                   package, 50 mm board,
                                                                   package; neighbour DQ
                                                                   coupled (na, nb)
                                                                          vdd_wck
                                                 WCK 4 GHz I/Q -> wckbuf -> pi (s0 s1, t0..t15) -> ckdrv -> ck, ckb
```

## Results

Each figure with its limit from the specification's table, the corner, the source (schematic:
the transistor netlists with estimated wire loads; model: the bit-by-bit model built from block
simulations at the same corner) and the run that made it (`docs/runs.md`). The lane's rows ran
on the codes that the RTL's training found on the model for a lane with zero offset and zero
skew (the transistor lane draws no mismatch), at each corner. The receive equaliser is ctle v9
(below); rows that cite Z13 come from benches that neither ctle v9 nor the model's kickback
touch.

| row | figure | limit | corners | tt | ss | ff | source | run |
|---|---|---|---|---|---|---|---|---|
| prbs_tt_errors | PRBS7 symbols in error, through pads, channel and the receive equaliser | 0 | tt | **0** | | | schematic | Z24 |
| prbs_tt_symbols | symbols compared | >= 127 | tt | **144** | | | schematic | Z24 |
| prbs_errors | symbols in error, on the trained codes | 0 | all | **0** | **0** | **0** | schematic | Z24 |
| prbs_symbols | symbols compared | >= 127 | all | **144** | **144** | **144** | schematic | Z24 |
| rlm_0db | RLM at the driver pad, de-emphasis off; RLM in the form 6·Smin/(VD − VA), Smin = ½·min(VB − VA, VC − VB, VD − VC), on the linearity pattern's settled levels (*Design of a PAM4 transmitter for a PAM4-binary bridge*, Section 2.2); in the IEEE 802.3 ES1/ES2 form the levels of ctle v7's trained codes (Z22) read 0.908 / 0.914 / 0.803 and miss 0.92 at every corner (RI1) | >= 0.92 | all | **0.961** | **0.982** | **0.931** | schematic | Z24 |
| rlm_trained | RLM at the driver pad, trained codes, in the same form as rlm_0db (in the IEEE 802.3 ES1/ES2 form 0.906 / 0.913 / 0.802, below 0.92 at every corner, on ctle v7's trained codes of Z22, RI1) | >= 0.92 | all | **0.961** | **0.982** | **0.931** | schematic | Z24 |
| rlm_0db_stretch, rlm_trained_stretch | the same, stretch | >= 0.95 | all | met, met | met, met | 0.931 missed, 0.931 missed | schematic | Z24 |
| subeye_height | smallest sub-eye height at the slicer input (the equaliser's output), noiseless | >= 40 mV | all | **76.0 mV** | **60.9 mV** | **76.8 mV** | schematic | Z24 |
| subeye_width | smallest sub-eye width at +-15 mV | >= 0.30 UI | all | **0.488 UI** | 0.267 UI | **0.524 UI** | schematic | Z24 |
| energy | energy a bit, four domains and the serialisers' clock pins (the project's own bound at tt: 1.2 pJ) | <= 2.2 pJ | tt | **1.111 pJ** | (0.835) | (1.529) | schematic | Z24 |
| agree_height | model against transistors, smallest sub-eye's height | <= 20 % | all | **5.69 %** | **5.13 %** | **0.38 %** | model and schematic | Z24 |
| agree_width | the same sub-eye's width at its threshold | <= 20 % | all | **5.13 %** | **2.92 %** | **0.64 %** | model and schematic | Z24 |
| pi_dnl, pi_monotonic | PI DNL, non-monotonic steps | <= 1 LSB, 0 | all | **0.279, 0** | **0.548, 0** | **0.255, 0** | schematic | Z13 |
| pi_dnl_wire2x, pi_monotonic_wire2x | the same, WCK wire loads doubled | <= 1 LSB, 0 | all | **0.313, 0** | **0.554, 0** | **0.253, 0** | schematic | Z13 |
| deemph_max | de-emphasis at code 7, at the driver pad into the reference load; de-emphasis in the form 20·log10 of the first UI's step from the settled low over the settled swing of a full-scale step; the transition over non-transition form reads higher at every code from 1 up | >= 6 dB | all | **9.27 dB** | **8.78 dB** | **9.37 dB** | schematic | Z13 |
| deemph_off | de-emphasis at code 0, at the driver pad into the reference load, in the same form as deemph_max | 0 +- 0.5 dB | all | **-0.091 dB** | **-0.098 dB** | **-0.033 dB** | schematic | Z13 |
| channel_loss | loss at 4 GHz between 50 ohm ports | 8.0 to 8.5 dB | tt | **8.234 dB** | | | channel model | Z13 |
| channel_pulse | pulse, ngspice against the FFT of the RLGC equations | <= 5 % | tt | **0.0925 %** | | | channel model | Z13 |
| margin | timing margin at an estimated 1e-12 SER, worst sub-eye, with the front end's noise at the decision point (below); the worst over the model bench's 8 seeds, the median beside it | >= 0.10 UI | all | 0.0962 UI (median 0.117) | 0 UI (median 0) | 0 UI (median 0.127) | model | Z24 |
| (noise at the decision point) | the root sum of squares of the slicers' 2 mV rms and the receive equaliser's own output noise at the lane's peaking code (10 MHz .. 35 GHz, the characterisation's `.noise`) | - | all | 2 and 1.87: 2.74 mV | 2 and 1.83: 2.71 mV | 2 and 1.91: 2.77 mV | model, schematic | Z24 |
| margin_linear | the same with linear levels and ideal PI steps, at the codes of the training on the linear model (reported) | - | all | 0.110 | 0.043 | 0.154 | model | Z24 |
| train_time | training of 8 lanes, reset to done, the worst of the model bench's 8 seeds | <= 50,000 word clocks | all | **47,855** | **47,770** | **47,852** | model | Z24 |
| train_pi | trained PI code against the model's eye centre on the margin's criterion (the centre of the 1e-12 windows), worst lane and seed | <= 2 codes | all | **1** | **2** | **1** | model | Z24 |
| train_threshold | trained threshold code against the same centre, worst slicer and seed | <= 1 code | all | 3 | 4 | 4 | model | Z24 |
| offset_before, offset_after | before trim: the largest sub-eye centre (OFFB) less the mean of the same threshold's over the 8 lanes; after: the largest distance of a trained threshold from the model's centre (reported), worst seed | - | all | 26.3, 6.5 mV | 35.4, 11.0 mV | 32.2, 9.5 mV | model | Z24 |
| logic_failures, logic_cases | the logic's cocotb bench on the model (its training cases judged against the centre on the margin's criterion) | 0, >= 6 | tt | 7, **13** | | | RTL, model | Z24 |
| reset_unknown, reset_outputs | outputs unknown after reset, outputs checked | 0, >= 16 | tt | **0, 667** | | | RTL | Z13 |
| offset_sigma, mismatch_pi_dnl, mismatch_samples | mismatch over fixed seeds: slicer offset sigma before trim, the PI's worst \|DNL\|, seeds | <= 11 mV, <= 1 LSB, >= 20 | tt | **5.58 mV, 0.533 LSB, 20** | | | schematic | Z13 |
| flow_fast_clock, flow_word_clock | the two clocks' periods as the flow timed them | 0.05 .. 0.5 ns, 0.05 .. 1.0 ns | tt | **0.5 ns, 1.0 ns** | | | layout (global route) | Z13 |
| flow_violations, flow_setup, flow_hold | routing violations, worst setup and hold slack over the kit's slow and fast corners, after the detailed route | 0, >= 0, >= 0 | tt | not run in CI (the detailed route); at the global route setup +12.0 ps (slow), hold +8.8 ps (fast), placement parasitics | | | layout | Z20, F6 |

Bold: the rows met. Every row not met is on `signoff/pending` with its reason and attempts; the
stretch rows gate nothing. CI run Z29 (docs/runs.md, "CI run Z29 (2026-12-22)") ran `.ci/run` on a clean clone of commit 1a8e2a9 with an empty HOME: exit 0, SIGNOFF OPEN, 36 of 44 items (the specification's 35 rows and the project's 9 own bounds; the misses subeye_width at ss, margin, train_threshold, logic_failures, the three rows of the routed layout and ctle_power at ff, each on `signoff/pending`), faults 5 of 5, 1,101 tests passed, its values.csv identical to those of CI runs Z28 .. Z24 (docs/runs.md, "CI runs Z24 and Z25 (2026-12-22)") on the same circuits and parameter files; the table cites Z24, the run that made them. Against ctle v7 (CI run Z22) train_pi is met at ss (2 codes against 3) and ctle_mismatch_unsplit (0 of 20 seeds against 11).

### The receive equaliser, ctle v9

ctle v9 (`analog/ctle.sp`, 2026-12-22; docs/runs.md, "The receive equaliser's level loop
(2026-12-22)") is ctle v7's signal path (ctle v4's topology five times wider: fins and currents x
5, resistors / 5, capacitors x 5, a 140 ohm load; docs/runs.md, "ctle v7, a quiet and wide
receive equaliser (2026-12-21)") with its level held by a slow level loop on its own output and
input: two resistor networks and an OTA hold slin = 1.2489 pad + 0.0534 vdd at the data's mean
through a 100 Mohm filter into the main sink's gate (time constant about 0.85 us), so that the
main path's own offsets and those of everything before it stay out of slin's level. Its levels,
and so every sub-eye and trained code, hold with data running and the loop settled: after the
pad rests at one level for about a microsecond or more, and after power-up, they sit off the
trained thresholds until the loop settles again (at ss after a rest at level 0, 15 to 19 mV low,
the low sub-eyes 0 UI wide at +-15 mV: run RS1 of docs/runs.md, "The trained codes off their temperature and supply, and the line after a rest (2026-12-22)"). ctle v7's
1/40 replica now sets that gate during the start-up alone; the bias gates sit behind 2 Mohm
filters that hold their start-up values over the lane's 30 ns. At DC the loop follows every
static pad level, so the levels are read held: from the operating point at the pad's 150 mV, the
pad stepped to each level and held (ebbquad/ctle_measure.py held_levels, in the ctle bench, the
mismatch bench and the characterisation). Its figures at tt / ss / ff at the reset code (the ctle
bench, V9-1b; the project's own design bounds in `signoff/ebb_quad.toml`):

| figure | aim or bound | tt | ss | ff | ctle v7 on the same bench (tt / ss / ff) |
|---|---|---|---|---|---|
| output noise at slin, 10 MHz .. 35 GHz | bound 3 mV, aim 2 mV | **1.87 mV** | **1.83 mV** | **1.91 mV** | 1.87 / 1.83 / 1.92 mV |
| the six slicers' kickback at slin, peak to peak | bound 4 mV | **2.98 mV** | **2.39 mV** | **3.84 mV** | 2.98 / 2.38 / 3.85 mV |
| power | bound 4 mW | **3.94 mW** | **3.52 mW** | 5.22 mW (pending) | 3.90 / 3.48 / 5.16 mW |
| the held levels at pad 0 / 100 / 200 / 300 mV | | 42.0 / 162.4 / 286.6 / 402.3 mV | 55.0 / 165.7 / 279.9 / 377.0 mV | 40.5 / 163.0 / 289.1 / 410.1 mV | within 0.2 mV of these |
| RLM of the held levels | bound 0.85, aim 0.92 at ss | 0.964 | 0.905 | 0.982 | 0.964 / 0.905 / 0.982 |
| bandwidth at the bottom level, at its own DC operating point | aim 13 GHz at ss | 16.6 GHz | 12.2 GHz (see below) | 22.1 GHz | 17.1 / 13.6 / 22.1 GHz |
| large fall against the same rise (300 <-> 0 mV) | aim: not slew-limited | 0.56 | 0.57 | 0.54 | 0.56 / 0.58 / 0.54 |
| the model's linear ceiling at the reset code | aim: ctle v4's (77.3, 0.442 / 57.9, 0.330 / 80.3, 0.498) | 76.5 mV, 0.511 UI | 59.9 mV, 0.359 UI | 75.2 mV, 0.558 UI | 74.3, 0.512 / 59.1, 0.345 / 73.0, 0.553 |
| seeds of the mismatch bench's 20 whose sub-eye no threshold code splits, under the specification's mismatch (MC6) | bound 0 | **0** | | | 11 (MC1) |
| spread of slin's held levels under that mismatch, sigma over the 20 seeds (MC6) | reported | 3.0 .. 4.9 mV | | | 85 .. 109 mV (MC1) |

It meets its noise and kickback aims and its bound under mismatch; it misses the 4 mW at ff (the
load's 2.0 mA and the class-A sink's 1.7 mA there), the RLM aim at ss (the output stack's
headroom), its large fall is still limited by the load alone once the chain's current reaches
zero, and its eye in the model is below ctle v4's at tt and ff. The bottom level's bandwidth is
measured about the bottom level's own DC operating point, where the level loop has moved the main
sink (at ss slin 36.6 mV there against 55.0 mV held), not about the held bottom level: that
small-signal response is not measured (`signoff/pending`, ctle_level_table). Each is on
`signoff/pending` or docs/failures.md with its attempts. The lane's energy at tt is 1.111 pJ/bit
on ctle v9 (CI run Z24; 1.108 on ctle v7, Z20), inside the project's own bound of 1.2.

### Where the margin goes: the margin's account

`make margin-account` (`model/account.py`, `tools/margin_account.py`) and the model bench's
`account_N_*_ui` figures take the margin row's lane (the worst seed's worst lane) from an ideal
receiver to the product one physical step at a time (steps 1 .. 7 at the slicers' 2 mV, step 8
with the equaliser's noise: the row's reading). UI per side at an estimated 1e-12, the model
bench in CI run Z24 (ctle v9):

| step | tt | ss | ff |
|---|---|---|---|
| 1 ideal: linear PAM4 levels, ideal edges, the channel's own step, an ideal linear equaliser (the best zero of a sweep) | 0.267 | 0.257 | 0.279 |
| 2 the driver's real levels and step | 0.210 | 0.224 | 0.279 |
| 3 the real equaliser's response (ctle v9 at the lane's code) | 0.200 | 0.124 | 0.234 |
| 4 the PI's real phases, the slicers' aperture, the code grids (at the best codes) | 0.186 | 0.118 | 0.216 |
| 5 the seed's offsets and skew (at the best codes) | 0.196 | 0.116 | 0.217 |
| 6 the model's centre in place of the best codes | 0.130 | 0.109 | 0.174 |
| 7 the trained codes | 0.111 | 0.048 | 0.164 |
| 8 the equaliser's noise counted (the margin row) | 0.096 | 0 | 0 |

The real equaliser's response is the largest loss at ss (0.10 UI) and ff (0.045), the driver's
levels and step at tt (0.057); the PI, the aperture and the offsets cost little; the model's
centre in place of the best codes costs 0.07 / 0.01 / 0.04 UI and the trained codes 0.02 / 0.06 /
0.01 more; and the equaliser's noise, 2.7 mV at the decision against ctle v4's 10 .. 13 mV,
closes the lanes whose trained thresholds stand 3 .. 4 codes from the centre (train_threshold) at
ss and ff and takes 0.015 UI at tt: a 1e-12 decision wants its sample about 19 mV from its
threshold at 2.7 mV, 14 mV at 2 mV. On ctle v7 (CI run Z20, its DC sweep as the model's static
curve) the same account read 0.268 to 0.143 UI at tt and 0.259 to 0.030 at ss before the noise,
0.034 / 0 / 0 after it; on ctle v4 0.269 to 0.152 UI at tt and 0.259 to 0.102 at ss before its
noise closed both (MA3). So what is left for the margin is the equaliser's response at ss and
the training's threshold placement (`signoff/pending`, margin, train_threshold).

### The slicers' kickback in the model

The characterisation measures each slicer's shift of its sub-eye centre at slin (part 9,
`model/characterise/kick.py`: the clocked slicers' slin less the slicers-in-reset slin at the
four held levels, at each offset after the clock's crossing), and the model decides v + kick >
threshold + offset. On ctle v7 the shift at the aperture is 0.1 .. 3.2 / -0.5 .. 2.2 / 0.5 .. 4.1
mV at tt / ss / ff (13.5 mV peak to peak of kickback on v4 gave up to 17.5 mV). The trained
thresholds still land 3.1 / 4.1 / 4.6 codes from the transistor sub-eyes' centres (the lane
bench's landing figures, run IN2), against the aim of 1: splitting that error (run LA1) puts
most of it on the model's own waveform at the slicers' instant (its low sub-eyes 5 .. 10 mV
above the transistor's and its high ones 3 .. 6 mV below), 1 code on the threshold path, and
-0.25 .. +1.3 codes on the training against the model's own centre; the kickback itself moves
the low slicers' centres by 1.1 .. 1.5 codes (docs/runs.md, "ctle v7 and the kickback in the
lane: the integration runs (2026-12-21)").

The training is judged against the model's eye centre on the margin's own criterion
(docs/logic_model.md, "The eye centre on the margin's criterion"): the centre of each slicer's
estimated 1e-12 window over random data at the training's 2 mV, with the lanes' offsets and
skews and the slicers' kickback, on threshold codes continued past the 32 of the ladder. A
32-word probe is clean half the time at an error rate of about 5e-3, where a sub-eye's run is
25 .. 30 codes high, so with 11 mV rms offsets most runs reach code 0 or 31 and the training sees
one edge; the final pass centres a cut run from its visible edge and an estimated height. The
final threshold pass measures at the final PI code; a run cut by the code range sets the lane's
cut-run flag (FLAGS bit 6); a final eye below 8 codes high or 8 PI codes wide ends in the eye
time-out. The register block refuses a CTRL write that would clear the counts or resync while
the training is busy, and the logic bench checks the registers read after each training and
the level trim's choice against the model's best on its search path (fault_trim throws the
trim's result away and is caught). The de-emphasis rows are read into the reference load, where the
field reads a transmitter's de-emphasis (50 ohm to VSS with the pad's 200 fF, the
back-termination beside it), in the first-UI form of the results table (the field's ratio of
transition to non-transition swing reads higher at every code from 1 up); the same codes into
the channel are printed beside them (deemph_off_channel_db: -0.96 / -1.60 / -0.24 dB, the
channel's near end).

### The WCK wire loads doubled

The specification asks how eye width and PI DNL move when the wire loads of the interpolator and
the WCK buffer double (`wire_wck_scale = 2`). Each cell: at 1x; at 2x. Eye widths are the
transistor lane's smallest sub-eye at the slicer input, on the codes that the RTL found at that
wire load; margin is the model's at an estimated 1e-12 (its noise and jitter as in the row).
This table is of the equaliser before its peaking code (ctle v2, the RTL before it trained the
code) but for its last row: the lane at 2x was not run again on the design above (`make
lane-wire2x`); the model's margin at 2x and the PI's DNL come from the final CI runs (Z9, and Z11 with the same figures, on ctle v4; the margin read at the slicers' 2 mV alone: with the equaliser's noise counted it is 0 at 1x and 2x at every corner, Z13).

| figure | tt | ss | ff | source | runs (1x; 2x) |
|---|---|---|---|---|---|
| smallest sub-eye width at its threshold | 0.455; 0.440 UI | 0.262; 0.253 UI | 0.496; not run | schematic | L11, L12, L13; L14, L15 |
| smallest sub-eye width at +-15 mV | 0.319; 0.308 UI | 0; 0 UI | 0.391; not run | schematic | L11, L12, L13; L14, L15 |
| smallest sub-eye height | 68.8; 67.5 mV | 37.2; 36.8 mV | 77.7; not run | schematic | L11, L12, L13; L14, L15 |
| PI DNL (block bench) | 0.279; 0.313 LSB | 0.548; 0.554 LSB | 0.255; 0.253 LSB | schematic | Z9 (both) |
| timing margin | 0.035; 0.023 UI | 0; 0 UI | 0.074; 0.062 UI | model | B17, B18, B19; B20, B21, B22 |
| timing margin, the design above (ctle v4, the peaking code trained) | 0.090; 0.099 UI | 0.027; 0.028 UI | 0.130; 0.118 UI | model | Z9 (both) |
| timing margin, ctle v7 with its noise counted (2.7 mV at the decision) | 0.0337; 0.097 UI | 0; 0 UI | 0; 0 UI | model | Z20 (both) |
| timing margin, ctle v9 with its noise counted (2.7 mV at the decision) | 0.096; 0.112 UI | 0; 0 UI | 0; 0.135 UI | model | Z24 (both) |

Doubling the WCK path's wire loads takes about 0.01 UI of eye width at tt and ss and 0.012 UI
of margin at tt and ff; the PI's DNL moves by at most 0.027 LSB. The lane at 2x at ff was not
run (`make lane-wire2x` runs tt and ss).

## Commands

Two commands set up and run everything on a fresh machine (Debian with the machine image's
ngspice 45, ASAP7 kit under `$PDK_ROOT` and `signoff`):

```
make setup && make lane     # the main job at tt: characterisation, model, training, transistor lane, plots
make test                   # the tests, as CI runs them (.ci/run calls it after make setup)
```

`make lane` (`tools/lane_job.py`) runs the lane bench through `signoff sim` and prints a line at
each phase of the run (the characterisation's parts, the training, the trained codes, the
ngspice run of the lane, the analysis) and one a minute between; at the end it says which of the
bench's rows were met and which missed, each miss with its entry of `signoff/pending` or as a
stretch goal, then prints the lane's report and writes its plots under `build/plots/`. A missed
row is a result of a run that worked (exit 0); a run that left no figures fails. It took 9 min
51 s on a shared 8-core machine from a clean start with an empty HOME (J1 of docs/runs.md, "The
main job as a new user meets it"). Only `make plots` rewrites the committed plots in
`docs/img` (the eyes of every corner from the lane runs, the bathtub, the training trace, the
layout).

`make test` runs pytest beside the shared Verilator build of the logic's bench and `signoff run
signoff/ebb_quad.toml` whole (every bench at every corner that its rows name), then prints
pytest's output and `signoff/pending`; it fails if either fails. `make help` lists the other
targets: one bench at one corner (`make sim-lane CORNER=tt`, `make sim-model CORNER=ss`), the
lane's report of the codes nearest its eye centres (`make choose-codes`), the plots, and two
sweeps that CI does not run: the driver bench at every de-emphasis code (`make driver-sweep
CORNER=C`) and the lane bench with the WCK wire loads doubled at tt and ss (`make
lane-wire2x`), and the logic's layout through the kit's stock OpenROAD flow (`make flow`, the
flow bench; `make flow-plot` draws its picture), and `make margin-account` (the margin's account
at tt, ss and ff on the committed parameter files). A whole CI run took 100.5 CPU-minutes and 17 min 31 s of wall (Z29, each bench on the one core that signoff hands it), within the budget of 150 CPU-minutes and 25 minutes of wall on this 8-core host; the same work took 202.0 CPU-minutes and 33 min 4 s on a host about half as fast (Z26; Z25 208.5 and 37 min 3 s, Z24 179.0 and 31 min 36 s), over the budget by that host's count, so a 2-core machine of Z26's speed would need over an hour and a half (docs/runs.md, "CI run Z29 (2026-12-22)", "CI run Z26 (2026-12-22)" and "Each bench on the core that signoff hands it (2026-12-22)": each bench's CPU and where the cost is). The faults phase takes 156 s (fault_layout judged on a short own test of the layout's
constraints, `flow/run.py --check-clocks`, not on the flow bench again).

The project needs `signoff`, the machine's sign-off command: it judges every figure against the
specification's table. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on `signoff/pending`; CI passes on it and on
PASS, and fails on FAIL or ERROR.

Python packages (pinned in `requirements.txt`): numpy, scipy, matplotlib, pytest, cocotb 2.1.0
(the logic's bench). The logic's tools come with the machine image: Verilator 5.046
(`/usr/local/bin/verilator`; Debian's 5.032 is too old for cocotb 2.x), Icarus 13, Yosys with
read_slang.

## Blocks

| block | file | function |
|---|---|---|
| mux4 | `analog/mux4.sp` | quarter-rate 4:1 serialiser, four 2 GBd CMOS streams to one 8 GBd stream |
| s2d | `analog/s2d.sp` | single-to-differential converter (inverters, pass gate, cross-coupled pair) |
| predrv | `analog/predrv.sp` | resistively loaded pre-driver; 4-bit thermometer code sets the switches' low level |
| drv | `analog/drv.sp` | one-slice PMOS current-mode driver, main and post taps, MSB legs twice the LSB legs, 7-bit de-emphasis by steering tail current, 50 ohm back-termination |
| vladder | `analog/vladder.sp` | resistor ladder, 96 taps in three windows of 32 about 119.9, 222.4, 318.6 mV (the midpoints of the ctle's output levels at tt) |
| vsel | `analog/vsel.sp` | 5-bit selector of one threshold from a 32-tap window, 500 fF hold |
| slicer | `analog/slicer.sp` | PMOS-input StrongARM comparator with a NOR SR output latch |
| wckbuf | `analog/wckbuf.sp` | CML buffers of the 4 GHz I and Q WCK, band-limited for linear mixing |
| pi | `analog/pi.sp` | CML current-steering interpolator, 2 quadrant bits, 16 thermometer units |
| ckdrv | `analog/ckdrv.sp` | AC-coupled self-biased inverter chains to rail-to-rail ck and ckb |
| ctle | `analog/ctle.sp` | receive equaliser (ctle v9), pad to slin (the slicer input): PMOS pair with RC degeneration, a class-A current chain (NMOS 1:4 then PMOS 1:2, a standing sink under the output cascode) into a 140 ohm load, ctle v4's path five times wider for 1/5 of its noise power, a level loop (resistor networks on slin and the pad, an OTA, 100 Mohm into the main sink's gate) that holds slin = 1.2489 pad + 0.0534 vdd at the data's mean, the bias gates behind 2 Mohm filters (pre-charged, bypassed at start-up), a 1/40 replica loop that sets the main sink's gate during the start-up, a constant-gm bias; a 2-bit peaking code (pk0, pk1) switches shares of the degeneration capacitance (230, 190, 170, 150 fF), moving the zero up with the code: +1.93 dB DC at tt and 7.84, 7.06, 6.57, 6.00 dB more at 4 GHz at codes 0 .. 3 (reset code 1); 1.87 mV rms of output noise at tt; its header holds the level table (pad 0, 150, 300 mV) at each corner |
| tx, rx, lane | `analog/tx.sp`, `analog/rx.sp`, `analog/lane.sp` | the levels above the leaves (not cells) |
| channel | `channel/channel.sp` | the RLGC ladder of the channel and its neighbour (not IP) |
| model | `model/` (`model/README.md`) | the bit-by-bit model of 8 lanes and WCK: the driver's DC levels for each symbol and previous symbol at every code, its step into the channel, crosstalk, the PI's 64 measured phases, ladder taps, slicer aperture, noise, offsets and jitter; the statistical symbol error rate over the four-state chain of the previous symbol; margins; parameter files `model/params/CORNER.json` written by `model/characterise/` |
| logic | `rtl/*.sv` (`rtl/sources.f`), top `rtl/ebb_quad_top.sv` | SystemVerilog: 8 DQ lanes' word path (PRBS7 or mission words, Gray rails, post copies), the 8:4 stage at 2 GHz, a PRBS7 checker a lane, the training of PI, thresholds, levels, de-emphasis and the receive equaliser's peaking code, the register block; the top's header gives every port, the register map, the waits and the training's worst case (47,282 word clocks) |

The conventions that every block, bench and script keeps to are in `docs/conventions.md`; each
block's header gives its ports, topology, inner nodes and a table of its devices with the reason
for each size. Design failures met on the way, with cause and fix: `docs/failures.md`. The
datasheet: `docs/datasheet.md`.

## Benches

| bench | what | figures |
|---|---|---|
| `channel` | `benches/channel.sp` + `channel/pulse_check.py`: loss between 50 ohm ports at 4 GHz; the ngspice pulse against the pulse from the FFT of the ladder's own RLGC equations | `loss_4ghz_db`, `pulse_error_pct` |
| `driver` | `benches/driver.sp`: serialiser, s2d, pre-drivers and driver, de-emphasis codes 0 and 7, each into the reference load (50 ohm to VSS with the pad's 200 fF, the back-termination beside it: the rows, in the load where the field reads a transmitter's de-emphasis; the first UI's step from the settled low over the settled swing) and into the channel (reported beside them); `make driver-sweep CORNER=C`: every code 0..7, not in CI | `deemph_off_db`, `deemph_max_db`; `deemph_off_channel_db`, `deemph_max_channel_db` |
| `pi` | `benches/pi.sp` + `benches/pi_post.py`: WCK buffer, interpolator, clock driver loaded by the six slicers' clock inputs (each its clock inverter, ckn on its measured load), all 64 codes in one transient at steps of a WCK period / 64, crossings read on the cubic through four points | `dnl_lsb`, `nonmonotonic_steps` |
| `ctle` | `benches/ctle.sp` + `benches/ctle_post.py`: the receive equaliser behind the line's end, the pad and the termination, loaded by six slicers: AC response, DC levels of the linearity pattern, a step, the slicers' kickback, at the reset peaking code, the AC and DC response at each code, the AC at pad levels 0, 150 and 300 mV with their spread, and the output noise (`.noise`) | `dc_gain_db`, `peaking_db`, `rlm`, `power_uw`, `level_peaking_spread_db` (the project's own rows ctle_dc_gain, ctle_peaking, ctle_rlm, ctle_power, ctle_level_spread, at the reset code), `peaking_kK_db` and more for each code K, `noise_rms_mv` beside the model's `noise_model_mv` |
| `model` | `benches/lane.py --bench model`: the blocks characterised at the corner (`model/characterise/`), the model's parameter file, the RTL's training on the model of 8 lanes under Verilator (`rtl/tb/logic/run.py --train`) on each of 8 named offset-and-skew seeds (at wire_wck_scale 1; the seed "slice" alone at 2) and on the linear model, each judged against the model's eye centre on the margin's criterion (`model/centre.py`), the model's margins at the trained codes (`model/ser.py`), the worst over the seeds | `margin_ui`, `margin_median_ui`, `margin_linear_ui`, `train_word_clocks`, `pi_code_error`, `threshold_code_error`, `offset_before_mv`, `offset_after_mv` |
| `lane` | `benches/lane.py`: the same characterisation and training (lanes of zero offset and skew), then the whole transistor lane on lane 0's codes (peaking code included), in one ngspice run over the whole frame from an operating point (ngspice's transient op; `--plan split` runs it as two segments side by side, the plan up to CI run Z10): PRBS7 through pads and channel, the six slicers decoded and compared with the symbols sent, each clock's sub-eyes on its own symbols, and the model's noiseless eye of the same run; the linearity pattern at the trained de-emphasis and, where that is not 0, again after a register write to 0 (rlm_0db); the energy of the four supplies and of the serialisers' clock pins | `symbol_errors`, `symbols`, `subeye_height_mv`, `subeye_width_ui`, `energy_pj_bit`, `rlm_trained`, `rlm_0db`, `agree_height_pct`, `agree_width_pct`; reported: `landing_pi_ps`, `landing_pi_codes`, `landing_pi_open_ps`, `landing_pi_open_codes`, `landing_threshold_mv`, `landing_threshold_codes` (the trained codes against the transistor eye's centres, `benches/lane_landing.py`) |
| `mismatch` | `benches/mismatch.py`: 20 fixed, named seeds, each drawing delvtrand at vt_sigma_1fin/sqrt(nfin) on every device of the six slicers and their threshold selectors and of the WCK buffer, PI and clock driver (per-seed copies of the blocks); each seed's six slicer offsets by an 8-step bisection of a DC input behind the equaliser's output impedance, and its PI DNL from one short run of the WCK path (the slicers' clock inputs as their measured capacitance, 3-period dwells at steps of a WCK period / 64, each dwell's settled phase extrapolated from its last three periods on cubic crossings), measured by `benches/pi_post.py`'s measure; four ngspice runs side by side | `offset_sigma_mv`, `offset_mean_mv`, `pi_dnl_lsb`, `pi_dnl_worst_seed`, `samples`, `vt_sigma_1fin_mv`, `cpu_s` |
| `characterise` | `benches/characterise.toml` + `model/characterise/` (`python3 -m model.characterise`): the blocks measured at one corner for the bit-by-bit model (DC levels of the transmit path, its step into the channel, crosstalk, the PI's 64 phases, the ladder, the slicer's aperture, the selector's settling), written as the model's parameter file; no row (`make characterise CORNER=tt`; the model and lane benches call the same function) | `cpu_PART_s` and the parts' figures |

The mismatch bench draws each of its 20 seeds once and measures both parts from the same die:
offsets against the ladder's tap (the selector, the hold capacitor and the kickback included;
their shared part, -3.6 mV, is the mean, not the sigma), and the PI on 3-period dwells whose
settled phase is extrapolated from the kick's geometric decay, since under mismatch a unit's
switching kicks ck's phase by up to 1 LSB, decaying about 3 times a period (`docs/runs.md`,
"Mismatch" and "Cheaper PI runs"). It costs about 52 CPU-minutes at tt under CI's load (PC20:
886,664 PI iterations against 1,112,342 on 4-period dwells), far above the 8 it was meant to
cost; the header of `benches/mismatch.py` gives each setting and the runs behind it.

Block benches that no row uses (run by hand, `signoff sim` with a private configuration):
`benches/mux4_tran.sp`, `benches/s2d_tran.sp`, `benches/drv_dc.sp`, `benches/driver_rlm.sp`,
`benches/drv_step.sp` (the driver bench's path into an ideal load and into the channel),
`benches/vsel_dc.sp`, `benches/slicer_tran.sp`. Each header gives its last results and the
command that made them. `python3 channel/nearend.py` gives the channel's near-end step
response to an ideal current step, read as the driver bench reads the pad. `benches/behavioural/` holds a stand-in lane of B sources and ideal
delays for developing `benches/lane.py` in seconds; no row uses it and it is no design.
`python3 benches/lane.py --codes FILE` (through signoff sim with a private configuration) runs
the transistor lane on the codes of a file, with no training: `tests/cases/lane_codes.toml`
holds the hand-set codes of the first lane, as an example.
`make characterise CORNER=C` runs the characterisation for the model and copies its parameter
file to `model/params/C.json` (committed for tt, ss and ff: `docs/runs.md`, "Characterisation for
the model"; the format is in `docs/logic_model.md`).
`tools/kitcells.py` writes the C-only netlists of the benches' kit cells (`make kit`).

## Logic

| bench | what | figures |
|---|---|---|
| `logic` | `rtl/tb/logic/run.py`: cocotb 2.1 with Verilator 5.046, the RTL against the model (`model.slice.Slice`) of 8 lanes and WCK; cases registers, tx_order, train_tt, train_ss, train_ff, closed_eye, offsets_3sigma, skew, bit_error, writes_busy, offsets_3sigma_neg (each training case also checks the registers read after it and judges the trim's choice, rtl/tb/logic/trim_score.py) | `failures`, `cases` |
| `reset` | `rtl/tb/reset/run.py`: the top in Icarus, every output bit checked for x or z during and after reset | `unknown_outputs`, `output_bits` |
| `flow` | `flow/run.py --through grt`: the top (all 8 lanes and WCK) through the kit's stock OpenROAD-flow-scripts asap7 flow (`flow/config.mk`, `flow/constraint.sdc`) to its global route (synthesis, floorplan, place, clock tree, global route, with their repairs), then OpenSTA on that layout with placement parasitics, one corner loaded a session (the kit's slow and fast Liberty); `make flow` runs the whole flow, detailed route and final report included, and times the final layout with its extracted parasitics | `fast_clock_period_ns`, `word_clock_period_ns`, `grt_setup_slack_ns`, `grt_hold_slack_ns` and each corner's, `synth_cells`, `cpu_flow_s`; the whole flow also `route_violations`, `setup_slack_ns`, `hold_slack_ns` |

The flow bench runs ORFS with its WORK_HOME in the bench's run folder (nothing is written under
`$FLOW_HOME`), on one thread, in the kit's SLVT cells (RVT and LVT cells can't close the word
clock's training datapath at the slow corner), with the port budgets counted from the clock
tree's mean arrival (the SDC sources signoff's `sdc.tcl`, as `signoff help timing` gives it, and
is read again after the tree). To its global route it costs 11.6 CPU minutes on one thread (G1);
its detailed route had 777 violations left after three iterations, 37 minutes of wall and 141
CPU minutes on 4 threads, and was stopped (F6): more than CI can carry, so CI runs the bench
through the global route, and the three rows of the routed layout (flow_violations,
flow_setup, flow_hold) stand on `signoff/pending`. `make flow` runs the whole flow into
`build/flow` (`FLOW_THREADS=N`, `FLOW_THROUGH=grt`), `make flow-plot` draws its picture into
`build/plots/`. Its runs, cost
and settings are in docs/runs.md, "The logic's layout (2026-12-20)".

`make rtl-lint` runs `verilator --lint-only -Wall`, `iverilog -g2012` and yosys `read_slang` on
the RTL; `make reset` and `make logic` run the two benches (`make logic` also draws the training trace
into `build/plots/`); `make rtl-cells` counts the cells of a yosys synthesis mapped
to the ASAP7 cells. `python3 rtl/tb/logic/run.py --train PARAMS --json OUT` runs one training on
a model parameter file and writes its results (word clocks, trained and model codes, offsets,
time-outs) for the model and lane benches (`--ideal`: lanes of zero offset and skew). The
logic bench's corner cases train on the committed parameter files `model/params/{tt,ss,ff}.json`
(each names its generator and run: K4, K5, K6 of docs/runs.md).

## Plots

Every committed plot is remade by `make plots` (`SIGNOFF_RUN=DIR` names a `signoff run` folder
for the lane and flow runs when `build/sim/lane_C` and `build/flow` don't exist); each PNG's
footer or the datasheet names its generator and its input. Those committed now are from CI run
Z20's folders (the eyes, ctle v7), CI run Z18's (the layout; the logic has not changed since) and
the committed `model/params/tt.json` of ctle v7 (the bathtub and the training trace), made on
2026-12-21.
- `docs/img/channel_loss.png`: the channel's loss, crosstalk and pulse (`channel/plot_loss.py`).
- `docs/img/eye_tt.png`, `eye_ss.png`, `eye_ff.png`: the eye at the slicer input (the receive
  equaliser's output) at each corner on its trained codes (`benches/lane.py --plot RUN`).
- `docs/img/bathtub_tt.png`: the model's bathtub at tt, each slicer of the worst lane against
  its sampling phase at its trained codes, with the margin at 1e-12 (`model/plot_bathtub.py`),
  the equaliser's noise counted.
- `docs/img/training_trace.png`: the training on the model at tt, PI codes of the 8 lanes, lane
  0's threshold codes and slicer counts against word clocks (the logic bench's case train_tt
  with `--trace`).
- `docs/img/layout.png`: the logic's layout at its global route (placed cells, power grid and
  pins; no detailed route), from the flow bench's DEF (`flow/plot_layout.py` with the klayout
  module of `/opt/eda/bin/python`).
