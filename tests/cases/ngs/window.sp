* known-answer deck for benches/lib/window.ngs (tests/test_ngs.py)
* three cycles: two accesses (A: 4 points from 0.9 to 1.9 ns, steps of 250 ps; B: 10 points,
* then one step of 700 ps), once in each order, and a cycle that is no access (1 point)
v1 a 0 0
r1 a 0 1k
.control
tran 1n 2n
setplot new
let tper = 20e-9
let ce = vector(3)
let ce[0] = 1
let ce[1] = 1
let ce[2] = 0
let rb0 = 0
let rb1 = 3

* A then B
compose time values 0 10n 20.75n 21n 21.25n 21.5n 21.75n 22n 22.25n 22.5n 22.75n 30n 40.75n 40.85n 40.95n 41.05n 41.15n 41.25n 41.35n 41.45n 41.55n 41.65n 41.75n 41.85n 41.95n 42.65n 42.8n 50n 60.5n 61.5n 63n 70n
set win_points = 1000
set win_step = 0
source benches/lib/window.ngs
echo "points_ab = $win_points"
echo "step_ab = $win_step"

* B then A
compose time values 0 10n 20.75n 20.85n 20.95n 21.05n 21.15n 21.25n 21.35n 21.45n 21.55n 21.65n 21.75n 21.85n 21.95n 22.65n 22.8n 30n 40.75n 41n 41.25n 41.5n 41.75n 42n 42.25n 42.5n 42.75n 50n 60.5n 61.5n 63n 70n
set win_points = 1000
set win_step = 0
source benches/lib/window.ngs
echo "points_ba = $win_points"
echo "step_ba = $win_step"
.endc
.end
