# ebb-quad datasheet

One write-data DQ lane of a GDDR-style PAM4 memory interface: 8 GBd PAM4, 16 Gb/s a pin, on the
ASAP7 predictive FinFET kit at 0.7 V. Pre-layout: every figure is from the transistor schematics
with junction areas and estimated wire loads (0.15 fF a local net, 1 fF a clock net), simulated
in ngspice 45 with the kit's BSIM-CMG models. Each figure names its run (`docs/runs.md` records
the sweeps; the commands below remake each). The limits are the specification's.

The lane runs on the codes that its logic found: the blocks are characterised at each corner
(`model/characterise.py`), the bit-by-bit model of 8 lanes and WCK is built from those figures,
the RTL's training runs on it under Verilator, and the transistor lane takes the codes of a
model lane of zero offset and skew. Timing margins and error rates are the model's estimates
(2 mV rms slicer noise, 1 ps rms random jitter on data and on WCK, 11 mV raw offset sigma); a
transistor run proves no low error rate: it compares 144 symbols. The mismatch bench and the
layout of the logic are not built. What is not met is listed, with its reason, in
`signoff/pending`.

## Operating conditions
| | min | typ | max |
|---|---|---|---|
| supply (every domain) | 0.665 V | 0.70 V | 0.735 V |
| temperature | 0 C (ff) | 25 C (tt) | 105 C (ss) |
| resistors (ideal, on-die) | x0.8 (ff) | x1.0 | x1.2 (ss) |
| capacitors (on-die) | x0.9 (ff) | x1.0 | x1.1 (ss) |
| symbol rate | | 8 GBd (UI 125 ps) | |
| serialiser clocks | | four 2 GHz phases, 50 % duty, from the controller | |
| WCK | | 4 GHz quadrature, forwarded | |
| reference currents | | iref 100 uA, ibias 25 uA (each I/res_scale, from an on-die resistor) | |

Supply domains: `vdd_ser` (four serialisers), `vdd_drv` (s2d, pre-drivers, driver), `vdd_wck`
(WCK buffer, interpolator, clock driver), `vdd_rx` (ladder, selectors, slicers); one ground.

## Interface (the `lane` level, `analog/lane.sp`)
| pins | dir | what |
|---|---|---|
| dm0..dm3, dl0..dl3 | in | MSB and LSB main streams, 2 GBd CMOS each, four to a serialiser |
| pm0..pm3, pl0..pl3 | in | MSB and LSB post-cursor streams: the inverted copy one UI late |
| ck0 ck90 ck180 ck270 | in | quarter-rate clocks, 2 GHz |
| lm0..lm3, ll0..ll3 | in | level trim of the MSB and LSB pre-drivers, thermometer 0..4 |
| d0..d6 | in | de-emphasis, thermometer 0..7 (k of 17 tail units on the post tap) |
| iref | in | driver reference current |
| wi wib wq wqb | in | 4 GHz WCK quadrature |
| s0 s1, t0..t15 | in | PI code: quadrant (binary), units (thermometer); 64 codes of 3.906 ps |
| ibias | in | interpolator bias current |
| cK0..cK4 (K = 0..5) | in | threshold code of slicer K, 5-bit binary, 2.58 mV a code over about +-40 mV |
| qK, qbK (K = 0..5) | out | slicer decisions: K = 0, 1, 2 on ck (even symbols), 3, 4, 5 on ckb (odd) |
| pad_tx, pad_rx | - | the controller's and the DRAM's pads (200 fF each) |
| na, nb | - | the coupled neighbour DQ's two ends |

## Performance at the typical corner (tt, 0.70 V, 25 C)
Codes: those that the training found on the model at tt (L8): level 4 (MSB) / 3 (LSB),
de-emphasis 3, PI 32, thresholds 24 16 5 (ck) and 24 15 5 (ckb). Lane runs at a largest step of
4 ps, after 40 UI of settling. The driver has 17 tail units a rail. The rows marked L4 ran on
the hand-set codes of the first lane (level 2/3, de-emphasis 4, PI 0, thresholds 28 16 5).

| figure | value | limit | run |
|---|---|---|---|
| PRBS7 symbols in error, through pads and channel | 0 of 144 | 0 of at least 127 | L8 |
| smallest sub-eye height at the slicer input (noiseless) | 32.7 mV (ckb, high) | >= 40 mV | L8 |
| smallest sub-eye width at +-15 mV about its threshold | 0 UI | >= 0.30 UI | L8 |
| the same sub-eye's width at its threshold | 0.415 UI (model 0.396 UI) | | L8 |
| RLM at the driver pad, trained de-emphasis (3) | 0.962 | >= 0.92 | L8 |
| RLM at the driver pad, de-emphasis off | 0.938 | >= 0.92 | L8 |
| energy a bit, four domains | 0.903 pJ | <= 2.2 pJ | L8 |
| of which: serialisers / driver path / WCK path / receiver | 0.0016 / 0.873 / 0.020 / 0.0085 pJ | | L8 |
| model against transistors, smallest sub-eye: height, width at threshold | 4.38 %, 4.54 % | <= 20 % | L8 |
| levels at the driver pad (level 4/3, de-emphasis 3, held 8 UI) | 60.5, 130.5, 200.6, 266.8 mV | | L8 |
| levels at the DRAM pad (means at the eye centre) | 74.4, 126.6, 177.3, 223.3 mV | | L8 |
| delay serialiser to DRAM pad | 550 ps | | L8 |
| de-emphasis at code 0 / code 7 at the driver pad, channel attached (first UI over settled swing) | -0.96 / 8.47 dB | 0 +- 0.5 / >= 6 dB | D4 |
| the same path into an ideal 25 ohm and 200 fF (no channel) | -0.09 / 9.28 dB | | S1 |
| de-emphasis codes 1..6 at the driver pad | -0.29, 0.39, 1.21, 2.25, 3.61, 5.51 dB | | D4 |
| PI DNL / non-monotonic steps (64 codes) | 0.283 LSB / 0 | <= 1 LSB / 0 | P1 |
| PI DNL / non-monotonic steps, WCK wire loads doubled | 0.310 LSB / 0 | <= 1 LSB / 0 | P1 |
| PI INL; delay wi to ck at code 0 | 0.69 LSB; 115.2 ps | | P1 |
| WCK path power (buffer, interpolator, clock driver) | 323 uW | | P1 |
| channel loss at 4 GHz between 50 ohm ports | 8.234 dB | 8.0 to 8.5 dB | C1 |
| channel pulse, ngspice against the FFT of its RLGC equations | 0.0925 % | <= 5 % | C1 |
| channel NEXT / FEXT at 4 GHz | -33.1 / -41.8 dB | | C1 |
| slicer: decision errors at +-3 mV, 4 GHz | 0 of 72 | | R2 |
| slicer: clock to q | 55.5 ps | | R2 |
| threshold kickback (peak to peak at the hold capacitor) | 1.14 mV | | R2 |
| threshold ladder current | 30.0 uA | | R1 |

## Training and model (all three corners)
The RTL's training on the bit-by-bit model of 8 lanes and WCK (`model/`), whose parameters come
from the block characterisation at the same corner in the same run; every lane has its own
slicer offsets (11 mV sigma) and skew (10 ps rms) from the seed "slice". Source: model.
| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| training, reset to done, 8 lanes | 46,402 | 46,408 | 46,507 word clocks | <= 50,000 | B1, B2, B3 |
| trained PI code against the model's eye centre, worst lane | 1 | 1 | 1 code | <= 2 | B1, B2, B3 |
| trained threshold codes against the model's eye centre, worst slicer | 1 | 1 (2 before the final pass took one error as open, B2) | 1 code | <= 1 | B1, B6, B3 |
| largest slicer offset that the training measured before / after trim | 36.1 / 1.29 | 40.0 / 1.29 | 37.4 / 1.29 mV | | B1, B2, B3 |
| timing margin at an estimated 1e-12 symbol error rate, worst sub-eye | 0 | 0 | 0 UI | >= 0.10 | B1, B2, B3 |
| the same with linear levels and ideal 3.906 ps PI steps | 0 | 0 | 0 UI | | B1, B2, B3 |
| margin, PI code error with the WCK path's wire loads doubled | 0 UI, 2 codes | | | | B1 |
| linear eye ceiling of these blocks (PRBS7, no crosstalk, best de-emphasis) | 36.3 mV, 0.143 UI at +-15 mV (de-emphasis 4) | | | | B5 |
The worst-case training takes 47,446 word clocks (the RTL top's header). The margin is 0 at
every corner: the smallest sub-eyes are 33 to 38 mV high at the DRAM pad, below the
specification's 40 mV, and 11 mV offsets trimmed to 2.58 mV codes, 2 mV rms noise and 1.4 ps rms
of jitter leave no opening at 1e-12; the receive front-end is the part that moves it. The
logic's own bench on the committed parameter files: 8 of 9 cases passed (G3), train_ss missing
by one threshold code as B2 did, until the final threshold pass took a slicer with one error in
its window as open: then 9 of 9 (H5) and 1 code at ss (B6).

## Other corners
On the codes that the training found at each corner (L9: level 3/3, de-emphasis 3, PI 25,
thresholds 24 15 3 / 25 13 3; L10: level 2/3, de-emphasis 4, PI 62, thresholds 25 14 3 / 25 14 3).
| figure | ss (0.665 V, 105 C) | ff (0.735 V, 0 C) | run |
|---|---|---|---|
| PRBS7 symbols in error | 0 of 144 | 0 of 144 | L9, L10 |
| smallest sub-eye height | 22.2 mV | 36.2 mV | L9, L10 |
| smallest sub-eye width at +-15 mV | 0 UI | 0.058 UI | L9, L10 |
| RLM, trained / off | 0.982 / 0.967 | 0.959 / 0.931 | L9, L10 |
| energy a bit | 0.653 pJ | 1.219 pJ | L9, L10 |
| model against transistors: height, width at threshold | 26.4 % (model 28.1 mV, transistors 22.2 mV), 10.3 % | 0.50 % (model 36.4 mV, transistors 36.2 mV), 2.51 % | L9, L10 |
| ck against the transistor eye's mean centre (the lane report) | 13.9 ps early | 6.3 ps early | L9, L10 |
| PI DNL / non-monotonic (wire loads doubled) | 0.561 / 0 (0.555 / 0) | 0.244 / 0 (0.263 / 0) | P2, P3 |
| de-emphasis code 0 / code 7 at the driver pad | -1.60 / 7.12 dB | -0.24 / 9.42 dB | D5, D6 |
| the same into an ideal 25 ohm and 200 fF | -0.13 / 8.62 dB | not run | S2 |

L8, L9 and L10 ran on the RTL before its final threshold pass took one error as open (H4,
H5); on the RTL as submitted, the final `.ci/run` in a clean clone (2026-12-19) trained the same
level, de-emphasis and PI codes with thresholds 24 16 6 / 24 16 5 at tt and 24 14 4 / 24 14 4
at ss (ff unchanged), and gave 0 errors of 144 and the same smallest sub-eye heights at every
corner, agree_height 4.38 %, 26.4 % and 0.50 %, agree_width 4.54 %, 11.9 % and 2.51 %.

At ss the model's sub-eye is 26 % higher than the transistors' (agree_height missed; its reason
is on `signoff/pending`), and its eye centre puts ck 13.9 ps before the transistor eye's mean
centre; the lane still decides all 144 symbols right. The first lane's runs on hand-set codes
(L4, L6, L7, with the codes of `tests/cases/lane_codes.toml`) are kept in "Runs behind the
figures", Lane runs. The driver's de-emphasis at the pad moves with
the corner mostly by the channel's near end: the pad sees the controller package's 45 ohm for
the first UI and, settled, the line's DC resistance and the far end's termination, 60 ohm at ss
and 40 ohm at ff; into an ideal load the driver's code 0 stays within 0.13 dB of 0 dB (S1, S2;
"Design failures met", Driver).

## Runs
| run | command (from the project root) | date |
|---|---|---|
| L8, L9, L10 | `signoff sim signoff/ebb_quad.toml lane --corner tt --out build/sim/lane_tt` (ss, ff): characterisation, model, training, then the transistor lane on the trained codes | 2026-12-19 |
| B1 | `signoff sim signoff/ebb_quad.toml model --corner tt --out build/sim/model_tt` (wire_wck_scale 1 and 2) | 2026-12-19 |
| B2, B3 | the same at ss and ff with `--at wire_wck_scale=1.0` | 2026-12-19 |
| B5 | `make model-report CORNER=tt` (the model's report on `model/params/tt.json`) | 2026-12-19 |
| K4, K5, K6 | `make characterise CORNER=tt` (ss, ff): the committed `model/params/CORNER.json` | 2026-12-19 |
| G3, H5 | `signoff sim signoff/ebb_quad.toml logic --corner tt --out build/sim/logic` (H5: `--out build/sim/logic_rtl2`, after the change of the final threshold pass) | 2026-12-19 |
| B6 | `signoff sim signoff/ebb_quad.toml model --corner ss --at wire_wck_scale=1.0 --out build/sim/model_ss2` (after that change) | 2026-12-19 |
| T1 | `signoff sim signoff/ebb_quad.toml reset --corner tt` | 2026-12-19 |
| L4 | `signoff sim signoff/ebb_quad.toml lane --corner tt --out build/sim/lane_tt` (17 tail units a rail, hand-set codes, before the training) | 2026-12-19 |
| L6 | `signoff sim signoff/ebb_quad.toml lane --corner ss --out build/sim/lane_ss2` (17 tail units; hand-set codes, ss thresholds 27 15 2) | 2026-12-19 |
| L7 | `signoff sim signoff/ebb_quad.toml lane --corner ff --out build/sim/lane_ff` (17 tail units, hand-set codes) | 2026-12-19 |
| D4, D5, D6 | `signoff sim signoff/ebb_quad.toml driver --corner tt --out build/sim/driver_tt` (ss, ff) | 2026-12-19 |
| S1, S2 | `signoff sim CONFIG drv_step --corner tt --out build/sim/step2_tt` (ss), CONFIG a private configuration that includes `signoff/ebb_quad.toml` and adds `[[bench]] name = "drv_step", deck = "benches/drv_step.sp"` | 2026-12-19 |
| P1, P2, P3 | `signoff sim signoff/ebb_quad.toml pi --corner tt` (ss, ff) | 2026-12-19 |
| C1 | `signoff sim signoff/ebb_quad.toml channel --corner tt` | 2026-12-19 |
| R1 | `signoff sim CONFIG rx_vsel_dc --corner tt`, CONFIG a private configuration that includes `signoff/ebb_quad.toml` and adds `[[bench]] name = "rx_vsel_dc", deck = "benches/vsel_dc.sp"` | 2026-12-18 |
| R2 | the same with `rx_slicer_tran`, `benches/slicer_tran.sp` | 2026-12-18 |

## Not yet characterised
Mismatch (offset sigma, PI DNL under mismatch), the receive equaliser in the model (its block
bench is run: docs/runs.md, X9 .. X11), supply noise, and any
extracted layout. The slicer's offset estimate in its header (6.9 mV sigma) comes from a
design-time deck that the repository does not keep and that was not run again; it is no Monte
Carlo result. The model's margins and error rates are estimates, not measurements.
