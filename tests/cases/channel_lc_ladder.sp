* Test input of tests/test_channel.py and tests/test_nearend.py: a lossless LC ladder of 40 cells of 125 pH and 50 fF,
* Z0 = sqrt(L/C) = 50 ohm, 2.5 ps a cell, so 100 ps in all; nested in two levels as channel.sp is.
.subckt lc_cell a b vss
L1 a b 125p
C1 b vss 50f
.ends

.subckt lc_10 a b vss
X1 a m1 vss lc_cell
X2 m1 m2 vss lc_cell
X3 m2 m3 vss lc_cell
X4 m3 m4 vss lc_cell
X5 m4 m5 vss lc_cell
X6 m5 m6 vss lc_cell
X7 m6 m7 vss lc_cell
X8 m7 m8 vss lc_cell
X9 m8 m9 vss lc_cell
X10 m9 b vss lc_cell
.ends

.subckt dut a b vss
X1 a m1 vss lc_10
X2 m1 m2 vss lc_10
X3 m2 m3 vss lc_10
X4 m3 b vss lc_10
.ends
