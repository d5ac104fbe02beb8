* benches/lib/window.ngs on a transient that ends inside a read's window: must fail
v1 a 0 0
r1 a 0 1k
.control
tran 1n 2n
setplot new
let tper = 20e-9
let vh = 1.8
let run = 1
let ex = vector(2)
let ex[0] = 5
let ex[1] = -1
let rb0 = 0
let rb1 = 1
compose time values 0 10n 20.5n 21.3n 21.5n
compose xdut.sae values 0 0 0 0 1.8
compose q0 values 0 0 0 0 0
let q1 = q0 * 0
let q2 = q0 * 0
let q3 = q0 * 0
set win_points = 1000
set win_step = 0
set win_reads = 0
set win_nosae = 0
source benches/lib/window.ngs
echo "points_short = $win_points"
.endc
.end
