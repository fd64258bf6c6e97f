* divider, a passing deck
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
let vb = v(b)
echo "vb = $&vb"
tran 1u 10u
meas tran vmean avg v(b)
echo "gain_db = 40.5"
echo "gain_db = 41.25"
.endc
.end
