* Test input of tests/test_channel.py and tests/test_nearend.py: one series resistor, the simplest ladder.
* Between 50 ohm ports S21 = 2*50/(100 + 100) = 0.5 exactly (6.0206 dB).
.subckt dut a b vss
R1 a b 100
.ends
