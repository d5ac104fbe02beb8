* known-answer deck for benches/lib/guard.ngs (tests/test_ngs.py)
* accesses in cycles 0 and 2 of three: eight corners each, 0.8 to 2.55 ns after their edges
Vguard guard 0 PWL(0 0 1n 0)
Rguard guard 0 1k
.control
let tper = 20e-9
let ncyc = 3
let ce = vector(3)
let ce[0] = 1
let ce[1] = 0
let ce[2] = 1
source benches/lib/guard.ngs
let npg = length(pg)
echo "pairs = $&npg"
let t_first = pg[2]
let t_second = pg[4]
let t_last = pg[npg - 2]
echo "t_first = $&t_first"
echo "t_second = $&t_second"
echo "t_last = $&t_last"
tran 10p 70n 0 5n
let npts = length(time)
echo "points = $&npts"
.endc
.end
