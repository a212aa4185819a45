* A test input made by hand (tests/test_deck_corner.py): an option that moves the temperature
.include corner_header_distinct.sp
Vdd_rx vdd_rx 0 {vdd}
.options temp=27
.end
