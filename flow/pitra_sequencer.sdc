# Pitra sequencer constraints

current_design pitra_sequencer

# Clock at 40 MHz
create_clock -name CLK -period 25 [get_ports CLK]

# Gated clock behind the enable latch
# Synthesis builds the AND as a NAND and an inverter, and AZ_HOLD is clocked
# straight from the NAND. The clock is defined on the NAND output, inverted
# and combinational, so that its latency never runs through the latch. Without
# it OpenSTA takes the latch's GATE to Q arc into the clock path.
set gate_enable [get_pins -of_objects [get_nets clock_enable_latched] -filter "direction == input"]
if {[llength $gate_enable] != 1} {
    error "clock gate: expected one gate on clock_enable_latched, found [llength $gate_enable]"
}
set gate_output [get_pins -of_objects [get_cells -of_objects $gate_enable] -filter "direction == output"]
create_generated_clock -name gated_clock_n -combinational -invert \
    -source [get_ports CLK] $gate_output

# The enable latch is transparent while CLK is low. An enable that arrives
# after the falling edge of CLK borrows time up to the rising edge, which
# closes the latch, and hold is checked at that rising edge. OpenSTA infers
# no gating check on the NAND because the generated clock starts at its
# output. The closed latch keeps the enable steady while CLK is high, but the
# skew between the latch opening and the fall of CLK at the NAND is not checked.

# Asynchronous clears
# PD and RST_N clear every register and the latch at once and are released
# through the two-stage synchroniser. The gated clock is stopped until then,
# so no path from these ports is timed.
set_false_path -from [get_ports {PD RST_N}]

# Outputs to the clock generator and bias block
# The clock generator retimes the outputs on CLK. They get 5 ns, a fifth of
# the period, for the wire and its input gates, and the receiving register is
# taken to need no hold time.
set outputs [get_ports {PWR_EN AZ_HOLD READY}]
set_output_delay -max 5 -clock CLK $outputs
set_output_delay -min 0 -clock CLK $outputs
set_load 0.02 $outputs
