* garbled-input deck for benches/lib/cross.ngs (tests/test_ngs.py): a vector whose length is not
* the time vector's must end the run with an error
V1 a 0 PWL(0 0 1n 1)
R1 a 0 1k
.control
tran 10p 1n
let xv = vector(5)
let t0 = 0
let lv = 0.5
let dir = 1
source benches/lib/cross.ngs
echo "tx = $&tx"
.endc
.end
