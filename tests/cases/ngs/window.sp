* known-answer deck for benches/lib/window.ngs (tests/test_ngs.py)
* four cycles, edges at 20, 40, 60 and 80 ns: three reads and a cycle that is no read.
* Read A: SAE through 0.9 V at 21.4 ns, Q unchanged, so its window is 21.4 to 22.0 ns: 6 points
*   (21.5 to 22.0 ns); its longest step, 200 ps across SAE's crossing, counts 100 ps (from 21.4).
* Read B: SAE through 0.9 V at 41.3 ns, a Q bit through 0.9 V at 42.3 ns, later than 41.9 ns, so
*   its window is 41.3 to 42.3 ns: 4 points (41.4, 41.6, 41.8, 42.2 ns), longest step 400 ps
*   (41.8 to 42.2 ns); a window that ignored Q would hold 3 points.
* Read C: SAE through 0.9 V at 61.3 ns inside a 600 ps step (61.0 to 61.6 ns), which counts
*   300 ps (from 61.3); 7 points. A step not clipped to the window would give 600 ps.
* The fourth cycle's SAE pulse has 1 point in its window and must not count.
* In the order A B C (Q0 moving) and B A C (Q3 moving), then A B C with B's SAE never rising.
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

* A, B, C
compose time values 0 10n 20.5n 21.3n 21.5n 21.6n 21.7n 21.8n 21.9n 22n 22.2n 25n 30n 40.5n 41.2n 41.4n 41.6n 41.8n 42.2n 42.4n 45n 50n 60.5n 61n 61.6n 61.65n 61.7n 61.75n 61.8n 61.85n 61.9n 62n 66n 70n 80.5n 81.2n 81.4n 83n 86n 90n
compose xdut.sae values 0 0 0 0 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 0 0 1.8 1.8 1.8 1.8 1.8 1.8 1.8 0 0 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 0 0 1.8 1.8 0 0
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

* B, A, C (the same plot: each compose replaces its vector)
compose time values 0 10n 20.5n 21.2n 21.4n 21.6n 21.8n 22.2n 22.4n 25n 30n 40.5n 41.3n 41.5n 41.6n 41.7n 41.8n 41.9n 42n 42.2n 45n 50n 60.5n 61n 61.6n 61.65n 61.7n 61.75n 61.8n 61.85n 61.9n 62n 66n 70n 80.5n 81.2n 81.4n 83n 86n 90n
compose xdut.sae values 0 0 0 0 1.8 1.8 1.8 1.8 1.8 1.8 1.8 0 0 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 0 0 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 0 0 1.8 1.8 0 0
compose q3 values 0 0 0 0 0 0 0 0 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8
let q0 = q3 * 0
let q1 = q3 * 0
let q2 = q3 * 0
set win_points = 1000
set win_step = 0
set win_reads = 0
set win_nosae = 0
source benches/lib/window.ngs
echo "points_ba = $win_points"
echo "step_ba = $win_step"
echo "reads_ba = $win_reads"
echo "nosae_ba = $win_nosae"

* A, B, C, B's SAE never rising: B has no window and counts 0 points
compose time values 0 10n 20.5n 21.3n 21.5n 21.6n 21.7n 21.8n 21.9n 22n 22.2n 25n 30n 40.5n 41.2n 41.4n 41.6n 41.8n 42.2n 42.4n 45n 50n 60.5n 61n 61.6n 61.65n 61.7n 61.75n 61.8n 61.85n 61.9n 62n 66n 70n 80.5n 81.2n 81.4n 83n 86n 90n
compose xdut.sae values 0 0 0 0 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 0 0 0 0 0 0 0 0 0 0 0 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 0 0 1.8 1.8 0 0
compose q0 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let q1 = q0 * 0
let q2 = q0 * 0
let q3 = q0 * 0
set win_points = 1000
set win_step = 0
set win_reads = 0
set win_nosae = 0
source benches/lib/window.ngs
echo "points_nosae = $win_points"
echo "step_nosae = $win_step"
echo "reads_nosae = $win_reads"
echo "nosae_nosae = $win_nosae"

.endc
.end
