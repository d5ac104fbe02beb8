* hold_gmin bench: how far the sleeping tile's clamped virtual supply moves with gmin (DR-6)
* The hold bench's tile asleep with its load (benches/lib/hold_tile.spice), solved by the hold
* bench's method twice: at gmin 1e-15, the hold bench's own point, and again at gmin 1e-14.
* gmin_shift_mv is how far VVDD_clamp moved, and shows whether the point rests on gmin rather
* than on the circuit's leakage (benches/hold.spice's header has the gmin history). Each point's
* least |Q - QB| over the 16 cells, over its VVDD_clamp, is printed beside it (near 1: every cell
* holds its state, so the shift compares two held points). A fall-back to a transient operating
* point voids the run (suksleep.measure log reads run.log for it).
* No hold-SNM cell and no butterfly: the hold bench measures those at every corner, while the one
* row that reads this figure (hold_gmin) runs at tt, so it is measured there alone.
.include $ROOT/benches/lib/hold_tile.spice

.control
* each point: a 20 ps transient (so that .ic holds the cells), gmin stepping, then source stepping
* in 40 steps if that fails, as in the hold bench
option gminsteps=1 srcsteps=40
tran 10p 20p
let vc = v(xt.vvdd)[0]
source $ROOT/benches/lib/tile_qqb.ngs
set vcs = "$&vc"
set qqbs = "$&qqb"
option gmin=1e-14
tran 10p 20p
let vc14 = v(xt.vvdd)[0]
source $ROOT/benches/lib/tile_qqb.ngs
let vvdd_clamp_v = $vcs
let vvdd_clamp_g14_v = vc14
let gmin_shift_mv = abs(vc14 - $vcs) * 1000
let min_qqb_ratio = $qqbs / $vcs
let min_qqb_g14_ratio = qqb / vc14
print vvdd_clamp_v vvdd_clamp_g14_v gmin_shift_mv min_qqb_ratio min_qqb_g14_ratio
.endc
.end
