# ebb-quad: conventions of the circuits, benches and scripts

One page that every block, bench and script keeps to. The blocks and their ports are those of the
specification's block list; this page fixes what that list leaves to the design.

## Files
| where | what |
|---|---|
| `analog/NAME.sp` | one leaf block a file, one `.subckt NAME` with the ports of the block list (supplies last); a `[[cell]]` of `signoff/ebb_quad.toml` |
| `analog/tx.sp`, `analog/rx.sp`, `analog/lane.sp` | the levels above the leaves; `.include`d by the decks, never cells |
| `channel/` | the channel: `channel.sp` (RLGC ladder), its equations and its checks; no IP, no cell |
| `benches/` | plain ngspice decks (`BLOCK_ANALYSIS.sp` or a bench name of the table) and the command benches (`lane.py` and its modules `lane_*.py`) |
| `ebbquad/` | Python: stimulus, measurements, ngspice runner; product code with tests in `tests/` |
| `model/` | the bit-by-bit model (`model/README.md`), its characterisation of the blocks (`model/characterise/`, one module a part) and the parameter files it wrote (`model/params/CORNER.json`) |
| `rtl/` | the logic (SystemVerilog, `rtl/sources.f`) and its benches (`rtl/tb/logic`, `rtl/tb/reset`) |
| `build/` | every run folder and generated deck; never committed |

## Devices (ASAP7 through BSIM-CMG, OSDI)
- Instance names start with `N` (`Nmn_in`, `Nmp_tail`): role after the prefix. `l=21n` unless a
  header says why not; size by `nfin=` (and `nf=`), never `m=` and never `w=`.
- Models `nmos_lvt`, `pmos_lvt`, `nmos_rvt`, `pmos_rvt`, `nmos_slvt`, `pmos_slvt`.
- Junction areas on every device: `asej`, `adej`, `psej`, `pdej` from one rule, written in each
  header: a diffusion as wide as the fins (27 nm fin pitch times nfin) and half a 54 nm gate pitch
  long, so `asej = adej = nfin*27n*27n` and `psej = pdej = 2*(nfin*27n + 27n)` (with `nf` fingers,
  times nf).
- The kit has no resistor or capacitor device: resistors are ideal, `R... a b {VALUE*res_scale}`;
  capacitors `C... a b {VALUE*cap_scale}`. Only the channel's board and package elements are fixed
  values (the pads at its ends are on-die and scale).
- Wire loads: every local net of a block carries `Cw_NET NET vss {wire_local*cap_scale}`, every
  clock net `{wire_clk*cap_scale}`; inside `wckbuf` and `pi` both are also `*wire_wck_scale`.
- No B, E, F, G, H source, no S/W switch and no XSPICE (`a...`) element in `analog/`, nor between
  blocks in `tx`, `rx`, `lane`. Benches may hold ideal sources only at the IP's inputs, and then
  through a real source impedance with real edges (see below).
- Never name a net `eq`.

## Parameters
signoff's header sets, per corner: `vdd`, `res_scale`, `cap_scale`, `wire_local`, `wire_clk`,
`wire_wck_scale`, `vt_sigma_1fin`, and `.temp`. A deck may hold defaults for running it by hand
(`.param res_scale=1 ...`); the last `.param` wins, so signoff's come after. A deck must use every
parameter its rows set.
A deck that a command bench writes from `$SIGNOFF_HEADER` gets its corner from that include alone
(signoff restates the corner after `.endc` in the run.sp that it writes; a deck that the project
writes has no such lines): no `.param` of a
corner parameter, `.temp` or `.options temp` may follow the header, in the deck or in a file it
includes after it. tests/test_deck_corner.py builds each such deck from a header of distinctive
values and reads, in a tiny ngspice run of the deck's parameter section, the values in force.

## Supplies and levels
- Every block is fed from `vdd` (0.7 V at tt, 0.665 V at ss, 0.735 V at ff) and `vss` (0 V).
- In the lane the domains are separate nets so that energy is measured per domain:
  `vdd_ser` (the four `mux4`), `vdd_drv` (`s2d`, `predrv`, `drv`), `vdd_wck` (`wckbuf`, `pi`,
  `ckdrv`), `vdd_rx` (`vladder`, `vsel`, `slicer`). One ground `vss`.
- Sense of every differential pair is true: `outp` is high when the input is high. The driver
  sources current into the pad when its `..p` input is above its `..n` input (for the main taps:
  when the bit is 1). The post taps are fed the inverted copy one UI late by the logic, so the
  driver treats all four taps alike.

## Codes (`ebbquad/codes.py` maps code numbers to bits)
- Level trim: 4-bit thermometer per rail; the two MSB pre-drivers (main, post) share one code
  `lm0..lm3`, the two LSB pre-drivers share `ll0..ll3`. Code n sets bits `l0..l(n-1)` high.
- De-emphasis: the driver's `d0..d6`, 7-bit thermometer; code k (0..7) sets `d0..d(k-1)` high and
  moves k equal steps of tail current from the main to the post tap, the total held constant.
- PI: code c in 0..63; quadrant `q = c // 16` as `s1 s0` (s0 the LSB), `k = c % 16` as thermometer
  `t0..t(k-1)` high. The phase moves forward by 360/64 degrees of WCK (3.906 ps) a code, and from
  code 63 to code 0.
- Thresholds: six `vsel` of 5 binary bits `c0..c4` (c0 the LSB); code j selects ladder tap j of
  its window, taps rising by 80/31 mV (2.58 mV) from about -40 mV to +40 mV around the nominal
  threshold; codes 15 and 16 straddle it.
- Peaking: the receive equaliser's `pk0 pk1`, binary; code k = pk0 + 2*pk1 (0..3) moves the
  boost's zero up with k, so that the boost at 4 GHz falls with k (ctle v7 of 2026-12-21:
  7.84 / 7.06 / 6.57 / 6.00 dB at tt; ctle v4 7.43 / 6.60 / 6.10 / 5.51; ctle v3 raised it with
  k); code 1 is the reset code
  (analog/ctle.sp). The training searches every code, in no assumed direction.
- A code bit is a static register output: in decks it is tied to its domain's supply or `vss`
  (`pk0 pk1` to vdd_rx or vss, as the threshold codes); a code that changes in a run (the
  de-emphasis written to 0 mid-run in the lane bench's run, after its PRBS) is driven from a source
  behind 100 ohm with 25 ps edges.

## Timing of the serialiser
- UI = 125 ps (8 GBd). Quarter-rate clocks `ck0 ck90 ck180 ck270` at 2 GHz, 50 % duty, rising at
  0, 125, 250, 375 ps of each 500 ps period.
- `mux4` passes `d_i` to `y` while `ck_(90i)` is high and `ck_(90(i+1))` is low (d0 in
  0..125 ps after ck0 rises, d1 in 125..250 ps, d2 in 250..375 ps, d3 in 375..500 ps), `y` true.
- The stimulus changes `d_i` 250 ps after the start of its window, half a period away from it.
- Receiver: WCK at 4 GHz, quadrature `wi wib wq wqb` from the bench; three slicers sample on the
  rising edge of `ck` (even symbols), three on the rising edge of `ckb` (odd symbols).

## Bench sources
- Clocks and data reach the IP through a source impedance with real edges: a trapezoid source of
  25 ps 0-100 % edges (about 15 ps 20-80 %) behind 100 ohm for clocks; the serialiser's data
  through kit cells `BUFx4_ASAP7_75t_R` driven by such sources. WCK: 0 to vdd trapezoids of 25 ps
  edges behind 100 ohm.
- In the lane bench each such trapezoid is a B source of the time alone (`V = pwl(time, ...)`,
  held flat beyond its first and last corners) with a 0 V source in series that names its
  current: the same waveform as a PWL source, without the breakpoint that ngspice sets at every
  corner of a PWL source and the tenfold cut of its step after each (benches/lane.py, its
  docstring). These are the bench's own stimuli at the IP's inputs, never between its blocks,
  where B sources stay forbidden (above).
- Bias: the driver's `iref` and the interpolator's `ibias` are currents from outside the IP. The
  bench takes them as `{I/res_scale}`: a reference made of a voltage over an on-die resistor of the
  kind of the terminations, so that the swing I*R holds over res_scale.
- Every output is loaded by its next stage; the slicers' `q`, `qb` by a kit cell input
  (`BUFx2_ASAP7_75t_R`), standing for the logic's first flip-flop. In the `pi` bench and the
  characterisation's PI part, where the six slicers are the clock driver's load and their
  decisions load nothing that they measure, each slicer stands as its clock input: its own clock
  inverter as transistors, its output `ckn` on the slicer's clock wire and on the capacitance
  that a deciding slicer's tail and reset gates present to it, measured at each corner (1.325 fF
  at tt): the same steps within 0.001 LSB and delays within 0.02 ps for about 30 % less CPU
  (benches/pi.sp, its header; docs/runs.md, "A cheaper load for the WCK path's decks").
- The kit cells of the benches are the kit's transistors with their layout's extracted
  capacitance and without its extracted resistance (`tools/kitcells.py` writes them into
  `build/kit/`; `make kit`); the kit's full RC netlist made ngspice iterate about 14 times a
  time point (docs/failures.md).

## Runs
- `set num_threads=1` (signoff's start-up file sets it); one run folder a worker under `build/`.
- ASAP7 may need a small step, and ngspice can abort with exit code 0: every script checks that
  a transient reached its end time, and fails otherwise. The lane runs at a largest step of 4 ps
  (compared with 2 ps in docs/runs.md), the block benches at 2 ps or less.
- A script that can't measure fails with a clear message and a non-zero exit, never a figure.
- Seeds are fixed and named.

## Ports the block list leaves open
- `drv`: `mmp mmn lmp lmn mpp mpn lpp lpn d0 d1 d2 d3 d4 d5 d6 iref pad vdd vss` (7-bit de-emphasis).
- `vladder`: `vt0 .. vt95 vdd vss`: three windows of 32 taps, low `vt0..vt31`, middle
  `vt32..vt63`, high `vt64..vt95`, each rising by 2.58 mV over about +-40 mV about its nominal
  threshold. Nominal thresholds 119.9, 222.4 and 318.6 mV at vdd = 0.7 V (0.1713, 0.3177 and
  0.4551 of vdd): the midpoints of the receive equaliser's DC output levels for the pad's levels
  at tt (analog/vladder.sp says which); the slicers compare them with slin, the equaliser's
  output.
- `vsel`: `c0 c1 c2 c3 c4 v0 .. v31 vth vdd vss` (v0..v31 the 32 taps of its window).
- `ctle`: `in out vdd vss`: `in` the DRAM pad after its termination, `out` the slicer input
  (slin in `rx`); no bias port (a constant-gm reference inside), supply vdd_rx.
- `channel` (in `channel/channel.sp`): `.subckt channel a b na nb vss`: `a` the controller pad,
  `b` the DRAM pad, `na`/`nb` the neighbour DQ's two ends; it holds 200 fF (`{200f*cap_scale}`) of
  pad and ESD capacitance at each of the four ends. `.subckt chan_line a b na nb vss` is the same
  without the pads, for the loss between 50 ohm ports.
- Levels above: `analog/tx.sp`, `analog/rx.sp`, `analog/lane.sp` give their port lists in their
  headers; a deck or script finds a port of `lane` by its name on the `.subckt lane` line.
- Slicer K of `rx`: K = 0, 1, 2 sample on `ck` against the low, middle, high threshold; K = 3, 4,
  5 on `ckb`. The MSB rail's s2d and pre-drivers are two instances in parallel (twice the LSB's).
