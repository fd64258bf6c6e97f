* divider that waits for longer than its time-out
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
shell sleep 20
echo "vb = 0.5"
.endc
.end
