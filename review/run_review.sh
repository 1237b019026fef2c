#!/bin/sh
# Pitra review runs

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
config=signoff/pitra.toml
build=build/review
results=review/results
corners="tt ss_hot ss_cold ff_hot ff_cold"

# Name, unit and method of every operating-point figure
optable_figures='i_stage1_ua|uA|stage 1, XM1P plus its diode load XMLP, PSP ids probes
i_stage1n_ua|uA|stage 1 nMOS XM1N alone, ids probe
i_stage2p_ua|uA|stage 2 pMOS XM2P, ids probe
i_stage2n_ua|uA|stage 2 nMOS XM2N, ids probe
i_dzadd_p_ua|uA|added by the dead-zone bias into N2P, XMBP ids probe
i_dzadd_n_ua|uA|added by the dead-zone bias out of N2N, XMBN ids probe
i_stage3p_ua|uA|stage 3 pMOS XM3P idle, ids probe
i_stage3n_ua|uA|stage 3 nMOS XM3N idle, ids probe
i_stage3n_early_ua|uA|XM3N 10 ns earlier (137.6 to 142.6 ns), settling check
v_dz_mv|mV|dead-zone drop on XRDZ, V(N2P) - V(N2N)
vsg_stage3p_mv|mV|stage 3 pMOS, VDDR - V(G3P)
vgs_stage3n_mv|mV|stage 3 nMOS, V(G3N)
i_dzstring_p_ua|uA|dzbias string, diode XMRP, ids probe
i_dzstring_n_ua|uA|dzbias string, diode XMRN, ids probe
vddr_v|V|V(VDDR)
vcmb_v|V|V(VCMB)
vtrip_v|V|phase-1 trip point, V(SUMP) over 111.4 to 112.4 ns with AZ closed
i_vdda_ua|uA|whole core, bench VDDA source current
vout_diff_mv|mV|V(VOUTP) - V(VOUTN)
vout_cm_v|V|(V(VOUTP) + V(VOUTN)) / 2
vout_pp_mv|mV|peak to peak of V(VOUTP), a limit cycle if well above 1 mV'

switch_figures='r_in_p_ohm r_in_n_ohm r_short_ohm r_reset_ohm r_p1_vcm_ohm r_p1_vcmb_ohm r_p2_out_ohm r_p2_trim_ohm r_hold_ohm r_az_ohm'

fail() {
    echo "run_review: $*" >&2
    exit 1
}

# Run one bench at one corner on the schematics, leaving its log in $build
simulate() {
    bench=$1
    corner=$2
    out="$build/${bench}_$corner"
    echo "run_review: $bench at $corner"
    if ! signoff sim "$config" "$bench" --corner "$corner" --schematic --out "$out"; then
        fail "$bench failed at $corner, see $out"
    fi
    log="$out/spec/$bench/$corner/run.log"
    [ -f "$log" ] || fail "no log for $bench at $corner ($log)"
}

# Print the value of figure $1 from log $2, or nothing
figure() {
    awk -v name="$1" '$1 == name && $2 == "=" && $3 ~ /^[-+0-9.]/ { value = $3 } END { if (value != "") print value }' "$2"
}

mkdir -p "$build" "$results"

# Run the operating-point table at every corner
for corner in $corners; do
    simulate optable "$corner"
done

# Collect the table, one column per corner
echo "run_review: writing $results/optable.txt"
table="$build/optable.txt"
{
    echo "Made by review/optable.sp, bench optable, corners $corners, schematic netlist (signoff sim --schematic)."
    echo "Averages over 147.6 to 152.6 ns, the last 5 ns of 40 ns held in amplify after four cycles with zero input, ring amplifier half Xrap."
    echo
    printf '%-20s %-5s' figure unit
    for corner in $corners; do
        printf ' %12s' "$corner"
    done
    printf '  %s\n' method
    echo "$optable_figures" | while IFS='|' read -r name unit method; do
        printf '%-20s %-5s' "$name" "$unit"
        for corner in $corners; do
            value=$(figure "$name" "$build/optable_$corner/spec/optable/$corner/run.log")
            [ -n "$value" ] || fail "optable printed no $name at $corner"
            printf ' %12.5g' "$value"
        done
        printf '  %s\n' "$method"
    done

    # Flag corners whose hold window is a limit cycle, not an idle state
    for corner in $corners; do
        swing=$(figure vout_pp_mv "$build/optable_$corner/spec/optable/$corner/run.log")
        if awk -v swing="$swing" 'BEGIN { exit !(swing > 10) }'; then
            echo
            printf 'At %s V(VOUTP) swings %.0f mV peak to peak in the window, so its figures are averages over a limit cycle, not idle values.\n' "$corner" "$swing"
        fi
    done
} > "$table"
mv "$table" "$results/optable.txt"
cat "$results/optable.txt"

# Run the switch sweep at ss_cold
simulate switch_ron ss_cold
log="$build/switch_ron_ss_cold/spec/switch_ron/ss_cold/run.log"

# Collect the sweep rows and the worst of each switch
echo "run_review: writing $results/switch_ron_ss_cold.txt"
table="$build/switch_ron_ss_cold.txt"
{
    echo "Made by review/switch_ron.sp, bench switch_ron, corner ss_cold, schematic netlist (signoff sim --schematic)."
    echo "On-resistance in ohm of each closed switch against its node voltage, from 1 mV across it."
    echo
    rows=$(awk '$1 == "sweep" { $1 = ""; sub(/^ /, ""); print }' "$log")
    [ "$(echo "$rows" | wc -l)" -eq 30 ] || fail "switch_ron printed a short sweep"
    echo "$rows" | awk '{ printf "%-8s", $1; for (i = 2; i <= NF; i++) printf " %13s", $i; printf "\n" }'
    echo
    echo "Worst over 0.35 to 0.85 V"
    for name in $switch_figures; do
        value=$(figure "$name" "$log")
        [ -n "$value" ] || fail "switch_ron printed no $name"
        printf '%-16s %10.0f\n' "$name" "$value"
    done
} > "$table"
mv "$table" "$results/switch_ron_ss_cold.txt"
cat "$results/switch_ron_ss_cold.txt"

echo "run_review: done"
