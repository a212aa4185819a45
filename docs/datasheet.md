# ebb-quad datasheet (first lane)

One write-data DQ lane of a GDDR-style PAM4 memory interface: 8 GBd PAM4, 16 Gb/s a pin, on the
ASAP7 predictive FinFET kit at 0.7 V. Pre-layout: every figure is from the transistor schematics
with junction areas and estimated wire loads (0.15 fF a local net, 1 fF a clock net), simulated
in ngspice 45 with the kit's BSIM-CMG models. Each figure names its run (`docs/runs.md` records
the sweeps; the commands below remake each). The limits are the specification's.

This is a first lane: the training logic, the bit-by-bit model, the mismatch bench and the
layout of the logic are not built, so codes are hand-set (`codes/handset.toml`) and chosen at
the typical corner. What is not met is listed, with its reason, in `signoff/pending`.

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
Codes: level 2 (MSB) / 3 (LSB), de-emphasis 4, PI 0, thresholds 28 16 5 (`codes/handset.toml`).
Lane runs at a largest step of 4 ps, after 40 UI of settling. The driver has 17 tail units a rail
(L4, L6, L7, D4..D6, S1, S2).

| figure | value | limit | run |
|---|---|---|---|
| PRBS7 symbols in error, through pads and channel | 0 of 144 | 0 of at least 127 | L4 |
| smallest sub-eye height at the slicer input (noiseless) | 33.5 mV | >= 40 mV | L4 |
| smallest sub-eye width at +-15 mV about its threshold | 0 UI | >= 0.30 UI | L4 |
| RLM at the driver pad, de-emphasis 4 | 0.985 | >= 0.92 | L4 |
| RLM at the driver pad, de-emphasis off | 0.961 | >= 0.92 | L4 |
| energy a bit, four domains | 0.886 pJ | <= 2.2 pJ | L4 |
| of which: serialisers / driver path / WCK path / receiver | 0.0016 / 0.856 / 0.020 / 0.0085 pJ | | L4 |
| levels at the driver pad (de-emphasis 4, held 8 UI) | 78.2, 135.9, 191.1, 246.3 mV | | L4 |
| levels at the DRAM pad (means at the eye centre) | 81.1, 128.8, 171.5, 214.7 mV | | L4 |
| delay serialiser to DRAM pad | 547 ps | | L4 |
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

## Other corners
| figure | ss (0.665 V, 105 C) | ff (0.735 V, 0 C) | run |
|---|---|---|---|
| PRBS7 symbols in error | 0 of 144 (PI 58, thresholds 27 15 2) | 0 of 144 (the tt codes) | L6, L7 |
| smallest sub-eye height | 25.3 mV | 35.9 mV | L6, L7 |
| RLM, trained / off | 0.989 / 0.983 | 0.959 / 0.931 | L6, L7 |
| energy a bit | 0.645 pJ | 1.219 pJ | L6, L7 |
| PI DNL / non-monotonic (wire loads doubled) | 0.561 / 0 (0.555 / 0) | 0.244 / 0 (0.263 / 0) | P2, P3 |
| de-emphasis code 0 / code 7 at the driver pad | -1.60 / 7.12 dB | -0.24 / 9.42 dB | D5, D6 |
| the same into an ideal 25 ohm and 200 fF | -0.13 / 8.62 dB | not run | S2 |

At ss, on the codes chosen at tt, the lane's eye centre sat 12 ps before ck and its high
sub-eye 4 mV below its threshold: 14 errors of 144 (19-unit driver). Its receiver codes at ss
(PI 58, thresholds 27 15 2, `codes/handset.toml`) come from runs at ss ("Runs behind the
figures", Lane runs: 27 16 3 on the 19-unit driver, 27 15 2 after the 17-unit driver moved the
levels); codes per corner are the training's job once it exists. The driver's de-emphasis at the pad moves with
the corner mostly by the channel's near end: the pad sees the controller package's 45 ohm for
the first UI and, settled, the line's DC resistance and the far end's termination, 60 ohm at ss
and 40 ohm at ff; into an ideal load the driver's code 0 stays within 0.13 dB of 0 dB (S1, S2;
"Design failures met", Driver).

## Runs
| run | command (from the project root) | date |
|---|---|---|
| L4 | `signoff sim signoff/ebb_quad.toml lane --corner tt --out build/sim/lane_tt` (17 tail units a rail) | 2026-12-19 |
| L6 | `signoff sim signoff/ebb_quad.toml lane --corner ss --out build/sim/lane_ss2` (17 tail units; ss thresholds 27 15 2) | 2026-12-19 |
| L7 | `signoff sim signoff/ebb_quad.toml lane --corner ff --out build/sim/lane_ff` (17 tail units) | 2026-12-19 |
| D4, D5, D6 | `signoff sim signoff/ebb_quad.toml driver --corner tt --out build/sim/driver_tt` (ss, ff) | 2026-12-19 |
| S1, S2 | `signoff sim CONFIG drv_step --corner tt --out build/sim/step2_tt` (ss), CONFIG a private configuration that includes `signoff/ebb_quad.toml` and adds `[[bench]] name = "drv_step", deck = "benches/drv_step.sp"` | 2026-12-19 |
| P1, P2, P3 | `signoff sim signoff/ebb_quad.toml pi --corner tt` (ss, ff) | 2026-12-19 |
| C1 | `signoff sim signoff/ebb_quad.toml channel --corner tt` | 2026-12-19 |
| R1 | `signoff sim CONFIG rx_vsel_dc --corner tt`, CONFIG a private configuration that includes `signoff/ebb_quad.toml` and adds `[[bench]] name = "rx_vsel_dc", deck = "benches/vsel_dc.sp"` | 2026-12-18 |
| R2 | the same with `rx_slicer_tran`, `benches/slicer_tran.sp` | 2026-12-18 |

## Not yet characterised
Mismatch (offset sigma, PI DNL under mismatch), the timing margin at an estimated error rate
(needs the model), the training, supply noise, and any extracted layout. The slicer's offset
estimate in its header (6.9 mV sigma) comes from a design-time deck that the repository does not
keep and that was not run again; it is no Monte Carlo result.
