# Codes for a transistor lane run by hand with the receive equaliser in rx (benches/lane.py
# --codes FILE through signoff sim with a private configuration), chosen before that run, not by
# the RTL's training (which runs on a model that does not hold the equaliser yet). Code numbers
# as in docs/conventions.md ("Codes"). Each entry says how it was chosen (docs/runs.md, X8).

[level]
# pre-driver level trim, thermometer code 0..4 per rail
msb = 4
lsb = 3
chosen_by = "the level codes that the RTL's training found at tt before the equaliser (lane run L8)"

[deemph]
# driver de-emphasis, thermometer code 0..7
code = 0
chosen_by = "a linear estimate (scratch script, not committed): the tt model's pad step (model/params/tt.json) through the equaliser's AC response of run X1, its DC table through the equaliser's DC transfer, the re-centred ladder; at de-emphasis 0, 1, 2 the smallest sub-eye came out 69.7 mV / 0.309 UI, 56.2 mV / 0.289 UI, 41.7 mV / 0 UI"

[pi]
# phase interpolator code 0..63 (a code delays ck by 3.906 ps)
code = 34
chosen_by = "the same estimate's eye centre at de-emphasis 0 (the middle of the PI codes at which all six slicers have an open code: 27 .. 42)"

[threshold]
# slicers 0..5 (0, 1, 2 on ck: low, middle, high; 3, 4, 5 on ckb), 5-bit codes 0..31
codes = [17, 17, 15, 17, 17, 15]
chosen_by = "the same estimate's centre codes 14, 15, 15, raised by the slicers' decision offset under their kickback at the equaliser's output (about -7, -5, 0 mV at 0.1, 0.2, 0.3 V at tt, analog/ctle.sp): 3, 2 and 0 codes of 2.58 mV"

[peaking]
# the receive equaliser's peaking code 0..3 (code = pk0 + 2*pk1; analog/ctle.sp)
code = 1
chosen_by = "the reset code 1, the equaliser's response before the code existed (the response that these codes were chosen on)"
