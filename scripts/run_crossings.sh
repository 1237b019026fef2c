#!/bin/sh
# Pitra crossing corners

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
config=review/crossings.toml
build=build/crossings
results=review/results/crossings.txt
jobs=${JOBS:-8}

# name process vdd temp res cap, one crossing a line
corners='ff_hot_low ff 1.08 125 typ typ
ss_cold_fastrc ss 1.08 -40 bcs bcs
ff_hot_slowrc ff 1.32 125 wcs wcs
sf_cold sf 1.08 -40 typ typ
sf_hot sf 1.08 125 typ typ
fs_cold fs 1.08 -40 typ typ
fs_hot fs 1.08 125 typ typ'
blocks="bias capnet clkgen cmfb sampler lddrv"
stage_benches="ringamp settle stability"

fail() {
    echo "run_crossings: $*" >&2
    exit 1
}

# Load the kit's OSDI models for the plain block benches
mkdir -p "$build"
: > "$build/.spiceinit"
echo "set num_threads=1" >> "$build/.spiceinit"
for model in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do
    echo "osdi $model" >> "$build/.spiceinit"
done

# Write one block bench at one crossing, beside links to the circuits and fixtures
block_deck() {
    deck=$1 name=$2 process=$3 vdd=$4 temp=$5 res=$6 cap=$7
    folder="$build/$name/tests/blocks"
    mkdir -p "$folder"
    ln -sfn "$root/circuits" "$build/$name/circuits"
    ln -sfn "$root/benches" "$build/$name/benches"
    sed -e "s/ mos_tt\$/ mos_$process/" \
        -e "s/ res_typ\$/ res_$res/" \
        -e "s/ cap_typ\$/ cap_$cap/" \
        -e "s/^\.temp 27\$/.temp $temp/" \
        -e "s/^\.param vdd=1\.2\$/.param vdd=$vdd/" \
        "tests/blocks/${deck}_tb.sp" > "$folder/${deck}_tb.sp"
    grep -q "mos_$process\$" "$folder/${deck}_tb.sp" || fail "$deck: no corner line to change"
    grep -q "^\.temp $temp\$" "$folder/${deck}_tb.sp" || fail "$deck: no temperature line to change"
    grep -q "^\.param vdd=$vdd\$" "$folder/${deck}_tb.sp" || fail "$deck: no supply line to change"
}

# Write the block benches
# The loop reads a here-document, not a pipe, so that fail stops the script.
echo "run_crossings: writing block benches"
: > "$build/blocks.txt"
while read -r name process vdd temp res cap; do
    for deck in $blocks; do
        block_deck "$deck" "$name" "$process" "$vdd" "$temp" "$res" "$cap"
        echo "$name $deck" >> "$build/blocks.txt"
    done
done <<CORNERS
$corners
CORNERS

# Run them, a few at a time
echo "run_crossings: block benches"
xargs -P "$jobs" -L 1 sh -c '
    folder="'"$build"'/$0/tests/blocks"
    cd "$folder" && SPICE_USERINIT_DIR="'"$root/$build"'" ngspice -b "$1_tb.sp" > "$1_tb.log" 2>&1 || echo "ngspice stopped" >> "$1_tb.log"' < "$build/blocks.txt"

# Run the stage benches through signoff, one corner a process
echo "run_crossings: ring amplifier, settle and stability"
echo "$corners" | while read -r name rest; do
    for bench in $stage_benches; do
        echo "$name $bench"
    done
done | xargs -P "$jobs" -L 1 sh -c '
    signoff sim -j 1 --samples 0 '"$config"' "$1" --corner "$0" --schematic --out "'"$build"'/$0/$1" > "'"$build"'/$0/$1.log" 2>&1 || true'

# Collect each block's verdict and each bench's figures
echo "run_crossings: writing $results"
{
    echo "Made by scripts/run_crossings.sh (make crossings), schematic netlists, from the block benches in"
    echo "tests/blocks with their corner lines changed, and from signoff sim $config on the stage benches."
    echo "A block bench prints PASS or FAIL against its own checks; a stage bench prints its figures."
    echo
    while read -r name process vdd temp res cap; do
        echo "$name: $process, $vdd V, $temp C, res $res, cap $cap"
        for deck in $blocks; do
            log="$build/$name/tests/blocks/${deck}_tb.log"
            [ -f "$log" ] || fail "no log for $deck at $name"
            if grep -q "ngspice stopped\|^Error" "$log"; then
                verdict="did not run"
            elif grep -q "FAIL" "$log"; then
                verdict="FAIL: $(grep FAIL "$log" | head -n 2 | tr '\n' ' ')"
            elif grep -q "PASS" "$log"; then
                verdict="PASS"
            else
                verdict="no verdict printed"
            fi
            printf '  %-10s %s\n' "$deck" "$verdict"
        done
        for bench in $stage_benches; do
            log="$build/$name/$bench.log"
            [ -f "$log" ] || fail "no log for $bench at $name"
            line=$(grep "^$bench $name:" "$log" || true)
            [ -n "$line" ] || line="did not run: $(grep -m 1 -i "error" "$log" || echo 'no figures')"
            printf '  %-10s %s\n' "$bench" "${line#"$bench $name: "}"
        done
    done <<CORNERS
$corners
CORNERS
} > "$build/crossings.txt"
mv "$build/crossings.txt" "$results"
cat "$results"
echo "run_crossings: done"
