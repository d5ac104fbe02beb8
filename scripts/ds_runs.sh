#!/bin/sh
# The datasheet's runs of the macro benches over temperature (make datasheet-runs), outside CI:
# active current (power) at tt, standby current at tt and ff, read access where CI has no
# figure. Every run's output, failures too, goes to $DS_OUT (default build/ds); each run has a
# folder of its own (signoff refuses two runs of one bench in one folder). scripts/ds_report.py
# then writes the tables of docs/char.md. JOBS runs at once (default 3; a whole-macro run takes
# about 2.4 GB and one core). Mismatch is off (--samples 0): these are nominal figures.
set -u
JOBS=${JOBS:-3}
out=${DS_OUT:-build/ds}
mkdir -p "$out"
# bench corner temperature (the corner's own supply: tt 1.8 V, ss 1.62 V, ff 1.98 V)
runs="power:tt:-40 power:tt:27 power:tt:85 power:tt:125
standby:tt:-40 standby:tt:27 standby:tt:85 standby:tt:125
standby:ff:-40 standby:ff:27 standby:ff:85 standby:ff:125
access:tt:-40 access:tt:125 access:ss:27 access:ff:-40"
for r in ${RUNS:-$runs}; do
  echo "$r"
done | xargs -P "$JOBS" -L 1 sh -c '
  b=${0%%:*}; rest=${0#*:}; c=${rest%%:*}; t=${rest#*:}
  log='"$out"'/$b.$c.$t.log
  cmd="signoff sim signoff/suksleep.toml $b --corner $c --at temp=$t --samples 0 --out '"$out"'/run.$b.$c.$t"
  { echo "command: $cmd"; echo "date: $(date -u +%Y-%m-%dT%H:%MZ)"; echo "commit: $(git rev-parse --short HEAD)"; } > $log
  $cmd >> $log 2>&1
  echo "exit $?" >> $log
  echo "datasheet: $b $c $t C: $(tail -n 1 $log)"
'
