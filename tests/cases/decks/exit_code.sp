* divider that quits with an exit code
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
echo "vb = 0.5"
quit 3
.endc
.end
