* RC with an instance of a subcircuit that does not exist, 2 ns
V1 in 0 PULSE(0 0.7 100p 25p 25p 400p 1n)
R1 in out 1k
C1 out 0 100f
X1 out 0 nosuch
.tran 1p 2n
.control
run
wrdata spice_rc_unknown_subckt.dat v(out)
.endc
.end
