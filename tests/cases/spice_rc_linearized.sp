* RC, 2 ns, whose only data file is written after linearize: its end time can't be checked
V1 in 0 PULSE(0 0.7 100p 25p 25p 400p 1n)
R1 in out 1k
C1 out 0 100f
.tran 1p 2n 0 1p
.control
run
set wr_vecnames
linearize v(in) v(out)
wrdata spice_rc_linearized.dat v(in) v(out)
.endc
.end
