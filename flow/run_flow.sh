#!/bin/sh
# Pitra sequencer through the stock flow

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
results="$work/results/ihp-sg13g2/pitra_sequencer/base"
logs="$work/logs/ihp-sg13g2/pitra_sequencer/base"
derate_pct=5

fail() {
    echo "run_flow: $*" >&2
    exit 1
}

# Check the tools
for tool in make yosys openroad python3; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool not found"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
platform="$FLOW_HOME/platforms/ihp-sg13g2"

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Run synthesis to the final layout
# Yosys's abc can hang with a long TMPDIR, so it is set to /tmp.
echo "run_flow: running the flow in $work, log in $work/flow.log"
if ! env TMPDIR=/tmp PITRA_ROOT="$root" make -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
        >"$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    fail "the flow failed"
fi
for file in 6_final.odb 6_final.spef; do
    [ -s "$results/$file" ] || fail "the flow left no $file"
done

# Time each corner in its own session
# One library per session keeps the generated clock's latency to its corner.
for corner in slow fast; do
    case $corner in
        slow) liberty="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) liberty="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    echo "run_flow: timing the $corner corner"
    cat >"$work/time_$corner.tcl" <<TCL
read_db $results/6_final.odb
read_liberty $liberty
read_spef $results/6_final.spef
source $root/flow/pitra_sequencer.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early [expr {1 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1 + $derate_pct / 100.0}]
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
puts "slack setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "slack hold [sta::format_time [sta::worst_slack_cmd min] 4]"

# Time the clock gates on CLK alone
# OpenSTA infers no gating check on a gate whose output carries a clock of its
# own, so the generated clocks are removed once the flip-flops are timed. Each
# enable must then be steady from the rise of CLK at its gate to the fall.
delete_generated_clock [get_clocks -filter "is_generated == 1"]
set enables [get_pins -of_objects [get_nets {wake_enable clock_enable_latched}] -filter "direction == input"]
puts "gating enables [llength \$enables]"
foreach {kind path_delay} {setup max hold min} {
    set ends [find_timing_paths -path_group {{gated clock}} -path_delay \$path_delay \
        -group_path_count 100 -endpoint_path_count 1]
    foreach enable \$enables {
        set name [get_full_name \$enable]
        set slack {}
        foreach end \$ends {
            if {[get_full_name [get_property \$end endpoint]] eq \$name} {
                set slack [get_property \$end slack]
            }
        }
        if {\$slack eq {}} {
            error "OpenSTA made no gating \$kind check on \$name"
        }
        puts "gating \$kind \$name [format %.4f \$slack]"
    }
}
report_checks -path_group {{gated clock}} -path_delay min_max -group_path_count 3 -format full_clock_expanded
TCL
    if ! openroad -no_init -no_splash -exit "$work/time_$corner.tcl" >"$work/time_$corner.log" 2>&1; then
        tail -n 20 "$work/time_$corner.log" >&2
        fail "timing at the $corner corner failed"
    fi
done

# Take the worst slack of both corners
# check_setup must name only PD and RST_N, which have no input delay because
# they are asynchronous. A gating check is a setup or hold check, so it counts
# in those slacks too.
slacks=$(cd "$work" && python3 - <<'PY'
import re
worst = {}
for corner in ("slow", "fast"):
    text = open(f"time_{corner}.log").read()
    for line in text.splitlines():
        if not line.startswith("Warning: There "):
            continue
        if line == "Warning: There are 2 input ports missing set_input_delay.":
            continue
        raise SystemExit(f"time_{corner}.log: {line}")
    enables = re.findall(r"(?m)^gating enables (\d+)$", text)
    if len(enables) != 1 or int(enables[0]) < 2:
        raise SystemExit(f"time_{corner}.log: the clock gates were not found")
    for kind in ("setup", "hold"):
        found = re.findall(rf"(?m)^slack {kind} (-?\d+\.\d+)$", text)
        if len(found) != 1:
            raise SystemExit(f"time_{corner}.log: no {kind} slack")
        gating = re.findall(rf"(?m)^gating {kind} (\S+) (-?\d+\.\d+)$", text)
        if len({pin for pin, _ in gating}) != int(enables[0]) or len(gating) != int(enables[0]):
            raise SystemExit(f"time_{corner}.log: {len(gating)} gating {kind} checks for {enables[0]} enables")
        for slack in [found[0]] + [slack for _, slack in gating]:
            if abs(float(slack)) >= 25:
                raise SystemExit(f"time_{corner}.log: {kind} slack {slack} ns, so no path was timed")
        gating_worst = min(float(slack) for _, slack in gating)
        worst["gating"] = min(worst.get("gating", float("inf")), gating_worst)
        worst[kind] = min(worst.get(kind, float("inf")), float(found[0]), gating_worst)
print(f"{worst['setup']:.4f} {worst['hold']:.4f} {worst['gating']:.4f}")
PY
) || fail "the slack could not be read"
set -- $slacks
setup_slack=$1
hold_slack=$2
gating_slack=$3

# Count the detailed router's violations
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
PY
) || fail "the router's violation count could not be read"

echo "setup_slack_ns = $setup_slack"
echo "hold_slack_ns = $hold_slack"
echo "gating_slack_ns = $gating_slack"
echo "derate_pct = $derate_pct"
echo "route_violations = $violations"
