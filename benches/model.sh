#!/bin/sh
# Pitra model bench

# With "params" the bench stops once the model's parameters are written, for
# benches that run the model at this corner.
set -eu
mode=${1:-compare}

root=$(pwd)
folder=${SIGNOFF_DIR:?model: SIGNOFF_DIR is not set; run through signoff}
: "${SIGNOFF_HEADER:?model: SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?model: SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_VDD:?model: SIGNOFF_VDD is not set}"

for tool in ngspice iverilog vvp python3; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "model: $tool not found" >&2
        exit 1
    fi
done

# Gather the corner's models and cells beside the decks
# Decks include them by relative name, because ngspice lowercases most lines.
# A cell that this configuration does not list comes from its schematic.
cells="ringamp dzbias capnet sampler cmfb bias clkgen"
{
    cat "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"
    for cell in $cells; do
        if ! grep -qi "^\.subckt $cell " "$SIGNOFF_NETLIST"; then
            cat "$root/circuits/$cell.spice"
        fi
    done
} > "$folder/model_cells.spice"
cp "$root/circuits/pitra_core.spice" "$root/benches/fixture.spice" "$folder/"

# Write a deck: title, corner, cells, then the bench body without its includes
write_deck() {
    {
        echo "* Pitra model: $2"
        echo ".include model_cells.spice"
        echo ".include pitra_core.spice"
        echo ".include fixture.spice"
        sed -e '1d' -e '/^\.include /d' "$root/$1"
    } > "$3"
}

# Run a deck in a folder; a simulator error stops the bench
simulate() {
    echo "model: running $2"
    if ! (cd "$1" && ngspice -b "$2" > "${2%.sp}.log" 2>&1); then
        echo "model: ngspice failed on $2, see $1/${2%.sp}.log" >&2
        exit 1
    fi
    if grep -qi 'error\|timestep too small' "$1/${2%.sp}.log"; then
        echo "model: $2 reports an error, see $1/${2%.sp}.log" >&2
        grep -i 'error\|timestep too small' "$1/${2%.sp}.log" | head -5 >&2
        exit 1
    fi
}

# Block simulations at this corner
write_deck benches/model_capnet.sp "capacitor ratio" "$folder/capnet.sp"
simulate "$folder" capnet.sp
write_deck benches/ringamp.sp "ring-amplifier half" "$folder/ringamp.sp"
simulate "$folder" ringamp.sp
write_deck benches/model_powerdown.sp "power-down current" "$folder/powerdown.sp"
simulate "$folder" powerdown.sp

# Noise by the noise bench's method, on the schematic
# The noise row is specified on the schematic, and the noise deck reads
# device capacitances by their schematic names, so this deck gets every
# cell's schematic even where the configuration simulates a drawn one.
mkdir -p "$folder/noise"
{
    cat "$SIGNOFF_HEADER"
    for cell in $cells; do
        cat "$root/circuits/$cell.spice"
    done
} > "$folder/noise/model_cells.spice"
cp "$folder/pitra_core.spice" "$folder/fixture.spice" "$folder/noise/"
write_deck benches/noise.sp "noise" "$folder/noise/noise.sp"
simulate "$folder/noise" noise.sp
if ! SIGNOFF_DIR="$folder/noise" python3 "$root/benches/noise.py" > "$folder/noise/post.log" 2>&1; then
    echo "model: the noise estimate failed, see $folder/noise/post.log" >&2
    exit 1
fi

# Parameters of the model
python3 "$root/benches/model.py" params
if [ "$mode" = params ]; then
    exit 0
fi

# Model on the settle bench's steps
# The transistor transient is noiseless, so the compared run leaves out the
# model's sampled noise.
overrides=$(grep -v '^SAMPLED_NOISE_RMS_V=' "$folder/model_params.txt" | sed 's/^/-Pmodel_step./' | tr '\n' ' ')
echo "model: compiling the model with the parameters of this corner"
# shellcheck disable=SC2086
iverilog -g2012 -Wall -I "$root/model" -s model_step -o "$folder/model_step.vvp" $overrides \
    -Pmodel_step.VDD="$SIGNOFF_VDD" \
    "$root/rtl/pitra_sequencer.sv" "$root/model/pitra_model.sv" "$root/benches/model_step.sv"
(cd "$folder" && vvp -n model_step.vvp) > "$folder/model.log"
cat "$folder/model.log"

# Whole stage on the same steps
write_deck benches/settle.sp "whole stage" "$folder/settle.sp"
simulate "$folder" settle.sp

# Compare the settled outputs
python3 "$root/benches/model.py" compare
