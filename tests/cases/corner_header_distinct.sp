* A test input made by hand, not a corner: signoff's header with a value of every corner
* parameter and of .temp that no deck holds as its default (tests/test_deck_corner.py). No model
* card: the decks' parameter sections place no device.
.temp 105
.param vdd=0.665
.param res_scale=1.2
.param cap_scale=0.9
.param wire_local=1.7e-16
.param wire_clk=1.3e-15
.param wire_wck_scale=1.1
.param vt_sigma_1fin=0.017
