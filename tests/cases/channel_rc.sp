* Test input of tests/test_channel.py: a series resistor and a shunt capacitor, written with a
* continuation line, an inline comment and SPICE suffixes. Between 50 ohm ports
* V(b)/V(source) = Zp/(50 + 25 + Zp) with Zp = 50/(1 + j*w*50*C), C = 1 pF.
.subckt dut a b vss
R1 a b
+ 25 ; the series part
C1 b vss 1000f
.ends
