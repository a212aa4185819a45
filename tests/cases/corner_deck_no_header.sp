* A test input made by hand (tests/test_deck_corner.py): a deck that does not include the header
.include corner_cells.sp
.param vdd=0.7
Vdd_rx vdd_rx 0 {vdd}
.end
