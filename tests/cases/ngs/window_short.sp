* benches/lib/window.ngs on a transient that ends inside an access's window: must fail
v1 a 0 0
r1 a 0 1k
.control
tran 1n 2n
setplot new
let tper = 20e-9
let ce = vector(2)
let ce[0] = 1
let ce[1] = 0
let rb0 = 0
let rb1 = 1
compose time values 0 10n 20.5n 20.85n 21.2n
set win_points = 1000
set win_step = 0
source benches/lib/window.ngs
echo "points_short = $win_points"
.endc
.end
