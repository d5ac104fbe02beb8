* benches/lib/guard.ngs with no access and no change of SLEEP in its schedule: must fail
Vguard guard 0 PWL(0 0 1n 0)
Rguard guard 0 1k
.control
let tper = 20e-9
let ncyc = 2
let ce = vector(2) * 0
let sl = vector(2) * 0 + 1
source benches/lib/guard.ngs
echo "pairs = $&length(pg)"
.endc
.end
