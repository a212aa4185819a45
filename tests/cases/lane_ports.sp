* A .subckt line split over continuation lines, with a parameter, for tests/test_lane_deck.py.
.subckt other x y
.ends other
.subckt lane a b
+ c d
+ e vss w=1
R1 a b 1
.ends lane
