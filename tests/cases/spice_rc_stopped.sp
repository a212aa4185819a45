* RC low-pass, no kit: a breakpoint ends the 2 ns transient at 1.2 ns, exit code 0
V1 in 0 PULSE(0 0.7 100p 25p 25p 400p 1n)
R1 in out 1k
C1 out 0 100f
.tran 1p 2n
.control
stop when time > 1.2n
run
wrdata spice_rc_stopped.dat v(out)
.endc
.end
