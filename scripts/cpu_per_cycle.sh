#!/bin/sh
# CPU seconds per simulated clock cycle of the whole Pitra stage

set -eu

corner=${1:-ss_cold}
out=build/cpu/$corner
cycles=16

# Run the function bench, 16 cycles of the whole stage
# A missed row is no concern here; a run without a time fails below.
echo "cpu_per_cycle: function bench at $corner"
signoff sim signoff/pitra.toml function --corner "$corner" --out "$out" >/dev/null || true

# Read ngspice's own analysis time
log=$(find "$out" -name run.log | head -n 1)
[ -n "$log" ] || { echo "cpu_per_cycle: no run.log under $out" >&2; exit 1; }
seconds=$(sed -n 's/^Total analysis time (seconds) = \([0-9.eE+-]*\).*/\1/p' "$log" | tail -n 1)
[ -n "$seconds" ] || { echo "cpu_per_cycle: no analysis time in $log" >&2; exit 1; }
awk -v s="$seconds" -v n="$cycles" -v c="$corner" 'BEGIN { printf "cpu_per_cycle: %.1f s for %d cycles at %s, %.2f s a cycle\n", s, n, c, s / n }'
