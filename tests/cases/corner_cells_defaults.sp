* A test input made by hand (tests/test_deck_corner.py): a cell file that sets defaults at its
* top, which would win over a header included before it
.param vdd=0.7 res_scale=1
.subckt stub a b vdd vss
R1 a b {1k*res_scale}
.ends stub
