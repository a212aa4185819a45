* Divider, no kit: the control script asks for an unknown vector (ngspice writes error lines and goes on)
V1 in 0 0.7
R1 in out 1k
R2 out 0 1k
.control
op
let v = v(nosuch)*1e6
echo opval 0 $&v
echo ops_done
.endc
.end
