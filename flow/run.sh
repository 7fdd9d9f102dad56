#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

logs=build/flow/logs/sky130hd/nunitsteer_ctrl/base

# make's own lines go to stderr, so that only the figures are on stdout
make --no-print-directory flow >&2

python3 - "$logs/6_report.json" "$logs/5_2_route.log" build/flow/logic_power.rpt <<'PYTHON'
import json
import re
import sys

metrics_path, route_path, power_path = sys.argv[1:]

def fail(message):
    raise SystemExit(f"flow/run.sh: {message}")

# TIMING: worst over both corners, from the flow's final report
with open(metrics_path) as handle:
    metrics = json.load(handle)
figures = {}
for name, key in (("setup_slack_ns", "finish__timing__setup__ws"), ("hold_slack_ns", "finish__timing__hold__ws")):
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or value != value or abs(value) > 1e29:
        fail(f"{metrics_path} has no usable {key}")
    figures[name] = value

# ROUTING: the count after the last detailed-routing iteration
with open(route_path) as handle:
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", handle.read())
if not counts:
    fail(f"{route_path} has no violation count")
figures["route_violations"] = int(counts[-1])

# POWER: the total row of report_power, in watts
with open(power_path) as handle:
    totals = [line.split() for line in handle if line.startswith("Total ")]
if len(totals) != 1 or len(totals[0]) != 6:
    fail(f"{power_path} has no single total row")
figures["logic_power_mw"] = float(totals[0][4]) * 1000

for name, value in figures.items():
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
PYTHON
