#!/bin/sh
# Two-stage converter SNDR bench

set -eu

root=$(pwd)
folder=${SIGNOFF_DIR:?sndr: SIGNOFF_DIR is not set; run through signoff}
: "${SIGNOFF_VDD:?sndr: SIGNOFF_VDD is not set}"
signal_cycles=1031
samples=4096
full_scale=8192
step_ns=0.05
offset_v=0.02

fail() {
    echo "sndr: $*" >&2
    exit 1
}

# Check the tools and sources
# The spectrum needs numpy, which the setup installs for the system Python.
for tool in iverilog vvp /usr/bin/python3; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool not found"
done
for file in rtl/pitra_sequencer.sv model/pitra_model.sv model/pipeline_sar.sv benches/sndr.sv benches/sndr.py; do
    [ -f "$root/$file" ] || fail "$file not found"
done

# Get the stage parameters at this corner
sh "$root/benches/model.sh" params || fail "the stage parameters failed"
params=$folder/model_params.txt
[ -s "$params" ] || fail "$params is missing or empty"
if grep -v -q '^[A-Z][A-Z0-9_]*=[-+0-9.eE]*$' "$params"; then
    fail "$params holds a line that is not NAME=number"
fi

# Look up one stage parameter
parameter() {
    sed -n "s/^$1=//p" "$params"
}

# Run the converter once: name, then overrides of the stage parameters
# Overrides come after the corner's own values, so they win.
run() {
    name=$1
    shift
    overrides=$(sed 's/^/-Psndr_bench./' "$params" | tr '\n' ' ')
    for setting in "$@"; do
        overrides="$overrides -Psndr_bench.$setting"
    done
    echo "sndr: compiling the $name converter"
    # shellcheck disable=SC2086
    iverilog -g2012 -Wall -I "$root/model" -s sndr_bench -o "$folder/sndr_$name.vvp" $overrides \
        -Psndr_bench.VDD="$SIGNOFF_VDD" -Psndr_bench.TIME_STEP_NS="$step_ns" \
        -Psndr_bench.SAMPLES="$samples" -Psndr_bench.SIGNAL_CYCLES="$signal_cycles" \
        "$root/rtl/pitra_sequencer.sv" "$root/model/pitra_model.sv" \
        "$root/model/pipeline_sar.sv" "$root/benches/sndr.sv" \
        > "$folder/sndr_$name.compile.log" 2>&1 \
        || { cat "$folder/sndr_$name.compile.log" >&2; fail "compiling the $name converter failed"; }
    echo "sndr: running the $name converter"
    rm -f "$folder/sndr_$name.txt"
    status=0
    (cd "$folder" && vvp -n "sndr_$name.vvp" "+codes=sndr_$name.txt") \
        > "$folder/sndr_$name.log" 2>&1 || status=$?
    sed -n 's/^sndr_bench: /sndr: /p' "$folder/sndr_$name.log"
    [ "$status" = 0 ] || fail "the $name converter failed (exit status $status), see $folder/sndr_$name.log"
    /usr/bin/python3 "$root/benches/sndr.py" "$folder/sndr_$name.txt" --cycles "$signal_cycles" \
        --full-scale "$full_scale" > "$folder/sndr_$name.figures" \
        || fail "the $name spectrum failed"
}

# Pick one figure of a run
figure() {
    value=$(sed -n "s/^$2 = \([-+0-9.eE]*\)\$/\1/p" "$folder/sndr_$1.figures")
    [ -n "$value" ] || fail "no $2 in the $1 spectrum"
    echo "$value"
}

# Stage at this corner, as it is
run stage

# Stage without its sampled noise
run noiseless SAMPLED_NOISE_RMS_V=0

# Ideal stage, so only the quantisation is left
run ideal CAP_RATIO=8 LOOP_GAIN_ERROR=0 DEAD_ZONE_RESIDUE_V=0 SAMPLED_NOISE_RMS_V=0 \
    PHASE2_DELAY_NS=0 SLEW_RATE_V_PER_NS=1000 LINEAR_RANGE_V=10 TIME_CONSTANT_NS=0.001

# Stage with the digital weight trimmed to the gain it reaches
# The stage stays in its linear range at this residue, so its output at the
# end of the amplify phase is its closed-loop gain times the exponential
# approach.
gain=$(/usr/bin/python3 -c "import math, sys; ratio, error, delay, tau = map(float, sys.argv[1:]); \
print(f'{ratio / (1 + error) * (1 - math.exp(-(12.5 - delay) / tau)):.6f}')" \
    "$(parameter CAP_RATIO)" "$(parameter LOOP_GAIN_ERROR)" \
    "$(parameter PHASE2_DELAY_NS)" "$(parameter TIME_CONSTANT_NS)") \
    || fail "the trimmed gain failed"
echo "sndr: stage gain at the end of the amplify phase $gain"
run trimmed DIGITAL_GAIN="$gain"

# First SAR with a comparator offset inside the redundancy
run offset FIRST_OFFSET_V="$offset_v"

# Report the figures
cat "$folder/sndr_stage.figures"
residue=$(sed -n 's/^sndr_bench: peak residue \([-+0-9.eE]*\) mV$/\1/p' "$folder/sndr_stage.log")
clipped=$(sed -n 's/^sndr_bench: second SAR clipped \([0-9]*\) times$/\1/p' "$folder/sndr_stage.log")
[ -n "$residue" ] && [ -n "$clipped" ] || fail "no residue range in $folder/sndr_stage.log"
figure stage sndr_db > /dev/null
noiseless=$(figure noiseless sndr_db)
ideal=$(figure ideal sndr_db)
trimmed=$(figure trimmed sndr_db)
offset=$(figure offset sndr_db)
echo "noiseless_sndr_db = $noiseless"
echo "ideal_stage_sndr_db = $ideal"
echo "trimmed_sndr_db = $trimmed"
echo "offset_sndr_db = $offset"
echo "residue_peak_mv = $residue"
echo "clipped_codes = $clipped"
