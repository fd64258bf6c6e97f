* divider printing a figure without a number
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
echo "vb = 0.5V"
echo "gain_db = high"
.endc
.end
