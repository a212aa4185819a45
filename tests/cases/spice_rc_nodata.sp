* RC that writes no data file: its end time can't be checked, 2 ns
V1 in 0 PULSE(0 0.7 100p 25p 25p 400p 1n)
R1 in out 1k
C1 out 0 100f
.tran 1p 2n
.control
run
.endc
.end
