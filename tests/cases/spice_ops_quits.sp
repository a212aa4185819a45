* Divider, no kit: the control script quits before its last line and writes nothing amiss
V1 in 0 0.7
R1 in out 1k
R2 out 0 1k
.control
op
let v = v(out)*1e6
echo opval 0 $&v
if v gt 0
  quit
end
echo ops_done
.endc
.end
