#!/bin/sh
# Build the Pitra sequencer for ngspice

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
build="$root/build/sequencer"

# Check the tools
for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "build_sequencer: $tool not found; Icarus Verilog is required" >&2
        exit 1
    fi
done

mkdir -p "$build"

# Compile the RTL for d_cosim
echo "build_sequencer: compiling rtl/pitra_sequencer.sv"
iverilog -g2012 -Wall -s pitra_sequencer -o "$build/pitra_sequencer.vvp" "$root/rtl/pitra_sequencer.sv"

# Run the reset test
echo "build_sequencer: running tests/blocks/sequencer_tb.sv"
iverilog -g2012 -Wall -s sequencer_tb -o "$build/sequencer_tb.vvp" \
    "$root/rtl/pitra_sequencer.sv" "$root/tests/blocks/sequencer_tb.sv"
(cd "$build" && vvp -n sequencer_tb.vvp) | tee "$build/sequencer_tb.log"
if ! grep -q '^failures = 0$' "$build/sequencer_tb.log"; then
    echo "build_sequencer: reset test failed" >&2
    exit 1
fi

echo "build_sequencer: built $build/pitra_sequencer.vvp"
