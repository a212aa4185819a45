# ebb-quad

ebb-quad is product IP: the write-data slice of a GDDR-style PAM4 memory interface, one DQ lane
at 8 GBd (16 Gb/s a pin) on the ASAP7 FinFET kit at 0.7 V. It runs from the controller's
serialiser through a one-slice PMOS current-mode driver whose post-cursor de-emphasis is set by
steering tail current between the main and the post tap (the total held constant), a lossy
channel of the project's own (controller package, 50 mm board trace, DRAM package, one coupled
neighbour), and the DRAM's 50 ohm termination and six StrongARM slicers, clocked by a forwarded
4 GHz WCK through a buffer, a 64-code phase interpolator and a clock driver. It is a pre-layout
design on predictive models: every figure below comes from the transistor schematics with
estimated wire loads, simulated in ngspice 45.

The lane runs on codes that its own logic found: the blocks are characterised at each corner,
the bit-by-bit model of 8 lanes and WCK is built from those figures, the RTL's training runs
on that model under Verilator, and the transistor lane takes the codes of a lane of zero offset
and skew (the transistor lane draws no mismatch) and carries PRBS7 through pads and channel. The
model is then compared with the transistors on the smallest sub-eye. The logic (RTL: transmit
word path, 8:4 stage, PRBS7 generator and checker, training sequencer, registers) passes its
reset test in Icarus and its cocotb bench on the model. A receive equaliser (`ctle`) now sits
between the DRAM pad and the slicers; the model does not hold it yet, so the lane bench's
characterisation and training still see the slicers on the pad (the model's side of the work).
The mismatch bench and the layout of the logic are not built yet. `signoff/pending` lists each
row that is not met and each part not built, with its reason.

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
skew (the transistor lane draws no mismatch), at each corner.

| row | figure | limit | corners | tt | ss | ff | source | run |
|---|---|---|---|---|---|---|---|---|
| prbs_tt_errors | PRBS7 symbols in error, through pads and channel | 0 | tt | **0** | | | schematic | L8 |
| prbs_tt_symbols | symbols compared | >= 127 | tt | **144** | | | schematic | L8 |
| prbs_errors | symbols in error, on the trained codes | 0 | all | **0** | **0** | **0** | schematic | L8, L9, L10 |
| prbs_symbols | symbols compared | >= 127 | all | **144** | **144** | **144** | schematic | L8, L9, L10 |
| rlm_0db | RLM at the driver pad, de-emphasis off | >= 0.92 | all | **0.938** | **0.967** | **0.931** | schematic | L8, L9, L10 |
| rlm_trained | RLM at the driver pad, trained codes | >= 0.92 | all | **0.962** | **0.982** | **0.959** | schematic | L8, L9, L10 |
| rlm_0db_stretch, rlm_trained_stretch | the same, stretch | >= 0.95 | all | 0.938 missed, 0.962 met | met | 0.931 missed, 0.959 met | schematic | L8, L9, L10 |
| subeye_height | smallest sub-eye height (noiseless) | >= 40 mV | all | 32.7 mV | 22.2 mV | 36.2 mV | schematic | L8, L9, L10 |
| subeye_width | smallest sub-eye width at +-15 mV | >= 0.30 UI | all | 0 | 0 | 0.058 UI | schematic | L8, L9, L10 |
| energy | energy a bit, four domains | <= 2.2 pJ | tt | **0.903 pJ** | (0.653) | (1.219) | schematic | L8 (L9, L10) |
| agree_height | model against transistors, smallest sub-eye's height | <= 20 % | all | **4.38 %** | 26.4 % | **0.50 %** | model and schematic | L8, L9, L10 |
| agree_width | the same sub-eye's width at its threshold | <= 20 % | all | **4.54 %** | **10.3 %** | **2.51 %** | model and schematic | L8, L9, L10 |
| pi_dnl, pi_monotonic | PI DNL, non-monotonic steps | <= 1 LSB, 0 | all | **0.283, 0** | **0.561, 0** | **0.244, 0** | schematic | P1, P2, P3 |
| pi_dnl_wire2x, pi_monotonic_wire2x | the same, WCK wire loads doubled | <= 1 LSB, 0 | all | **0.310, 0** | **0.555, 0** | **0.263, 0** | schematic | P1, P2, P3 |
| deemph_max | de-emphasis at code 7, at the driver pad | >= 6 dB | all | **8.47 dB** | **7.12 dB** | **9.42 dB** | schematic | D4, D5, D6 |
| deemph_off | de-emphasis at code 0, at the driver pad | 0 +- 0.5 dB | all | -0.96 dB | -1.60 dB | **-0.24 dB** | schematic | D4, D5, D6 |
| channel_loss | loss at 4 GHz between 50 ohm ports | 8.0 to 8.5 dB | tt | **8.234 dB** | | | channel model | C1 |
| channel_pulse | pulse, ngspice against the FFT of the RLGC equations | <= 5 % | tt | **0.0925 %** | | | channel model | C1 |
| margin | timing margin at an estimated 1e-12 SER, worst sub-eye | >= 0.10 UI | all | 0 | 0 | 0 | model | B1, B2, B3 |
| margin_linear, margin_wire2x | the same with linear levels and ideal PI steps; with the WCK wire loads doubled (reported) | - | all | 0; 0 | 0; - | 0; - | model | B1, B2, B3 |
| train_time | training of 8 lanes, reset to done | <= 50,000 word clocks | all | **46,402** | **46,408** | **46,507** | model | B1, B6, B3 |
| train_pi | trained PI code against the model's eye centre, worst lane | <= 2 codes | all | **1** | **1** | **1** | model | B1, B6, B3 |
| train_threshold | trained threshold code against the model's eye centre, worst slicer | <= 1 code | all | **1** | **1** | **1** | model | B1, B6, B3 |
| offset_before, offset_after | largest slicer offset that the training measured (reported) | - | all | 36.1, 1.29 mV | 40.0, 1.29 mV | 37.4, 1.29 mV | model | B1, B2, B3 |
| logic_failures, logic_cases | the logic's cocotb bench on the model | 0, >= 6 | tt | **0, 9** | | | RTL, model | H5 |
| reset_unknown, reset_outputs | outputs unknown after reset, outputs checked | 0, >= 16 | tt | **0, 651** | | | RTL | T1 |
| offset_sigma, mismatch_pi_dnl, mismatch_samples | mismatch over fixed seeds | <= 11 mV, <= 1 LSB, >= 20 | tt | not built | | | schematic | - |
| flow_* | the layout of the logic | see the table | tt | not built | | | layout | - |

Bold: the rows met. Every row not met, and every part not built, is on `signoff/pending` with
its reason; the stretch rows gate nothing. Runs (`docs/runs.md`; `docs/datasheet.md`, "Runs"):
L8, L9, L10 = `make sim-lane CORNER=C` (the lane bench: characterisation, model, training, then
the transistor lane), B1, B2, B3 = `make sim-model CORNER=C`, P = `make sim-pi`, D = `make
sim-driver`, C = `make sim-channel`, H5 = `signoff sim signoff/ebb_quad.toml logic --corner tt`, B6 = `make sim-model CORNER=ss`
after the final threshold pass took one error as open,
T1 = `signoff sim signoff/ebb_quad.toml reset --corner tt`, all of 2026-12-19. The trained codes
of the transistor lanes: level 4/3, de-emphasis 3, PI 32, thresholds 24 16 5 / 24 15 5 at tt;
level 3/3, de-emphasis 3, PI 25, thresholds 24 15 3 / 25 13 3 at ss; level 2/3, de-emphasis 4,
PI 62, thresholds 25 14 3 / 25 14 3 at ff. L8, L9 and L10 ran on the RTL before its final threshold pass took one error as open (H4,
H5); on the RTL as submitted, the final `.ci/run` in a clean clone (2026-12-19) trained the same
level, de-emphasis and PI codes with thresholds 24 16 6 / 24 16 5 at tt and 24 14 4 / 24 14 4
at ss (ff unchanged), and gave 0 errors of 144 and the same smallest sub-eye heights at every
corner, agree_height 4.38 %, 26.4 % and 0.50 %, agree_width 4.54 %, 11.9 % and 2.51 %.
The de-emphasis rows are read at the driver pad with
the channel attached: code 0 reads the channel's near end (the same path into an ideal
25 ohm || 200 fF reads -0.09 dB at tt and -0.13 dB at ss, `benches/drv_step.sp`), which keeps
deemph_off out of the driver's reach ("Design failures met", Driver). The lane's energy at tt
(L8) splits into 0.873 pJ/bit for the driver path (its constant supply current: the driver's
current and six pre-drivers of about 1.1 mA, as their headers give them), 0.020 for the WCK
path, 0.0085 for the receiver and 0.0016 for the serialisers, whose clocks come from the
controller. The model's linear eye ceiling of these blocks (PRBS7, no crosstalk, best
de-emphasis) is 36.3 mV high and 0.143 UI wide at +-15 mV at tt (B5): below the sub-eye limits,
which is why a receive front-end comes next. That front-end, the receive equaliser
(`analog/ctle.sp`), is now in rx between the DRAM pad and the slicers; on hand-set codes at tt
the transistor lane gave a smallest sub-eye at the slicer input of 65.8 mV and 0.237 UI with 0
errors of 144 (X8), and 65.6 mV and 0.301 UI with the thresholds at the sub-eye centres and 2
errors at a PI code late for the high sub-eye (X13); the lane bench's own figures wait for the
model to hold the equaliser, and a linear estimate at ss stays under the sub-eye limits (X12).

## Commands

Two commands set up and run everything on a fresh machine (Debian with the machine image's
ngspice 45, ASAP7 kit under `$PDK_ROOT` and `signoff`):

```
make setup && make lane     # the main job at tt: characterisation, model, training, transistor lane, plots
make test                   # the tests, as CI runs them (.ci/run calls it after make setup)
```

`make test` runs pytest, then `signoff run signoff/ebb_quad.toml` whole (every bench at every
corner that its rows name), then prints `signoff/pending`. `make help` lists the other targets:
one bench at one corner (`make sim-lane CORNER=tt`, `make sim-model CORNER=ss`), the lane's report of the codes nearest its
eye centres (`make choose-codes`), and the plots.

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
| ctle | `analog/ctle.sp` | receive equaliser, pad to slin (the slicer input): PMOS pair with RC degeneration, current mirrors into a 700 ohm load, a replica loop on its output common mode, a constant-gm bias; +1.6 dB DC, 5.6 dB more at 4 GHz at tt |
| tx, rx, lane | `analog/tx.sp`, `analog/rx.sp`, `analog/lane.sp` | the levels above the leaves (not cells) |
| channel | `channel/channel.sp` | the RLGC ladder of the channel and its neighbour (not IP) |
| model | `model/` (`model/README.md`) | the bit-by-bit model of 8 lanes and WCK: the driver's DC levels for each symbol and previous symbol at every code, its step into the channel, crosstalk, the PI's 64 measured phases, ladder taps, slicer aperture, noise, offsets and jitter; the statistical symbol error rate over the four-state chain of the previous symbol; margins; parameter files `model/params/CORNER.json` written by `model/characterise.py` |
| logic | `rtl/*.sv` (`rtl/sources.f`), top `rtl/ebb_quad_top.sv` | SystemVerilog: 8 DQ lanes' word path (PRBS7 or mission words, Gray rails, post copies), the 8:4 stage at 2 GHz, a PRBS7 checker a lane, the training of PI, thresholds, levels and de-emphasis, the register block; the top's header gives every port, the register map, the waits and the training's worst case (47,446 word clocks) |

The conventions that every block, bench and script keeps to are in `docs/conventions.md`; each
block's header gives its ports, topology, inner nodes and a table of its devices with the reason
for each size. Design failures met on the way, with cause and fix: `docs/failures.md`. The
datasheet: `docs/datasheet.md`.

## Benches

| bench | what | figures |
|---|---|---|
| `channel` | `benches/channel.sp` + `channel/pulse_check.py`: loss between 50 ohm ports at 4 GHz; the ngspice pulse against the pulse from the FFT of the ladder's own RLGC equations | `loss_4ghz_db`, `pulse_error_pct` |
| `driver` | `benches/driver.sp`: serialiser, s2d, pre-drivers and driver into pad and channel, de-emphasis code 0..7 | `deemph_off_db`, `deemph_max_db` |
| `pi` | `benches/pi.sp` + `benches/pi_post.py`: WCK buffer, interpolator, clock driver loaded by six slicers, all 64 codes in one transient | `dnl_lsb`, `nonmonotonic_steps` |
| `ctle` | `benches/ctle.sp` + `benches/ctle_post.py`: the receive equaliser behind the line's end, the pad and the termination, loaded by six slicers: AC response, DC levels of the linearity pattern, a step, the slicers' kickback | `dc_gain_db`, `peaking_db`, `rlm`, `power_uw` (the project's own rows ctle_dc_gain, ctle_peaking, ctle_rlm, ctle_power) and more |
| `model` | `benches/lane.py --bench model`: the blocks characterised at the corner (`model/characterise.py`), the model's parameter file, the RTL's training on the model of 8 lanes under Verilator (`rtl/tb/logic/run.py --train`), the model's margins at the trained codes (`model/ser.py`) | `margin_ui`, `margin_linear_ui`, `train_word_clocks`, `pi_code_error`, `threshold_code_error`, `offset_before_mv`, `offset_after_mv` |
| `lane` | `benches/lane.py`: the same characterisation and training (lanes of zero offset and skew), then the whole transistor lane on lane 0's codes, PRBS7 through pads and channel, the six slicers decoded and compared with the symbols sent, each clock's sub-eyes on its own symbols, and the model's noiseless eye of the same run | `symbol_errors`, `symbols`, `subeye_height_mv`, `subeye_width_ui`, `energy_pj_bit`, `rlm_trained`, `rlm_0db`, `agree_height_pct`, `agree_width_pct` |
| `characterise` | `benches/characterise.toml` + `model/characterise.py`: the blocks measured at one corner for the bit-by-bit model (DC levels of the transmit path, its step into the channel, crosstalk, the PI's 64 phases, the ladder, the slicer's aperture, the selector's settling), written as the model's parameter file; no row (`make characterise CORNER=tt`; the model and lane benches call the same function) | `cpu_PART_s` and the parts' figures |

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
| `logic` | `rtl/tb/logic/run.py`: cocotb 2.1 with Verilator 5.046, the RTL against the model (`model.slice.Slice`) of 8 lanes and WCK; cases registers, tx_order, train_tt, train_ss, train_ff, closed_eye, offsets_3sigma, skew, bit_error | `failures`, `cases` |
| `reset` | `rtl/tb/reset/run.py`: the top in Icarus, every output bit checked for x or z during and after reset | `unknown_outputs`, `output_bits` |

`make rtl-lint` runs `verilator --lint-only -Wall`, `iverilog -g2012` and yosys `read_slang` on
the RTL; `make reset` and `make logic` run the two benches (`make logic` also writes
`docs/img/training_trace.png`); `make rtl-cells` counts the cells of a yosys synthesis mapped
to the ASAP7 cells. `python3 rtl/tb/logic/run.py --train PARAMS --json OUT` runs one training on
a model parameter file and writes its results (word clocks, trained and model codes, offsets,
time-outs) for the model and lane benches (`--ideal`: lanes of zero offset and skew). The
logic bench's corner cases train on the committed parameter files `model/params/{tt,ss,ff}.json`
(each names its generator and run: K4, K5, K6 of docs/runs.md).

## Plots

- `docs/img/channel_loss.png`: the channel's loss, crosstalk and pulse (`python3 channel/plot_loss.py`).
- `docs/img/eye_tt.png`: the eye at the DRAM pad at tt (`python3 benches/lane.py --plot RUN`).
- `docs/img/training_trace.png`: the training on the model at tt (`model/params/tt.json`), PI
  codes of the 8 lanes, lane 0's threshold codes and slicer counts against word clocks
  (`python3 rtl/tb/logic/run.py --cases train_tt --trace docs/img/training_trace.png`, 2026-12-19;
  `make logic` writes it too).
