#!/usr/bin/env bash
# Sequencer in the stock flow: routing, slack at slow and fast, gate-level testbench
set -euo pipefail

out=$(realpath -m "${SIGNOFF_DIR:-build/flow-bench}")
work=$out/flow
mkdir -p "$out"

if ! bash flow/run.sh "$work" > "$out/flow.log" 2>&1; then
  tail -n 20 "$out/flow.log" >&2
  echo "error: the flow failed, see $out/flow.log" >&2
  exit 1
fi

# gate level
# The routed netlist runs the RTL testbench on the kit's functional cell models
# with a unit delay on every cell, so the clock tree and reset buffers keep their order.
results=$work/results/sky130hd/stivra_seq/base
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$out/gate"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s stivra_seq_tb -o "$out/gate/stivra_seq_tb.vvp" \
  "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$results/6_final.v" benches/signoff/stivra_seq_tb.sv \
  > "$out/gate/compile.log" 2>&1 || { cat "$out/gate/compile.log" >&2; echo "error: gate-level compile failed" >&2; exit 1; }
vvp -n "$out/gate/stivra_seq_tb.vvp" > "$out/gate/stivra_seq_tb.log"

python3 - "$work" "$out/gate/stivra_seq_tb.log" <<'PY'
import json
import re
import sys
from pathlib import Path

work, gate_log = Path(sys.argv[1]), Path(sys.argv[2])
logs = work / "logs/sky130hd/stivra_seq/base"
reports = work / "reports/sky130hd/stivra_seq/base"


def fail(message):
    sys.exit(f"error: {message}")


def read(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text()


def one(pattern, text, where, last=False):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found or (len(found) > 1 and not last):
        fail(f"cannot read '{pattern}' in {where}")
    return found[-1]


# detailed-route violations from the router's log, checked against its metrics
route_log = logs / "5_2_route.log"
violations = int(one(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", read(route_log), route_log, last=True))
route_metrics = json.loads(read(logs / "5_2_route.json"))
if route_metrics.get("detailedroute__route__drc_errors") != violations:
    fail(f"{route_log} gives {violations} violations and 5_2_route.json does not agree")
read(reports / "5_route_drc.rpt")

slack = {}
for corner in ("slow", "fast"):
    path = work / "sta" / f"{corner}.rpt"
    text = read(path)
    for check in ("setup", "hold"):
        value = float(one(rf"^{check}_slack_ns = (-?\d+\.\d+)$", text, path))
        slack[f"{check}_slack_{corner}_ns"] = value

finish = json.loads(read(logs / "6_report.json"))
try:
    cells = int(finish["finish__design__instance__count__stdcell"])
    area = float(finish["finish__design__instance__area__stdcell"])
except (KeyError, ValueError):
    fail(f"no cell count or area in {logs / '6_report.json'}")

gate = read(gate_log)
gate_failures = int(one(r"^failures = (\d+)$", gate, gate_log))
gate_unknown = int(one(r"^unknown_outputs = (\d+)$", gate, gate_log))

print(f"route_violations = {violations}")
print(f"worst_slack_ns = {min(slack.values()):.4f}")
for name, value in slack.items():
    print(f"{name} = {value:.4f}")
print(f"cell_count = {cells}")
print(f"area_um2 = {area:.2f}")
print(f"gate_failures = {gate_failures}")
print(f"gate_unknown_outputs = {gate_unknown}")
PY
