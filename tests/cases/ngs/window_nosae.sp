* benches/lib/window.ngs on a plot without SAE: must fail
v1 a 0 0
r1 a 0 1k
.control
tran 1n 2n
setplot new
let tper = 20e-9
let vh = 1.8
let run = 1
let ex = vector(4)
let ex[0] = 5
let ex[1] = 3
let ex[2] = 6
let ex[3] = -1
let rb0 = 0
let rb1 = 4

* reads A, B and C with no SAE vector in the plot
compose time values 0 10n 20.5n 21.3n 21.5n 21.6n 21.7n 21.8n 21.9n 22n 22.2n 25n 30n 40.5n 41.2n 41.4n 41.6n 41.8n 42.2n 42.4n 45n 50n 60.5n 61n 61.6n 61.65n 61.7n 61.75n 61.8n 61.85n 61.9n 62n 66n 70n 80.5n 81.2n 81.4n 83n 86n 90n
compose q0 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8
let q1 = q0 * 0
let q2 = q0 * 0
let q3 = q0 * 0
set win_points = 1000
set win_step = 0
set win_reads = 0
set win_nosae = 0
source benches/lib/window.ngs
echo "points_ab = $win_points"
echo "step_ab = $win_step"
echo "reads_ab = $win_reads"
echo "nosae_ab = $win_nosae"

.endc
.end
