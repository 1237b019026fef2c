// Pitra wake-up sequencer

`timescale 1ns/1ps

module pitra_sequencer #(
    parameter int HOLD_CYCLES = 8,
    parameter int SETTLE_CYCLES = 4
) (
    input  logic CLK,
    input  logic PD,
    input  logic RST_N,
    output logic PWR_EN,
    output logic AZ_HOLD,
    output logic READY
);

    localparam int LAST_COUNT = HOLD_CYCLES + SETTLE_CYCLES - 1;
    localparam int COUNT_BITS = $clog2(LAST_COUNT + 1);

    // Keep the wake-up within 20 cycles
    if (HOLD_CYCLES < 1 || SETTLE_CYCLES < 1 || HOLD_CYCLES + SETTLE_CYCLES > 18) begin : hold_range
        $error("HOLD_CYCLES and SETTLE_CYCLES must be at least 1 and add up to at most 18");
    end

    logic                  clear;
    logic                  wake_gate;
    logic                  wake_enable;
    logic                  wake_clock;
    logic                  release_meta;
    logic                  release_sync;
    logic                  clock_enable;
    logic                  clock_enable_latched;
    logic                  gated_clock;
    logic [COUNT_BITS-1:0] cycle_count;
    logic                  hold_done;
    logic                  settle_done;

    // Combine the asynchronous clears
    assign clear = PD | ~RST_N;

    // Gate CLK off in power-down
    // The enable is set while CLK is low and cleared at once by PD or RST_N,
    // so CLK reaches no storage node in power-down and every gated pulse
    // starts on a CLK rising edge. A pulse cut short by the clear is harmless,
    // because the same clear resets every register.
    assign wake_gate = ~(CLK | clear);

`ifdef SYNTHESIS
    // Synthesis folds a latch clear into its gate and data, and the data would
    // then rise before the gate closes on a release while CLK is high. The
    // kit's latch with a reset pin is instantiated to avoid that race.
    sg13g2_dlhrq_1 wake_latch (.D(1'b1), .GATE(wake_gate), .RESET_B(~clear), .Q(wake_enable));
`else
    always_latch begin
        if (clear)
            wake_enable = 1'b0;
        else if (wake_gate)
            wake_enable = 1'b1;
    end
`endif

    assign wake_clock = CLK & wake_enable;

    // Synchronise the release of power-down
    always_ff @(posedge wake_clock or posedge clear) begin
        if (clear) begin
            release_meta <= 1'b0;
            release_sync <= 1'b0;
        end else begin
            release_meta <= 1'b1;
            release_sync <= release_meta;
        end
    end

    assign PWR_EN = release_sync;

    // Gate the clock of the hold counter
    // The clock stops again once READY is high, so the sequencer is quiet in
    // normal operation too.
    assign clock_enable = release_sync & ~READY;

    always_latch begin
        if (clear)
            clock_enable_latched = 1'b0;
        else if (!wake_clock)
            clock_enable_latched = clock_enable;
    end

    assign gated_clock = wake_clock & clock_enable_latched;

    // Count the hold and the settling cycles
    // One counter serves both, because every flip-flop leaks in power-down.
    assign hold_done = (cycle_count == COUNT_BITS'(HOLD_CYCLES));
    assign settle_done = (cycle_count == COUNT_BITS'(LAST_COUNT));

    always_ff @(posedge gated_clock or posedge clear) begin
        if (clear)
            cycle_count <= '0;
        else if (!settle_done)
            cycle_count <= cycle_count + 1'b1;
    end

    // Release auto-zero on a falling edge
    // AZ_HOLD falls at the start of a sample phase, where the forced and the
    // normal phase 1 are the same state, so the clock generator sees no race
    // with the amplify edge.
    always_ff @(negedge gated_clock or posedge clear) begin
        if (clear)
            AZ_HOLD <= 1'b1;
        else if (hold_done)
            AZ_HOLD <= 1'b0;
    end

    // Flag the first valid amplify phase
    // The common-mode feedback needs a few refresh cycles once TRIM is let go
    // of VCMB, so READY waits SETTLE_CYCLES amplify phases after AZ_HOLD falls.
    always_ff @(posedge gated_clock or posedge clear) begin
        if (clear)
            READY <= 1'b0;
        else if (settle_done)
            READY <= 1'b1;
    end

endmodule
