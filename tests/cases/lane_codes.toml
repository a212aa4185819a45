# Test input of benches/lane.py's read_codes (tests/test_lane_deck.py), and an example of a
# codes file for a lane run by hand (benches/lane.py --codes FILE): the hand-set codes that the
# first transistor lane ran on before the RTL's training set them. The lane bench of signoff
# uses the training's codes, never this file. Code numbers as in docs/conventions.md ("Codes").
# Each entry names the run that chose it then (docs/runs.md, "Sweep of level and de-emphasis
# codes", "Lane runs").

[level]
# pre-driver level trim, thermometer code 0..4 per rail (the MSB rail's two pre-drivers share
# msb, the LSB rail's share lsb)
msb = 2
lsb = 3
chosen_by = "make sweep-codes (tt, 2026-12-18): of 4 level pairs x de-emphasis 3..5, the largest smallest sub-eye height, 35.7 mV at de-emphasis 4 (RLM 0.976 at the tx pad)"

[deemph]
# driver de-emphasis, thermometer code 0..7 (k steps of tail current from the main to the post tap)
code = 4
chosen_by = "make sweep-codes (tt, 2026-12-18): with the level codes above, 35.7 mV smallest sub-eye height against 31.4 mV at code 3 and 31.6 mV at code 5"

[pi]
# phase interpolator code 0..63 (a code delays ck by 3.906 ps)
code = 0
chosen_by = "make sweep-codes (tt, 2026-12-18): the report of its best point puts ck 0.5 ps after the eye centre, so code 0 is the nearest"

[threshold]
# slicers 0..5 (0, 1, 2 on ck: low, middle, high; 3, 4, 5 on ckb), 5-bit codes 0..31,
# codes 15 and 16 straddle the nominal threshold
codes = [28, 16, 5, 28, 16, 5]
chosen_by = "make sweep-codes (tt, 2026-12-18): the ladder taps nearest the sub-eye centres of its best point (106.1, 151.6, 196.8 mV)"

[peaking]
# the receive equaliser's peaking code 0..3 (code = pk0 + 2*pk1; analog/ctle.sp)
code = 1
chosen_by = "the reset code 1, the equaliser's response before the code existed (the response that these codes were chosen on)"

# Receiver codes at other corners (the training sets PI and thresholds at each corner; until
# it exists, runs of the lane at that corner chose these, as chosen_by says).
[corner.ss]
pi = 58
thresholds = [27, 15, 2, 27, 15, 2]
chosen_by = "make sim-lane CORNER=ss (2026-12-19), four runs: on the tt codes 14 errors of 144 with ck 12.1 ps after the eye centre and thresholds 28 16 5; with the taps nearest its sub-eye centres (27 16 3) and PI 61, 5 errors (5 ps step); PI 59, 2 errors (in a copy of the project with that code); PI 58, 0 errors (4 ps step), ck 4.3 ps before the mean eye centre; with the driver of 17 tail units a rail (2026-12-19), on PI 58 and thresholds 27 16 3, 2 errors of 144, the eye centre at ck and the taps nearest the sub-eye centres 27 15 2 (docs/runs.md, Lane runs)"
