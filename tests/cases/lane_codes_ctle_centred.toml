# Codes for a second transistor lane run by hand with the receive equaliser in rx (benches/lane.py
# --codes FILE through signoff sim with a private configuration): the level and de-emphasis codes
# of tests/cases/lane_codes_ctle.toml, with the PI and threshold codes that the report of its run
# (docs/runs.md, X8) puts nearest the eye centre at the slicer input. Not the RTL's training.

[level]
msb = 4
lsb = 3
chosen_by = "as in tests/cases/lane_codes_ctle.toml (lane run L8's trained level codes)"

[deemph]
code = 0
chosen_by = "as in tests/cases/lane_codes_ctle.toml (the linear estimate, docs/runs.md X12)"

[pi]
code = 40
chosen_by = "the report of run X8: ck 21.5 ps before the mean eye centre at the slicer input, PI 34 -> 40"

[threshold]
codes = [15, 13, 16, 15, 13, 16]
chosen_by = "the report of run X8: the ladder taps nearest the sub-eye centres at the slicer input (117.7, 215.8, 319.5 mV)"

[peaking]
# the receive equaliser's peaking code 0..3 (code = pk0 + 2*pk1; analog/ctle.sp)
code = 1
chosen_by = "the reset code 1, the equaliser's response before the code existed (the response that these codes were chosen on)"
