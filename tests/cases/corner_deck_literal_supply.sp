* A test input made by hand (tests/test_deck_corner.py): one supply at the default 0.7 V written
* as a number, one from the header's vdd
.include corner_header_distinct.sp
.include corner_cells.sp
Vdd_rx vdd_rx 0 {vdd}
Vdd_wck vdd_wck 0 0.7
.end
