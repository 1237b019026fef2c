#!/bin/sh
# Pitra review runs

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
config=signoff/pitra.toml
build=build/review
results=review/results
corners="tt ss_hot ss_cold ff_hot ff_cold"
parts=${*:-optable switch_ron loopgain}

# The loop-gain bench is not in the sign-off configuration, so it runs from one that includes it
loop_config="$build/loopgain.toml"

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

# Name, unit and method of every loop-gain figure
loopgain_figures='dm_t0_db|dB|differential, peak of the loop-gain magnitude below crossover
dm_ugf_mhz|MHz|differential, unity loop gain (last crossing downward)
dm_pm_deg|deg|differential, 180 + phase of T at unity gain
dm_gm_db|dB|differential, loop-gain magnitude below 1 where the phase reaches -180
dm_f180_mhz|MHz|differential, frequency where the phase of T reaches -180
cm_t0_db|dB|common mode, peak of the loop-gain magnitude below crossover
cm_ugf_mhz|MHz|common mode, unity loop gain (last crossing downward)
cm_pm_deg|deg|common mode, 180 + phase of T at unity gain
cm_gm_db|dB|common mode, loop-gain magnitude below 1 where the phase reaches -180
cm_f180_mhz|MHz|common mode, frequency where the phase of T reaches -180
i_stage3p_ua|uA|stage 3 pMOS XM3P at the amplify point, ids probe
i_stage3n_ua|uA|stage 3 nMOS XM3N at the amplify point, ids probe
i_tailp_ua|uA|tail pMOS XM4P at the amplify point, ids probe
i_tailn_ua|uA|tail nMOS XM4N at the amplify point, ids probe
v_dz_mv|mV|dead-zone drop on XRDZ, V(N2P) - V(N2N)
vsum_v|V|V(SUMP) at the amplify point
vtrim_v|V|V(TRIM) at the amplify point
vout_cm_v|V|(V(VOUTP) + V(VOUTN)) / 2 at the amplify point
en_v|V|V(EN), stage 3 enabled by the held clock
charge_check_mv|mV|largest gap between SUMP, BOTP or TRIM and its charge-balance reference'

switch_figures='r_in_p_ohm r_in_n_ohm r_short_ohm r_reset_ohm r_p1_vcm_ohm r_p1_vcmb_ohm r_p2_out_ohm r_p2_trim_ohm r_hold_ohm r_az_ohm'

fail() {
    echo "run_review: $*" >&2
    exit 1
}

# Run one bench at one corner on the schematics, leaving its log in $build
simulate() {
    bench=$1
    corner=$2
    bench_config=${3:-$config}
    out="$build/${bench}_$corner"
    echo "run_review: $bench at $corner"
    if ! signoff sim "$bench_config" "$bench" --corner "$corner" --schematic --out "$out"; then
        fail "$bench failed at $corner, see $out"
    fi
    log="$out/spec/$bench/$corner/run.log"
    [ -f "$log" ] || fail "no log for $bench at $corner ($log)"
}

# Print one row a figure of bench $1, one column a corner, from its list $2 of name|unit|method
# The list comes from a here-document, not a pipe, so that fail stops the script.
table_rows() {
    bench=$1
    printf '%-20s %-5s' figure unit
    for corner in $corners; do
        printf ' %12s' "$corner"
    done
    printf '  %s\n' method
    while IFS='|' read -r name unit method; do
        printf '%-20s %-5s' "$name" "$unit"
        for corner in $corners; do
            value=$(figure "$name" "$build/${bench}_$corner/spec/$bench/$corner/run.log")
            [ -n "$value" ] || fail "$bench printed no $name at $corner"
            printf ' %12.5g' "$value"
        done
        printf '  %s\n' "$method"
    done <<FIGURES
$2
FIGURES
}

# Print the value of figure $1 from log $2, or nothing
figure() {
    awk -v name="$1" '$1 == name && $2 == "=" && $3 ~ /^[-+0-9.]/ { value = $3 } END { if (value != "") print value }' "$2"
}

# Operating-point table, review/results/optable.txt
optable_table() {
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
        table_rows optable "$optable_figures"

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
}

# Switch on-resistance sweep, review/results/switch_ron_ss_cold.txt
switch_table() {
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
}

# Loop gain of the amplify phase, review/results/loopgain.txt
loopgain_table() {
    # Check that the deck's open core is pitra_core with the ring-amplifier outputs brought out
    expected="$build/pitra_core.lines"
    actual="$build/pitra_core_open.lines"
    sed -n '/^\.subckt pitra_core /,/^\.ends/p' circuits/pitra_core.spice \
        | grep -v -e '^\*' -e '^[[:space:]]*$' | sed 's/[[:space:]]*$//' > "$expected"
    sed -n '/^\.subckt pitra_core_open /,/^\.ends/p' review/loopgain.sp \
        | grep -v -e '^\*' -e '^[[:space:]]*$' | sed 's/[[:space:]]*$//' \
        | sed -e 's/^\.subckt pitra_core_open \(.*\) AMPP AMPN /.subckt pitra_core \1 /' \
              -e 's/^\(Xra[pn] SUM[PN] \)AMP\([PN]\) /\1VOUT\2 /' \
              -e 's/^\.ends pitra_core_open$/.ends pitra_core/' > "$actual"
    if ! diff "$expected" "$actual" >&2; then
        fail "the open core in review/loopgain.sp no longer matches circuits/pitra_core.spice"
    fi
    echo "run_review: open core in review/loopgain.sp matches circuits/pitra_core.spice"

    # Write the configuration and run the loop gain at every corner
    printf 'include = "%s"\n\n[[bench]]\nname = "loopgain"\ndeck = "review/loopgain.sp"\n' "$config" > "$loop_config"
    for corner in $corners; do
        simulate loopgain "$corner" "$loop_config"
    done

    # Collect the table, one column per corner
    echo "run_review: writing $results/loopgain.txt"
    table="$build/loopgain.txt"
    {
        echo "Made by review/loopgain.sp through review/run_review.sh, bench loopgain, corners $corners, schematic netlist (signoff sim --schematic)."
        echo "Small-signal loop gain T of the amplify phase with CLK held high and zero input, at the DC point set by the phase-1 charge"
        echo "on the summing nodes, bottom plates and TRIM. Both ring-amplifier outputs are broken by Middlebrook's double injection,"
        echo "equal and opposite for the differential loop and equal for the common-mode loop; 1 Hz to 100 GHz, 20 points a decade."
        echo "Where the transient limit-cycles (optable.txt), this DC point is an equilibrium that the stage does not rest at."
        echo "Device currents are those of half Xrap."
        echo
        table_rows loopgain "$loopgain_figures"

        # Flag corners whose amplify .op lost the island charge, and loops with little margin
        for corner in $corners; do
            log="$build/loopgain_$corner/spec/loopgain/$corner/run.log"
            check=$(figure charge_check_mv "$log")
            if awk -v check="$check" 'BEGIN { exit !(check > 0.01) }' || grep -q "Transient op" "$log"; then
                echo
                printf 'At %s the amplify .op fell back to a transient or lost the island charge (%.3g mV), so its figures are not trusted.\n' "$corner" "$check"
            fi
            for loop in dm cm; do
                margin=$(figure ${loop}_pm_deg "$log")
                gain=$(figure ${loop}_gm_db "$log")
                if awk -v margin="$margin" -v gain="$gain" 'BEGIN { exit !(margin < 30 || gain < 6) }'; then
                    [ "$loop" = dm ] && name=differential || name=common-mode
                    echo
                    printf 'At %s the %s loop has %.1f degrees of phase margin and %.1f dB of gain margin.\n' "$corner" "$name" "$margin" "$gain"
                fi
            done
        done
    } > "$table"
    mv "$table" "$results/loopgain.txt"
    cat "$results/loopgain.txt"
}

mkdir -p "$build" "$results"

# Run the parts asked for, all of them by default
for part in $parts; do
    case $part in
        optable) optable_table ;;
        switch_ron) switch_table ;;
        loopgain) loopgain_table ;;
        *) fail "unknown part $part (optable, switch_ron or loopgain)" ;;
    esac
done

echo "run_review: done"
