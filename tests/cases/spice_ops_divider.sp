* Divider, no kit: two operating points with an alter between, values echoed, then the marker
V1 in 0 0.7
R1 in out 1k
R2 out 0 1k
.control
op
let v = v(out)*1e6
echo opval 0 $&v
alter v1 dc = 0.35
op
let v = v(out)*1e6
echo opval 1 $&v
echo ops_done
.endc
.end
