#!/bin/bash
# Run the stock OpenROAD flow (ORFS at $FLOW_HOME) on the wake sequencer, sky130hd, 1 MHz.
# Configuration: flow/config.mk, flow/constraint.sdc, flow/final_corners.tcl.
# Work: build/flow/ (cleaned first). Prints progress, then
#   route_violations = N   detailed-routing DRC violations plus antenna violations
#   setup_slack_ns = X     worst over the slow and fast Liberty corners, 5% derate
#   hold_slack_ns = Y      likewise
# and exits non-zero if the flow fails or any report is missing or unparsed.
set -eu -o pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not name an ORFS flow directory"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
libdir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for lib in sky130_fd_sc_hd__ss_100C_1v60.lib sky130_fd_sc_hd__ff_n40C_1v95.lib; do
    [ -f "$libdir/$lib" ] || fail "missing Liberty file $libdir/$lib"
done
for tool in yosys openroad; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

work=$root/build/flow
design=sky130hd/wake_sequencer/base
results=$work/results/$design
logs=$work/logs/$design
reports=$work/reports/$design
log=$work/flow.log

# Start clean, so that every figure comes from this run
rm -rf "$work/results/$design" "$work/logs/$design" "$work/reports/$design" "$work/objects/$design"
rm -f "$log"
mkdir -p "$work"

echo "flow: ORFS at $FLOW_HOME, sky130hd, corners slow (ss_100C_1v60) and fast (ff_n40C_1v95)"
echo "flow: work in build/flow, log in build/flow/flow.log"
start=$(date +%s)
set +e
(cd "$work" && timeout 1200 make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish) 2>&1 \
    | tee "$log" \
    | grep --line-buffered -E '^Running [a-z_]+\.tcl, stage |synth\.sh .*synth(_canonicalize)?\.tcl|def2stream|^Error|^\[ERROR' \
    | sed -u -E -e 's/^Running ([a-z_]+\.tcl), stage (.*)$/flow: stage \2 (\1)/' \
        -e 's/^.*synth\.sh .*\/(synth[a-z_]*\.tcl).*$/flow: synthesis (\1)/' \
        -e 's/^.*def2stream.*$/flow: stage 6_1_merge (GDS)/'
make_status=${PIPESTATUS[0]}
set -e
echo "flow: ORFS finished in $(( $(date +%s) - start )) s"
if [ "$make_status" -ne 0 ]; then
    tail -n 30 "$log" >&2
    fail "ORFS failed (exit $make_status); see build/flow/flow.log"
fi

# The work must have used slang, and the final SDC must still carry the 5% derate
grep -q 'read_slang' "$logs/1_1_yosys_canonicalize.log" 2> /dev/null \
    || fail "synthesis did not read the design through slang"
[ -f "$results/6_final.sdc" ] || fail "missing $results/6_final.sdc"
grep -Eq '^set_timing_derate -early 0\.95' "$results/6_final.sdc" \
    && grep -Eq '^set_timing_derate -late 1\.05' "$results/6_final.sdc" \
    || fail "the final SDC lost the 5% timing derate"

# Nothing may be left out of timing
[ -f "$reports/6_check_setup.rpt" ] || fail "missing $reports/6_check_setup.rpt"
if grep -q . "$reports/6_check_setup.rpt"; then
    cat "$reports/6_check_setup.rpt" >&2
    fail "check_setup found unconstrained or unclocked paths"
fi

# Read the figures: routing from the detailed router's log and metrics, timing from the
# final session's per-corner report, cross-checked with the flow's own metrics
python3 - "$logs" "$reports" << 'PY'
import json, re, sys
logs, reports = sys.argv[1:3]

def die(msg):
    sys.stderr.write("flow: " + msg + "\n")
    sys.exit(1)

def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        die(f"missing report {path}: {e}")

def metrics(path):
    try:
        return json.loads(read(path))
    except ValueError as e:
        die(f"unparsed metrics {path}: {e}")

def number(table, key, path):
    if key not in table:
        die(f"no {key} in {path}")
    try:
        return float(table[key])
    except (TypeError, ValueError):
        die(f"unparsed {key} = {table[key]!r} in {path}")

# Routing
route_log = f"{logs}/5_2_route.log"
counts = re.findall(r"Number of violations = (\d+)", read(route_log))
if not counts:
    die(f"no violation count in {route_log}")
drc_log = int(counts[-1])
route_json = f"{logs}/5_2_route.json"
route = metrics(route_json)
drc = int(number(route, "detailedroute__route__drc_errors", route_json))
if drc != drc_log:
    die(f"detailed routing: the log says {drc_log} violations, the metrics {drc}")
antenna = int(number(route, "detailedroute__antenna__violating__nets", route_json))
print(f"flow: detailed routing: {drc} DRC violations, {antenna} nets with antenna violations")

# Timing
corners_rpt = f"{reports}/6_corners.rpt"
text = read(corners_rpt)
corners = re.findall(r"^corner (\S+) setup_slack_ns (\S+) hold_slack_ns (\S+)$", text, re.M)
if sorted(c[0] for c in corners) != ["fast", "slow"]:
    die(f"{corners_rpt} does not list the slow and fast corners: {text!r}")
try:
    corners = [(name, float(s), float(h)) for name, s, h in corners]
except ValueError:
    die(f"unparsed slack in {corners_rpt}: {text!r}")
for name, s, h in corners:
    print(f"flow: corner {name}: setup slack {s:.4f} ns, hold slack {h:.4f} ns (5% derate)")
setup = min(c[1] for c in corners)
hold = min(c[2] for c in corners)

final_json = f"{logs}/6_report.json"
final = metrics(final_json)
flow_setup = number(final, "finish__timing__setup__ws", final_json)
flow_hold = number(final, "finish__timing__hold__ws", final_json)
print(f"flow: flow's own final metrics: setup {flow_setup:.4f} ns, hold {flow_hold:.4f} ns")
if abs(flow_setup - setup) > 0.002 or abs(flow_hold - hold) > 0.002:
    print("flow: note: the per-corner worst and the flow's metrics differ; the lower is reported")
setup = min(setup, flow_setup)
hold = min(hold, flow_hold)

# Read the area and power that the datasheet quotes
cell_area = number(final, "finish__design__instance__area__stdcell", final_json)
core_area = number(final, "finish__design__core__area", final_json)
power = number(final, "finish__power__total", final_json)

print(f"route_violations = {drc + antenna}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
for name, s, h in sorted(corners):
    print(f"setup_{name}_ns = {s:.4f}")
    print(f"hold_{name}_ns = {h:.4f}")
print(f"cell_area_um2 = {cell_area:.1f}")
print(f"core_area_um2 = {core_area:.1f}")
print(f"power_uw = {1e6*power:.3f}")
PY
