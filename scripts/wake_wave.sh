#!/bin/sh
# The wake current's waveforms for docs/img/wake_tt.png (make datasheet-wake), outside CI:
# runs the wake bench at tt through signoff, then reruns that run's own deck (run.sp, in its
# folder, with its cells.spice) with one `wrdata` line before each transient's `linearize`,
# writing the supply current through the package, i(lpkg), of the fast wake (first transient)
# to $DS_OUT/wake_fast.txt and of the soft wake (second) to $DS_OUT/wake_soft.txt. The rerun
# prints the bench's own figures again, which must match the signoff run's (compared below).
set -eu
out=${DS_OUT:-build/ds}
mkdir -p "$out"
abs=$(cd "$out" && pwd)
log=$out/wake.tt.27.log
cmd="signoff sim signoff/suksleep.toml wake --corner tt --samples 0 --out $out/run.wake.tt.27"
{ echo "command: $cmd"; echo "date: $(date -u +%Y-%m-%dT%H:%MZ)"; echo "commit: $(git rev-parse --short HEAD)"; } > "$log"
set +e
$cmd >> "$log" 2>&1
echo "exit $?" >> "$log"
set -e
tail -n 1 "$log" | grep -qx 'exit 0' || { echo "wake_wave: the wake run failed ($log)"; exit 1; }
dir=$(dirname "$(find "$out/run.wake.tt.27/spec/wake" -name run.sp | head -n 1)")
awk -v f="$abs/wake_fast.txt" -v s="$abs/wake_soft.txt" '
  /^[ \t]*if run = 2[ \t]*$/ && !done { print "  if run = 1"; print "    wrdata " f " i(lpkg)"; print "  else";
                              print "    wrdata " s " i(lpkg)"; print "  end"; done = 1 }
  { print }' "$dir/run.sp" > "$dir/run_wave.sp"
grep -q wake_soft.txt "$dir/run_wave.sp" || { echo "wake_wave: no place for wrdata in $dir/run.sp"; exit 1; }
printf "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\nsetcs sourcepath = ( \$sourcepath '%s' )\n" "$(pwd)" > "$dir/.spiceinit"
(cd "$dir" && SPICE_USERINIT_DIR=. ngspice -b run_wave.sp > run_wave.log 2>&1)
a=$(grep '^peak_ratio_pct = ' "$dir/run.log" | head -n 1)
b=$(grep '^peak_ratio_pct = ' "$dir/run_wave.log" | head -n 1)
echo "wake_wave: signoff run $a; rerun with wrdata $b"
[ -n "$a" ] && [ "$a" = "$b" ] || { echo "wake_wave: the rerun does not repeat the run's figure"; exit 1; }
