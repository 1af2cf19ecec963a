#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
logs=$work/logs/ihp-sg13g2/sequencer/base
export TMPDIR=/tmp

# WORK FOLDER
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"

# CORNER SLACK
# The stock metrics give one worst slack over both corners, so the final report adds each corner's
# setup and hold slack to its metrics as timing__setup__ws__corner:NAME and timing__hold__ws__corner:NAME.
cat > "$work/corner_slack.tcl" <<'EOF'
foreach corner [sta::scenes] {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $min_max]]
    utl::metric_float "timing__${check}__ws__corner:$corner" $slack
    puts "worst $check slack at $corner: [format %.4f $slack] ns"
  }
}
EOF

# FLOW
start=$(date +%s)
if ! POST_FINAL_REPORT_TCL="$work/corner_slack.tcl" make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
    > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi
echo "flow took $(( $(date +%s) - start )) s, log in $work/flow.log" >&2

# FIGURES
python3 - "$logs" <<'EOF'
import json
import math
import sys
from pathlib import Path

logs = Path(sys.argv[1])


def figure(report, key):
    try:
        value = json.loads((logs / report).read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"no {key} in {logs / report}: {error!r}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"{key} in {logs / report} is not a number: {value!r}")
    return value


violations = figure("5_2_route.json", "detailedroute__route__drc_errors")
slack = {}
for corner in ("slow", "fast"):
    setup = figure("6_report.json", f"finish__timing__setup__ws__corner:{corner}")
    hold = figure("6_report.json", f"finish__timing__hold__ws__corner:{corner}")
    slack[corner] = min(setup, hold)

# The corner figures must agree with the flow's own worst slack over both corners.
for check in ("setup", "hold"):
    worst = figure("6_report.json", f"finish__timing__{check}__ws")
    corners = min(figure("6_report.json", f"finish__timing__{check}__ws__corner:{corner}")
                  for corner in ("slow", "fast"))
    if abs(worst - corners) > 1e-3:
        sys.exit(f"{check} slack over corners {corners} differs from the flow's {worst}")

print(f"route_violations = {int(violations)}")
print(f"slack_slow_ns = {slack['slow']:.4f}")
print(f"slack_fast_ns = {slack['fast']:.4f}")
EOF
