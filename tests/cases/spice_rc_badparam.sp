* RC with a diode whose model card holds a parameter the model does not know (foo), 2 ns
V1 in 0 PULSE(0 0.7 100p 25p 25p 400p 1n)
R1 in out 1k
C1 out 0 100f
D1 out 0 dclamp
.model dclamp d is=1e-14 foo=1
.tran 1p 2n
.control
run
wrdata spice_rc_badparam.dat v(out)
.endc
.end
