* channel: insertion loss at 4 GHz and the one-UI pulse of the channel (bench `channel`)
*
* Two circuits in one deck, both on the project's own RLGC ladder of channel/channel.sp.
*
* 1. Loss (ac): chan_line (packages and 50 mm board, pads excluded) between 50 ohm ports. The
*    victim is driven at a by a 1 V ac source behind 50 ohm; b, na and nb are terminated by 50 ohm
*    to ground. S21 = 2*V(b)/V(source); loss_4ghz_db = -20*log10|S21| at 4 GHz. The same run prints
*    the crosstalk into the quiet neighbour as next_4ghz_db = 20*log10|2*V(na)/V(source)| and
*    fext_4ghz_db = 20*log10|2*V(nb)/V(source)| (figures with no row of the specification).
*
* 2. Pulse (tran): `channel`, i.e. chan_line with its 200 fF {200f*cap_scale} of pad and ESD
*    capacitance at each of the four ends, the realistic network. Source: a trapezoid of 0.6 V
*    behind 50 ohm, the Thevenin equivalent of the driver's 12 mA full scale into its 50 ohm
*    back-termination; 25 ps 0-100 % edges (about 15 ps 20-80 %, the bench edge of the project's
*    conventions), 100 ps flat top, so 125 ps (one UI) wide at half height, starting at 50 ps.
*    The DRAM end b is terminated by 50 ohm; the neighbour's ends na and nb by 50 ohm each.
*    The ports are fixed 50 ohm reference resistors of the check, not the IP's own terminations.
*    The run uses a fixed 1 ps step (tmax = 1 ps) to 3 ns; `linearize` puts V(pb) on that fixed
*    grid and wrdata writes it to chan_pulse.txt in the run folder (two columns: time in s, V(pb)
*    in V). channel/pulse_check.py (the bench's post script) compares it with the pulse that
*    channel/rlgc.py computes from the same netlist by its ABCD equations and a Fourier series of
*    the same source; the script holds the same source figures and a test keeps them equal.

.include channel/channel.sp

* Defaults for a run by hand; signoff's header sets cap_scale after these (the last .param wins).
.param cap_scale=1

* ---- 1. loss between 50 ohm ports, pads excluded ----
Vac src 0 dc 0 ac 1
Rsrc src a 50
Xline a b na nb 0 chan_line
Rload_b b 0 50
Rload_na na 0 50
Rload_nb nb 0 50

* ---- 2. one-UI pulse through pads and channel ----
Vpulse psrc 0 PULSE(0 0.6 50p 25p 25p 100p 20n)
Rpsrc psrc pa 50
Xchan pa pb pna pnb 0 channel
Rpload_b pb 0 50
Rpload_na pna 0 50
Rpload_nb pnb 0 50

* KLU: the sparse solver that ngspice offers for large transients; noinit: no node table in the log.
.options klu noinit

.control
ac lin 1 4g 4g
let loss_4ghz_db = -20*log10(abs(2*v(b)/v(src)))
let next_4ghz_db = 20*log10(abs(2*v(na)/v(src)))
let fext_4ghz_db = 20*log10(abs(2*v(nb)/v(src)))
print loss_4ghz_db
print next_4ghz_db
print fext_4ghz_db
tran 1p 3n 0 1p
linearize v(pb)
wrdata chan_pulse.txt v(pb)
.endc

.end
