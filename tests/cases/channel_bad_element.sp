* Test input of tests/test_channel.py and tests/test_nearend.py: a ladder with a controlled source, which the parser refuses.
.subckt dut a b vss
R1 a b 10
E1 b vss a vss 2
.ends
