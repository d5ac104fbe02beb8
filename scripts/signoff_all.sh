#!/bin/sh
# signoff_all.sh CONFIG...: `signoff run` on every configuration at once, each into its own log
# (build/test/NAME.log), then each log printed whole, in the order given; exits 1 if any run
# failed. The models configuration (suksleep.toml) takes every core: its function runs set the
# end time. Each drawn configuration (tiles.toml and later ones) runs beside it on one core, so
# that its DRC, LVS, extraction and block rows add no minutes in series (DR-44).
set -u
[ "$#" -gt 0 ] || { echo "signoff_all.sh: no configuration given"; exit 1; }
mkdir -p build/test
cores=$(nproc)
pids=""
for cfg in "$@"; do
  [ -f "$cfg" ] || { echo "signoff_all.sh: no file $cfg"; exit 1; }
  name=$(basename "$cfg" .toml)
  if [ "$name" = suksleep ]; then j=$cores; else j=1; fi
  echo "---- signoff run $cfg -j $j (log build/test/$name.log), started $(date +%T)"
  signoff run "$cfg" -j "$j" > "build/test/$name.log" 2>&1 &
  pids="$pids $!"
done
status=0
set -- "$@"
for pid in $pids; do
  cfg=$1; shift
  name=$(basename "$cfg" .toml)
  if wait "$pid"; then rc=0; else rc=$?; fi
  echo "---- signoff run $cfg: exit $rc, ended by $(date +%T)"
  cat "build/test/$name.log"
  [ "$rc" -eq 0 ] || status=1
done
exit $status
