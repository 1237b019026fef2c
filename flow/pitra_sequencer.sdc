# Pitra sequencer constraints

current_design pitra_sequencer

# Clock at 40 MHz
create_clock -name CLK -period 25 [get_ports CLK]

# Clock behind the power-down gate
# A latch that is set while CLK is low and cleared by PD or RST_N holds the AND
# gate's enable. As for the gate below, this clock is defined on the gate's output.
set wake_enable [get_pins -of_objects [get_nets wake_enable] -filter "direction == input"]
if {[llength $wake_enable] != 1} {
    error "power-down gate: expected one gate on wake_enable, found [llength $wake_enable]"
}
set wake_output [get_pins -of_objects [get_cells -of_objects $wake_enable] -filter "direction == output"]
create_generated_clock -name wake_clock -combinational -source [get_ports CLK] $wake_output

# Gated clocks behind the enable latch
# Synthesis builds an AND gate for the counters and a NAND gate for AZ_HOLD,
# which is clocked on the falling edge. Each clock is defined on its gate's
# output, combinational, so that its latency never runs through the latch.
# Without that OpenSTA takes the latch's GATE to Q arc into the clock path.
set gate_inputs [get_pins -of_objects [get_nets clock_enable_latched] -filter "direction == input"]
if {[llength $gate_inputs] < 1 || [llength $gate_inputs] > 2} {
    error "clock gate: expected one or two gates on clock_enable_latched, found [llength $gate_inputs]"
}
foreach gate_input $gate_inputs {
    set gate [get_cells -of_objects $gate_input]
    set gate_output [get_pins -of_objects $gate -filter "direction == output"]
    set master [get_property $gate ref_name]
    if {[string match sg13g2_nand2_* $master]} {
        create_generated_clock -name gated_clock_n -combinational -invert \
            -source $wake_output -master_clock wake_clock $gate_output
    } elseif {[string match sg13g2_and2_* $master]} {
        create_generated_clock -name gated_clock -combinational \
            -source $wake_output -master_clock wake_clock $gate_output
    } else {
        error "clock gate: $master on clock_enable_latched is neither an AND nor a NAND gate"
    }
}

# The enable latch is transparent while CLK is low. An enable that arrives
# after the falling edge of CLK borrows time up to the rising edge, which
# closes the latch, and hold is checked at that rising edge. OpenSTA infers
# no gating check on a gate whose output carries a generated clock, so
# flow/run_flow.sh removes these clocks after timing the flip-flops and times
# every gate's enable on CLK alone. Its hold check there covers the skew
# between a latch opening and the fall of CLK at the gate.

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
