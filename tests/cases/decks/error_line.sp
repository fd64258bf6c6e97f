* divider with an error in its script
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
let vb = v(b) / 0
echo "vb = 0.5"
.endc
.end
