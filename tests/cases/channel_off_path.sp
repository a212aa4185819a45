* Test input of tests/test_channel.py: a resistor that hangs between two nodes off the ladder's
* path (a stub with no return), which the walk must refuse rather than drop.
.subckt dut a b vss
R1 a b 10
R2 b stub 5
R3 stub far 5
C1 far x 1p
C2 x y 1p
.ends
