#!/bin/sh
# wake_seq through the kit's stock OpenROAD flow (FLOW_HOME's Makefile, platform sky130hd),
# from the project's root, in a fresh work folder build/flow/. Settings: flow/config.mk,
# flow/constraint.sdc, flow/post_cts.tcl. Prints the flow's final figures:
#   setup_slack_ns, hold_slack_ns   worst over the slow and fast corners (6_report.json)
#   violations                      routing DRC markers + antenna-violating nets + max slew,
#                                   capacitance and fanout violators, from the final reports
# and exits non-zero if the flow fails or a report or figure is missing.
set -eu
root=$(pwd)
work=$root/build/flow
rm -rf "$work"; mkdir -p "$work"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
  > "$work/make.log" 2>&1 || { tail -30 "$work/make.log"; echo "flow failed: $work/make.log" >&2; exit 1; }
end=$(date +%s)
logs=$work/logs/sky130hd/wake_seq/base
reports=$work/reports/sky130hd/wake_seq/base
python3 - "$logs" "$reports" <<'PY'
import json, os, re, sys
logs, reports = sys.argv[1:]
def metrics(name):
    path = os.path.join(logs, name)
    if not os.path.isfile(path):
        sys.exit(f"missing report {path}")
    return json.load(open(path))
def figure(data, key):
    if key not in data:
        sys.exit(f"the flow's metrics lack {key}")
    return float(data[key])
final, route = metrics("6_report.json"), metrics("5_2_route.json")
drc_rpt = os.path.join(reports, "5_route_drc.rpt")
if not os.path.isfile(drc_rpt):
    sys.exit(f"missing report {drc_rpt}")
markers = sum(1 for line in open(drc_rpt) if re.match(r"\s*violation type", line, re.I))
drc = int(figure(route, "detailedroute__route__drc_errors"))
antenna = int(figure(route, "detailedroute__antenna__violating__nets"))
drv = {k: int(figure(final, f"finish__timing__drv__{k}")) for k in ("max_slew", "max_cap", "max_fanout")}
print(f"route_drc_errors = {drc}")
print(f"route_drc_report_markers = {markers}")
print(f"antenna_violating_nets = {antenna}")
for k, v in drv.items():
    print(f"{k}_violations = {v}")
print(f"setup_violations = {int(figure(final, 'finish__timing__drv__setup_violation_count'))}")
print(f"hold_violations = {int(figure(final, 'finish__timing__drv__hold_violation_count'))}")
print(f"setup_slack_ns = {figure(final, 'finish__timing__setup__ws'):.4f}")
print(f"hold_slack_ns = {figure(final, 'finish__timing__hold__ws'):.4f}")
print(f"violations = {max(drc, markers) + antenna + sum(drv.values())}")
PY
echo "flow_seconds = $((end - start))"
