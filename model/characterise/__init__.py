"""Characterisation of the blocks for the bit-by-bit model: the parameter file of one corner.

What it measures, at the corner that signoff's header sets (transistors, the project's own
blocks, real source impedances, each block loaded by its next stage), and where it goes in the
parameter file of docs/logic_model.md ("The model"), one module a part (each module's docstring
says what its part measures):

  tx      tx.py, part 1: the DC table of the driver pad and the DRAM pad
  step    step.py, part 2: the transmit path's full-scale step into the channel
  xtalk   crosstalk.py, part 3: the DRAM pad's response to the neighbour's step
  pi      pi.py, part 4: the rising crossings of ck and ckb for each PI code
  ladder  ladder_taps.py, part 5: the 96 taps of vladder
  slicer  slicer.py, part 6: the aperture
  vsel    vsel.py, part 7: the settling time constant of a threshold
  ctle    ctle.py, part 8: the receive CTLE's static transfer, normalised step and output
          noise at each peaking code
  kick    kick.py, part 9: the slicers' kickback onto slin, each slicer's shift of its
          sub-eye's centre after its clock's crossing

beside common.py (what the parts share: constants, errors, the log parser, the deck and run
helpers, _env), rx_end.py (the DRAM end of the step, crosstalk and ctle decks), stage_fit.py
(the stage fit's matrix and one BLAS thread, which ctle.py and model/ctle_levels.py share), run.py
(characterise(): the parts, their worker processes, the parameter file's text) and cli.py (the
command line; __main__.py runs it). The public names of every module are the package's own
(imported below), so that `from model import characterise` and `characterise.NAME` reach them.

Cost, jobs = 3: 395.1 CPU-s and 213 s from the first deck to the parameter file in the model
bench at tt before the ctle part took its nodesets at each code's operating point and numpy one
BLAS thread (run C3K25 of docs/runs.md, load average about 8); 277.6 CPU-s and 111 s with those
and with the PI part at 3 ps and the step spliced at 1.75 ns (C3K26: tx 60.7, step 58.8, xtalk
0.5, pi 96.2, ladder 1.0, slicer 25.8, vsel 3.5, ctle 29.6), two changes not kept (PI_TSTEP);
as it stands, 280.9 CPU-s at ff (C3K32, load about 4: its parameter file equal to
model/params/ff.json in every part but the ctle's, whose steps lie within 1e-4). With the six
slicers as their clock inputs in the PI part (pi_deck), that part's ngspice run took 84.0
against 128.8 CPU-s at tt, 68.8 against 128.1 at ss, 60.8 against 108.3 at ff and 68.1 against
122.5 at tt with wire_wck_scale 2 (runs Q13 .. Q20 of docs/runs.md, "A cheaper load for the WCK
path's decks", the part run alone, load average about 6). The kick part (2026-12-21): 16.0 .. 20.3 CPU-s a
corner (runs KB6, KB8, KB9 of docs/runs.md, "The slicers' kickback in the model (2026-12-21)").

Use:
  from model import characterise
  params = characterise.characterise(folder, header, netlist, corner, vdd, wire_wck_scale, ...)
or, as a signoff command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER,
SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_WIRE_WCK_SCALE, SIGNOFF_RES_SCALE set by signoff):
  python3 -m model.characterise --out FILE [--config CONFIG] [--parts tx,pi,...] [--jobs 3]
which writes the JSON with "generator" and "run" filled and prints figures as `name = value`
(all of them also to figures.json in SIGNOFF_DIR), and
  python3 -m model.characterise --compare-pi PARAMS PI_SUMMARY
which prints the steps of a parameter file's PI phases against a pi bench's pi_summary.json.

Units: s, V, A, ohm throughout. Every failure raises CharacteriseError (or spicerun.SpiceError
from a run) with the file to look at; the command exits non-zero and prints no file then.
"""

from .common import (  # noqa: F401
    ROOT, FORMAT, GENERATOR, PARTS, UI, EDGE, WCK_PERIOD, CK_PERIOD, CLOCK_R, S2D_R, LEVEL_CODES,
    DEEMPH_CODES, SYMBOLS, CharacteriseError, NotPam4Error, tap_bits, NOMINAL_CODES, nominal_codes,
    parse_tagged, OPS_DONE, OP_COLD)
from .tx import (  # noqa: F401
    PREDRV_PORTS, TAPS, predict_levels, dc_copy_nodes, tx_path_nodes, CAL_BITS, CAL_DEEMPH,
    CAL_LEVELS, tx_calibration_deck, header_param, tx_calibration, level_ops, TX_CHECK,
    tx_table_deck, COPY_TOL, tx_table, copy_deviation, RLM_MIN, level_ratio, check_pam4_levels,
    check_tx_table, sweep_order, TX_RELTOL, check_sweep_index, TX_FALLBACK, check_no_fallback)
from .step import (  # noqa: F401
    STEP_IDLE_UI, STEP_SPLICE, STEP_LENGTH, STEP_DT, STEP_TSTEP, STEP_PRE, POWER_UP, STEP_T_OFFSET,
    stream_sources, clock_source, step_deck, step_start, normalised_step, channel_tail, splice_tail,
    rest_levels, tx_step, fourier_series, TAIL_GRID, step_from_run)
from .crosstalk import (  # noqa: F401
    XTALK_START, XTALK_RESPONSE, xtalk_deck, xtalk_linear, xtalk)
from .pi import (  # noqa: F401
    PI_CODES, PI_LSB, PI_QUARTER, PI_CHANGE_PHASE, PI_START_PERIODS, PI_SHORT, PI_LONG, PI_SEQUENCE,
    PI_SYMMETRY_TOL, PI_SETTLE_TOL, PI_TSTEP, pi_schedule, SLICER_CK_LINES, SLICER_CKN_F,
    SLICER_CKN_PARAM, slicer_clock_input, pi_deck, pi_phases_from_edges, check_pi_phases,
    rotate_quadrant, pi_phases, compare_pi)
from .ladder_taps import (  # noqa: F401
    LADDER_TAPS, ladder_deck, check_ladder, ladder)
from .slicer import (  # noqa: F401
    APERTURE_SWING, APERTURE_CHECK_V, APERTURE_OFFSETS, APERTURE_STAGGER, APERTURE_START,
    APERTURE_PROBE, APERTURE_TSTEP, Q_READ, PI_OUT_MEAN, PI_OUT_SWING, THRESHOLD_RATIOS,
    APERTURE_CLOCKS, aperture_plan, clock_lines, aperture_deck, flip_time, clock_phase, probe_phases,
    slicer_aperture, aperture_from_run)
from .vsel import (  # noqa: F401
    VSEL_FROM, VSEL_TO, VSEL_T1, VSEL_T2, VSEL_STOP, VSEL_FIT_FROM, VSEL_FIT_TO, VSEL_TSTEP,
    vsel_deck, fit_settling, vsel_tau, slowest)
from .ctle import (  # noqa: F401
    CTLE_SWEEP_V, CTLE_LOW_V, CTLE_HIGH_V, CTLE_T_RISE, CTLE_T_FALL, CTLE_STOP, CTLE_TSTEP, CTLE_DT,
    CTLE_PRE, CTLE_HOLD, CTLE_REST_TOL, CTLE_END_TOL, CTLE_SMOOTH, CTLE_CURVE_SPAN_V,
    CTLE_HELD_S, CTLE_HELD_FIRST_S, CTLE_HELD_EDGE_S, CTLE_HELD_TSTEP, CTLE_CHECK_V, CTLE_CODE_DC_TOL, CTLE_NODESETS, CTLE_HOMOTOPY,
    CTLE_HOMOTOPY_STOP, CTLE_HOMOTOPY_TSTEP, CTLE_HOMOTOPY_READ, ctle_sweep_points, ctle_deck,
    read_ascii_raw, homotopy_nodes, ctle_code_nodes, ctle_curve, stage_matrix, fit_stage_step,
    CTLE_PEAKING_CODES, CTLE_PEAKING_RESET, ctle_stage, ctle_code_stage, CTLE_NOISE_PAD_V,
    CTLE_NOISE_SWEEP, CTLE_NOISE_BAND_HZ, CTLE_NOISE_VECTOR, noise_name, noise_lines, ctle_noise, held_name,
    held_staircase, held_curve)
from .kick import (  # noqa: F401
    KICK_THRESHOLD_RATIOS, KICK_OFFSETS, KICK_MID, KICK_FIRST, KICK_HOLD, KICK_EDGE, KICK_SETTLE_TOL,
    KICK_TSTEP, KICK_REF_TSTEP, KICK_CODE, KICK_MAX_V, KICK_PATTERN, kick_plan, read_window, pad_points,
    kick_deck, kick_from_runs, slicer_kick)
from .rx_end import (  # noqa: F401
    SLICER_INN_V, netlist_ports, ctle_connections, ctle_ibias_a)
from .run import (  # noqa: F401
    characterise, SIDE_PARTS, SIDE_PARTS_2, MAX_JOBS, layout, KEY_ORDER, params_text, kick_levels,
    kick_at_aperture)
from .cli import (  # noqa: F401
    main)
