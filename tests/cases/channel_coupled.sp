* Test input of tests/test_channel.py: one coupled section of two conductors (ports a b na nb vss)
* whose answer the test computes by nodal analysis on its own; the elements stand out of order.
.subckt dut a b na nb vss
Cm b nb 0.5p
K1 La Ln 0.3
Ca b vss 1p
La a x 1n
Ra x b 2
Ln na nb 1n
Cn nb vss 1p
.ends

.subckt dut_pads a b na nb vss
X1 a b na nb vss dut
Cpa a vss {200f*cap_scale}
Cpb b vss {200f*cap_scale}
.ends
