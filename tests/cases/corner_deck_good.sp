* A test input made by hand (tests/test_deck_corner.py): a deck that runs at its header's corner
.include corner_header_distinct.sp
.include corner_cells.sp
Vdd_rx vdd_rx 0 {vdd}
Rterm pad 0 {50*res_scale}
Cpad pad 0 {200f*cap_scale}
.options klu
.control
tran 1p 10p
.endc
.end
