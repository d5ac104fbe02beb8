#!/bin/sh
# The crossings of the specification's ranges (make crossings): each block's shortest bench,
# once, at each corner of crossings/crossings.toml, outside CI. Every run's output, failures
# too, goes to build/crossings/; scripts/crossings_report.py then writes docs/crossings.md.
# Each run has its own folder (signoff refuses two runs of one bench in one folder).
# JOBS runs at once (default 4; a whole-macro run takes about 2.4 GB and one core).
set -u
JOBS=${JOBS:-4}
out=build/crossings
mkdir -p "$out"
# corner, its supply and temperature (given again with --at, so that no row's own `at` moves them);
# CORNERS and BENCHES pick a subset, whose rows replace those of docs/crossings.md and leave the rest
corners=${CORNERS:-"ss_198_125:1.98:125 ff_162_m40:1.62:-40 ff_162_125:1.62:125 tt_162_125:1.62:125
sf_198_125:1.98:125 fs_198_m40:1.98:-40 ss_rclow:1.62:-40 ff_rchigh:1.98:125"}
# block: its shortest bench (the macro and ctrl: access); hold_gmin beside hold, whose gmin check
# it holds
benches=${BENCHES:-"cell hold hold_gmin hdr_drv per_hdr sense_amp colmux_wd row_decoder access"}
for c in $corners; do
  for b in $benches; do
    echo "$b $c"
  done
done | xargs -P "$JOBS" -L 1 sh -c '
  b=$0; c=${1%%:*}; rest=${1#*:}; v=${rest%%:*}; t=${rest#*:}
  log='"$out"'/$b.$c.log
  signoff sim crossings/crossings.toml $b --corner $c --at vdd=$v --at temp=$t --samples 0 \
    --out '"$out"'/run.$b.$c > $log 2>&1
  echo "exit $?" >> $log
  echo "crossings: $b at $c: $(tail -n 1 $log)"
'
python3 scripts/crossings_report.py "$out" docs/crossings.md
