#!/bin/sh
# Sequencer in kit standard cells

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
build="$root/build/sequencer"
kit="${PDK_ROOT:?synth_sequencer: PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell"
liberty="$kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
cells="$kit/spice/sg13g2_stdcell.spice"
netlist="$build/pitra_sequencer_cells.spice"

fail() {
    echo "synth_sequencer: $*" >&2
    exit 1
}

# Remove the last netlist, so a failed run leaves none
mkdir -p "$build"
rm -f "$netlist"

# Check the tools and the kit
command -v yosys >/dev/null 2>&1 || fail "yosys not found"
for file in "$liberty" "$cells"; do
    [ -s "$file" ] || fail "$file not found; set PDK_ROOT"
done

# List the kit cells as black boxes in SPICE port order
# The Liberty pin order differs from the SPICE one, so the black boxes are read
# from the subcircuit lines. VDD and VSS end every cell and are added back after
# write_spice, which knows nothing of supplies.
echo "synth_sequencer: reading the cell ports from $cells"
awk 'tolower($1) == ".subckt" && $(NF-1) == "VDD" && $NF == "VSS" {
         ports = "inout " $3
         for (i = 4; i <= NF - 2; i++) ports = ports ", inout " $i
         print "(* blackbox *) module " $2 "(" ports "); endmodule"
     }' "$cells" >"$build/stdcell_ports.v"
[ -s "$build/stdcell_ports.v" ] || fail "no cell with VDD and VSS last in $cells"

# Map the RTL to the cells
# The clock-enable latch comes out as a plain latch with its clear folded
# into D and the gate, as in the flow. The power-down gate's latch is a kit
# cell in the RTL, so the Liberty cells are read first for their pin
# directions, and replaced by the SPICE port order before writing. The flow's
# list of cells not to use is kept.
echo "synth_sequencer: mapping rtl/pitra_sequencer.sv to $(basename "$liberty")"
if ! TMPDIR=/tmp yosys -q -l "$build/synth.log" -p "
    read_liberty -lib $liberty
    read_slang $root/rtl/pitra_sequencer.sv
    hierarchy -check -top pitra_sequencer
    synth -top pitra_sequencer -flatten
    dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_2
    opt
    abc -liberty $liberty -dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 -dont_use sg13g2_sighold
    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
    opt_clean -purge
    tee -q -o $build/cells.txt stat
    select -assert-none t:\$*
    read_verilog -lib -overwrite $build/stdcell_ports.v
    hierarchy -check -top pitra_sequencer
    write_verilog -noattr $build/pitra_sequencer_cells.v
    setattr -mod -unset top pitra_sequencer
    write_spice -big_endian $build/pitra_sequencer_bare.spice
"; then
    tail -n 20 "$build/synth.log" >&2
    fail "yosys failed, log in $build/synth.log"
fi

# Check that every cell is a kit cell
# Yosys has already refused any cell of its own left unmapped.
generic=$(awk '$1 ~ /^\\?\$/ || $1 ~ /^\$/ { print $1 }' "$build/pitra_sequencer_cells.v" | sort -u | tr '\n' ' ')
[ -z "$generic" ] || fail "unmapped cells left: $generic"
grep -q 'sg13g2_dfrbpq_1' "$build/pitra_sequencer_cells.v" || fail "no flip-flop was mapped"
grep -q 'sg13g2_dlhq_1' "$build/pitra_sequencer_cells.v" || fail "the clock-enable latch was not mapped"
grep -q 'sg13g2_dlhrq_1 wake_latch' "$build/pitra_sequencer_cells.v" || fail "the power-down gate's latch is missing"

# Add the supplies to the subcircuit and to every cell
# A connection between two nets would come out as a voltage source, which is refused.
if grep -Eiq '^[VEBR]' "$build/pitra_sequencer_bare.spice"; then
    fail "write_spice left a source or resistor; a net is assigned to another"
fi
awk '
    tolower($1) == ".subckt" { print $0 " VDD VSS"; next }
    /^X/ { $NF = "VDD VSS " $NF; print; next }
    { print }
' "$build/pitra_sequencer_bare.spice" >"$netlist.tmp"

# Check each cell's node count against the kit
awk '
    FNR == NR && tolower($1) == ".subckt" { count[$2] = NF - 2; next }
    FNR != NR && /^X/ {
        if (!($NF in count)) { print "unknown cell " $NF; bad = 1 }
        else if (NF - 2 != count[$NF]) { print $1 " has " NF - 2 " nodes, " $NF " has " count[$NF]; bad = 1 }
        used++
    }
    END { if (!used) { print "no cell instances"; bad = 1 }; exit bad }
' "$cells" "$netlist.tmp" || fail "the netlist does not match the kit cells"
grep -q '^\.SUBCKT pitra_sequencer CLK PD RST_N PWR_EN AZ_HOLD READY VDD VSS$' "$netlist.tmp" ||
    fail "the netlist has no subcircuit pitra_sequencer with the supplies last"
mv "$netlist.tmp" "$netlist"

echo "synth_sequencer: $(grep -c '^X' "$netlist") cells in $netlist"
