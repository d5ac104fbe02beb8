* known-answer deck for benches/lib/guard.ngs (tests/test_ngs.py)
* twelve cycles: asleep (SLEEP = 1, as before cycle 0) in cycles 0-5, awake from cycle 6 (a wake's
* edge); accesses in cycles 1 and 3. Guarded: 1 and 3 (accesses), 6 (SLEEP changes) and 7-10
* (the four after it); not 0, 2, 4, 5 and 11. Ten corners each, 0.8 to 3.05 ns after the edge.
Vguard guard 0 PWL(0 0 1n 0)
Rguard guard 0 1k
.control
let tper = 20e-9
let ncyc = 12
let ce = vector(12) * 0
let ce[1] = 1
let ce[3] = 1
let sl = vector(12) * 0
let n = 0
while n < 6
  let sl[n] = 1
  let n = n + 1
end
source benches/lib/guard.ngs
let npg = length(pg)
echo "pairs = $&npg"
let t_first = pg[2]
let t_second = pg[4]
let t_last = pg[npg - 2]
echo "t_first = $&t_first"
echo "t_second = $&t_second"
echo "t_last = $&t_last"
* corners that fall in the slots of cycles 2, 4, 5 and 11 (edges at 60, 100, 120, 240 ns)
let stray = 0
let k = 2
while k < npg
  let tk = pg[k]
  if ( ( tk > 60n ) & ( tk < 80n ) ) | ( ( tk > 100n ) & ( tk < 140n ) ) | ( tk > 240n )
    let stray = stray + 1
  end
  let k = k + 2
end
echo "stray = $&stray"
tran 10p 260n 0 5n
let npts = length(time)
echo "points = $&npts"
.endc
.end
