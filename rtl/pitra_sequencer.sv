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

    localparam int COUNT_BITS = $clog2(HOLD_CYCLES + 1);
    localparam int SETTLE_BITS = $clog2(SETTLE_CYCLES + 1);

    // Keep the wake-up within 20 cycles
    if (HOLD_CYCLES < 1 || SETTLE_CYCLES < 1 || HOLD_CYCLES + SETTLE_CYCLES > 18) begin : hold_range
        $error("HOLD_CYCLES and SETTLE_CYCLES must be at least 1 and add up to at most 18");
    end

    logic                  clear;
    logic                  wake_enable;
    logic                  wake_clock;
    logic                  release_meta;
    logic                  release_sync;
    logic                  clock_enable;
    logic                  clock_enable_latched;
    logic                  gated_clock;
    logic [COUNT_BITS-1:0] hold_count;
    logic                  hold_done;
    logic [SETTLE_BITS-1:0] settle_count;
    logic                  settle_done;

    // Combine the asynchronous clears
    assign clear = PD | ~RST_N;

    // Gate CLK off in power-down
    // Clocked in power-down, the synchroniser's cells draw about 1.5 uA at the
    // fast corner and 125 C. The latch is transparent while CLK is low, so a
    // change of PD or RST_N never cuts a clock pulse short, and only this latch
    // and its AND gate still see CLK in power-down.
    always_latch begin
        if (!CLK)
            wake_enable = ~clear;
    end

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

    // Count the auto-zero hold
    assign hold_done = (hold_count == COUNT_BITS'(HOLD_CYCLES));

    always_ff @(posedge gated_clock or posedge clear) begin
        if (clear)
            hold_count <= '0;
        else if (!hold_done)
            hold_count <= hold_count + 1'b1;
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

    // Count the cycles after the hold
    // The common-mode feedback needs a few refresh cycles once TRIM is let go
    // of VCMB, so READY waits SETTLE_CYCLES amplify phases after AZ_HOLD falls.
    assign settle_done = (settle_count == SETTLE_BITS'(SETTLE_CYCLES - 1));

    always_ff @(posedge gated_clock or posedge clear) begin
        if (clear)
            settle_count <= '0;
        else if (!AZ_HOLD && !settle_done)
            settle_count <= settle_count + 1'b1;
    end

    // Flag the first valid amplify phase
    always_ff @(posedge gated_clock or posedge clear) begin
        if (clear)
            READY <= 1'b0;
        else if (!AZ_HOLD && settle_done)
            READY <= 1'b1;
    end

endmodule
