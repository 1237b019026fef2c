#!/bin/sh
# Pitra sequencer reset test

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
build="$root/build/sequencer"
log="$build/sequencer_tb.log"

# Check the tools
for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "build_sequencer: $tool not found; Icarus Verilog is required" >&2
        exit 1
    fi
done

mkdir -p "$build"
rm -f "$log"

# Run the reset test
# The log is kept only when the test passes, so make runs it again after a failure.
echo "build_sequencer: running tests/blocks/sequencer_tb.sv"
iverilog -g2012 -Wall -s sequencer_tb -o "$build/sequencer_tb.vvp" \
    "$root/rtl/pitra_sequencer.sv" "$root/tests/blocks/sequencer_tb.sv"
(cd "$build" && vvp -n sequencer_tb.vvp) > "$log.partial"
cat "$log.partial"
if ! grep -q '^failures = 0$' "$log.partial"; then
    echo "build_sequencer: reset test failed" >&2
    exit 1
fi
mv "$log.partial" "$log"
echo "build_sequencer: reset test passed"
