* A test input made by hand (tests/test_deck_corner.py): a cell file with no parameter line
.subckt stub a b vdd vss
R1 a b {1k*res_scale}
.ends stub
