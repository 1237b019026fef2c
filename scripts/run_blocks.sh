#!/bin/sh
# Run the Pitra block benches at tt with plain ngspice

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/blocks"
mkdir -p "$out"

# Load the kit's OSDI models
: > "$out/.spiceinit"
echo "set num_threads=1" >> "$out/.spiceinit"
for model in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do
    echo "osdi $model" >> "$out/.spiceinit"
done

# Run each bench from its own folder, so its relative includes resolve
status=0
for deck in bias capnet clkgen cmfb sampler lddrv; do
    echo "run_blocks: ${deck}_tb at tt"
    if ! (cd "$root/tests/blocks" && SPICE_USERINIT_DIR="$out" ngspice -b "${deck}_tb.sp" > "$out/${deck}_tb.log" 2>&1); then
        echo "run_blocks: ${deck}_tb did not run, see $out/${deck}_tb.log" >&2
        status=1
        continue
    fi
    grep -E "PASS|FAIL|fails =|failures =" "$out/${deck}_tb.log" | tail -n 3 || true
    if grep -qE "FAIL|^Error|fails = [1-9]|failures = [1-9]" "$out/${deck}_tb.log"; then
        status=1
    fi
done
exit $status
