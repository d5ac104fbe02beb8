* garbled-input deck for benches/lib/at.ngs (tests/test_ngs.py): a time after the transient's
* end must end the run with an error
V1 a 0 PWL(0 0 1n 1)
R1 a 0 1k
.control
tran 10p 1n
let ih = 1
let xv = v(a)
let ts = 2e-9
source benches/lib/at.ngs
echo "at_2n = $&xs"
.endc
.end
