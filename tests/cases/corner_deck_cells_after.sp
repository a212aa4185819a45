* A test input made by hand (tests/test_deck_corner.py): a cell file with defaults included after the header
.include corner_header_distinct.sp
.include corner_cells_defaults.sp
Vdd_rx vdd_rx 0 {vdd}
.end
