* RC as spice_rc_raw_then_linear.sp, stopped at 1.2 ns of 2 ns by a breakpoint, exit code 0
V1 in 0 PULSE(0 0.7 100p 25p 25p 400p 1n)
R1 in out 1k
C1 out 0 100f
.tran 1p 2n 0 1p
.control
stop when time > 1.2n
run
set wr_vecnames
wrdata spice_rc_raw.dat v(out)
linearize v(in) v(out)
wrdata spice_rc_grid.dat v(in) v(out)
.endc
.end
