* A test input made by hand (tests/test_deck_corner.py): the deck's own defaults after the header
.include corner_header_distinct.sp
.include corner_cells.sp
.param res_scale=1 cap_scale={1}
.temp 27
Vdd_rx vdd_rx 0 {vdd}
.end
