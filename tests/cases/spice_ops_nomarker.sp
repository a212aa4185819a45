* Divider, no kit: an operating point whose control section does not end with the marker
V1 in 0 0.7
R1 in out 1k
R2 out 0 1k
.control
op
echo ops_done
print v(out)
.endc
.end
