* known-answer deck for benches/lib/at.ngs, cross.ngs and mean.ngs (tests/test_ngs.py)
* v(a): 0 V at 0, 1 V at 1 ns, held to 3 ns, 0 V at 3.5 ns; simulated with an uneven step
V1 a 0 PWL(0 0 1n 1 3n 1 3.5n 0)
R1 a 0 1k
.control
tran 7p 4n 0 0.13n
let ih = 1
let xv = v(a)
let ts = 0.4e-9
source benches/lib/at.ngs
echo "at_0p4 = $&xs"
let ts = 3.2e-9
source benches/lib/at.ngs
echo "at_3p2 = $&xs"
let t0 = 0
let lv = 0.55
let dir = 1
source benches/lib/cross.ngs
echo "rise_0p55 = $&tx"
let dir = -1
let lv = 0.25
source benches/lib/cross.ngs
echo "fall_0p25 = $&tx"
let t0 = 1.5e-9
let dir = 1
source benches/lib/cross.ngs
echo "rise_after = $&tx"
let ta = 0
let tb = 4e-9
source benches/lib/mean.ngs
echo "mean = $&xm"
echo "peak = $&xp"
let ta = 0.5e-9
let tb = 3.25e-9
source benches/lib/mean.ngs
echo "mean_inner = $&xm"
echo "points_inner = $&npw"
.endc
.end
