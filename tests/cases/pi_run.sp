* pi bench, as run
.control
tran 1p 50n 0 2p
wrdata pi_wave.txt v(wi)
.endc
.end
