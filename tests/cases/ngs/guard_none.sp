* benches/lib/guard.ngs with no access in its schedule: must fail
Vguard guard 0 PWL(0 0 1n 0)
Rguard guard 0 1k
.control
let tper = 20e-9
let ncyc = 2
let ce = vector(2)
source benches/lib/guard.ngs
echo "pairs = $&length(pg)"
.endc
.end
