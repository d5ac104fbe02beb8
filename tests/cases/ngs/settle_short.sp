* garbled-input deck for benches/lib/settle.ngs (tests/test_ngs.py): a vector whose length is
* not the time vector's must end the run with an error
V1 a 0 PWL(0 0.1 1n 0)
R1 a 0 1k
.control
tran 10p 1n
linearize v(a)
let dev = vector(5)
let lim = 0.02
let i0 = 0
let iend = 4
source benches/lib/settle.ngs
echo "ilast = $&ilast"
.endc
.end
