#!/bin/sh
# The main job: the whole macro's function bench at the typical corner, checkerboard (pattern
# 1), run through signoff. The bench prints each word written and read back after every
# stretch of eight clock cycles; this script follows the bench's log while signoff runs, so the
# words show as the transient reaches them (DR-20), then prints signoff's own summary.
set -u
run=build/signoff/suksleep.sim.function/spec/function/tt_pattern_1.0
out=build/main.out
mkdir -p build
rm -f "$run/run.log"
echo "main: function bench, tt, checkerboard; about 20 minutes on one core (words appear as it runs)"
signoff sim signoff/suksleep.toml function --corner tt --at pattern=1 > "$out" 2>&1 &
pid=$!
while kill -0 "$pid" 2>/dev/null && [ ! -f "$run/run.log" ]; do sleep 2; done
if [ -f "$run/run.log" ]; then
  tail -n +1 -f --pid="$pid" "$run/run.log" | grep --line-buffered -E '^(run |progress:|sleep operating point|function:|errors|reads|bits)'
fi
wait "$pid"
rc=$?
cat "$out"
exit $rc
