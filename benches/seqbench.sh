#!/bin/sh
# Pitra sequencer bench in Icarus

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seqbench}

fail() {
    echo "seqbench: $*" >&2
    exit 1
}

# Check the tools and sources
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool not found"
done
for file in rtl/pitra_sequencer.sv model/pitra_model.sv benches/seqbench.sv; do
    [ -f "$root/$file" ] || fail "$file not found"
done
mkdir -p "$work" || fail "can't make $work"
rm -f "$work/seqbench.vvp" "$work/seqbench.log" "$work/seqbench.status"

# Compile the RTL, the stage model and the bench
echo "seqbench: compiling into $work"
iverilog -g2012 -Wall -I "$root/model" -s seqbench -o "$work/seqbench.vvp" \
    "$root/rtl/pitra_sequencer.sv" "$root/model/pitra_model.sv" "$root/benches/seqbench.sv" \
    || fail "compile failed"

# Run the bench, showing its progress
# The figures are held back from the live output and printed last, after
# vvp's own closing line.
echo "seqbench: running, log in $work/seqbench.log"
{
    (cd "$work" && vvp -n seqbench.vvp 2>&1)
    echo $? >"$work/seqbench.status"
} | tee "$work/seqbench.log" | grep -v -e '^failures = ' -e '^reset_unknown = '

status=$(cat "$work/seqbench.status" 2>/dev/null)
[ "$status" = 0 ] || fail "simulation failed (exit status ${status:-unknown})"

# Pick the figures, exactly one of each
for name in failures reset_unknown; do
    count=$(grep -c "^$name = [0-9][0-9]*\$" "$work/seqbench.log")
    [ "$count" = 1 ] || fail "the log holds $count lines of $name"
done
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/seqbench.log")
reset_unknown=$(sed -n 's/^reset_unknown = \([0-9][0-9]*\)$/\1/p' "$work/seqbench.log")

echo "failures = $failures"
echo "reset_unknown = $reset_unknown"
