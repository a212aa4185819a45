* RC low-pass, no kit: a 0.7 V pulse behind 1 kohm into 100 fF, 2 ns, data written by wrdata
V1 in 0 PULSE(0 0.7 100p 25p 25p 400p 1n)
R1 in out 1k
C1 out 0 100f
.tran 1p 2n
.control
set wr_vecnames
run
wrdata spice_rc.dat v(in) v(out) i(v1)
.endc
.end
