* divider whose crossing measure can't be met
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
tran 1u 10u
meas tran vmean avg v(b)
meas tran tcross when v(b)=5
echo "tcross = $&tcross"
.endc
.end
