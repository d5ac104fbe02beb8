* known-answer deck for benches/lib/settle.ngs (tests/test_ngs.py), on a 50 ps grid
* v(a): 0.1 V to 1 ns, 0 V at 1.5 ns; 0.05 V again from 2 to 2.5 ns, 0 V at 3.1 ns (above 20 mV
* until 2.86 ns); 0.03 V from 3.5 ns to the end at 4 ns
V1 a 0 PWL(0 0.1 1n 0.1 1.5n 0 1.95n 0 2n 0.05 2.5n 0.05 3.1n 0 3.45n 0 3.5n 0.03 4n 0.03)
R1 a 0 1k
.control
tran 50p 4n 0 10p
linearize v(a)
let dev = v(a)
let lim = 0.02
* the whole run: the last grid point is above
let i0 = 0
let iend = length(time) - 1
source benches/lib/settle.ngs
echo "last_all = $&ilast"
* up to 3.2 ns (index 64): the second excursion's last point above 20 mV is 2.85 ns (index 57)
let iend = 64
source benches/lib/settle.ngs
echo "last_to_3p2 = $&ilast"
* 1.6 to 1.9 ns (indices 32 to 38): never above
let i0 = 32
let iend = 38
source benches/lib/settle.ngs
echo "last_quiet = $&ilast"
* a window of one point, above
let i0 = 10
let iend = 10
source benches/lib/settle.ngs
echo "last_one = $&ilast"
.endc
.end
