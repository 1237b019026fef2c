// Pitra sequencer reset test

`timescale 1ns/1ps

module sequencer_tb;

    localparam real HALF_PERIOD = 12.5;

    logic CLK = 1'b0;
    logic PD;
    logic RST_N;
    logic PWR_EN;
    logic AZ_HOLD;
    logic READY;

    int failures = 0;
    int reset_unknown = 0;
    int rising_edges = 0;
    int gated_edges_in_power_down = 0;
    bit in_power_down = 1'b0;

    pitra_sequencer dut (.*);

    // Short hold, to check that the count is programmable
    logic SHORT_PWR_EN;
    logic SHORT_AZ_HOLD;
    logic SHORT_READY;

    pitra_sequencer #(.HOLD_CYCLES(3)) dut_short (
        .CLK(CLK), .PD(PD), .RST_N(RST_N),
        .PWR_EN(SHORT_PWR_EN), .AZ_HOLD(SHORT_AZ_HOLD), .READY(SHORT_READY)
    );

    always #(HALF_PERIOD) CLK = ~CLK;

    always @(posedge CLK) rising_edges++;

    // Count internal clock pulses while power-down is requested
    always @(posedge dut.gated_clock or posedge dut.release_meta or posedge dut.release_sync)
        if (in_power_down) gated_edges_in_power_down++;

    // Detect X or Z on any output
    // A reduction is used because $isunknown of a concatenation returns 1 in
    // Icarus 13 even when every bit is known.
    function automatic bit unknown_outputs();
        return (^{PWR_EN, AZ_HOLD, READY, SHORT_PWR_EN, SHORT_AZ_HOLD, SHORT_READY}) === 1'bx;
    endfunction

    task automatic fail(input string what);
        $display("FAIL at %t: %s", $realtime, what);
        failures++;
    endtask

    task automatic check_forced(input string when);
        if (unknown_outputs()) begin
            reset_unknown++;
            fail({"unknown output ", when});
        end else if (PWR_EN !== 1'b0 || AZ_HOLD !== 1'b1 || READY !== 1'b0 ||
                     SHORT_PWR_EN !== 1'b0 || SHORT_AZ_HOLD !== 1'b1 || SHORT_READY !== 1'b0)
            fail({"outputs not at forced levels ", when});
    endtask

    // Record the rising-edge count at each output event after a release
    // Expect PWR_EN after the two synchroniser stages, then the hold and the settle count
    task automatic run_wake_up(input string name);
        int want_pwr_en = 2;
        int want_az_hold = want_pwr_en + dut.HOLD_CYCLES;
        int want_ready = want_az_hold + dut.SETTLE_CYCLES;
        int short_want_ready = want_pwr_en + dut_short.HOLD_CYCLES + dut_short.SETTLE_CYCLES;
        int pwr_en_edges;
        int az_hold_edges;
        int ready_edges;
        int short_ready_edges;

        rising_edges = 0;
        pwr_en_edges = -1;
        az_hold_edges = -1;
        ready_edges = -1;
        short_ready_edges = -1;
        fork
            begin
                @(posedge PWR_EN) pwr_en_edges = rising_edges;
            end
            begin
                @(negedge AZ_HOLD) az_hold_edges = rising_edges;
                if (CLK !== 1'b0) fail({name, ": AZ_HOLD fell outside the sample phase"});
            end
            begin
                @(posedge READY) ready_edges = rising_edges;
            end
            begin
                @(posedge SHORT_READY) short_ready_edges = rising_edges;
            end
        join_none
        repeat (want_ready + 2) @(posedge CLK);
        disable fork;

        $display("%s: pwr_en_edges = %0d, az_hold_edges = %0d, ready_edges = %0d, short_ready_edges = %0d",
                 name, pwr_en_edges, az_hold_edges, ready_edges, short_ready_edges);
        if (pwr_en_edges != want_pwr_en) fail({name, ": PWR_EN edge count"});
        if (az_hold_edges != want_az_hold) fail({name, ": AZ_HOLD edge count"});
        if (ready_edges != want_ready) fail({name, ": READY edge count"});
        if (short_ready_edges != short_want_ready) fail({name, ": short hold READY edge count"});
        if (unknown_outputs()) begin
            reset_unknown++;
            fail({name, ": unknown output after wake-up"});
        end
        if (PWR_EN !== 1'b1 || AZ_HOLD !== 1'b0 || READY !== 1'b1)
            fail({name, ": outputs not at run levels after wake-up"});
    endtask

    initial begin
        $timeformat(-9, 2, " ns", 0);
        $display("sequencer_tb: start");

        // Reset with power-down requested, from unknown inputs
        // Reset is asserted after time 0 because a flip-flop can't see an
        // edge on a clear that is already high when its process starts.
        PD = 1'bx;
        RST_N = 1'bx;
        #1 PD = 1'b1;
        RST_N = 1'b0;
        in_power_down = 1'b1;
        #1 check_forced("in reset with PD high");
        repeat (3) @(posedge CLK);
        #3 RST_N = 1'b1;
        repeat (4) @(posedge CLK);
        #3 check_forced("in power-down after reset");

        // Release power-down between clock edges
        in_power_down = 1'b0;
        @(negedge CLK) #2 PD = 1'b0;
        run_wake_up("release after reset");

        // Request power-down asynchronously, away from any clock edge
        @(posedge CLK) #4 PD = 1'b1;
        in_power_down = 1'b1;
        #0.01 check_forced("0.01 ns after PD rose");
        repeat (6) @(posedge CLK);
        #1 check_forced("in power-down");
        if (gated_edges_in_power_down != 0) fail("clock pulses inside the sequencer in power-down");
        $display("gated_edges_in_power_down = %0d", gated_edges_in_power_down);

        // Release power-down in the amplify phase
        in_power_down = 1'b0;
        @(posedge CLK) #5 PD = 1'b0;
        run_wake_up("release in amplify phase");

        // Pull reset mid-sequence, then release it with PD already low
        @(negedge CLK) #2 PD = 1'b1;
        #20 PD = 1'b0;
        repeat (5) @(posedge CLK);
        #2 RST_N = 1'b0;
        #0.01 check_forced("0.01 ns after RST_N fell");
        repeat (2) @(posedge CLK);
        @(negedge CLK) #3 RST_N = 1'b1;
        run_wake_up("reset released with PD low");

        // Reset from unknown inputs, released with PD low from the start
        RST_N = 1'bx;
        PD = 1'bx;
        repeat (2) @(posedge CLK);
        #1 RST_N = 1'b0;
        PD = 1'b0;
        #1 check_forced("in reset after unknown inputs");
        @(negedge CLK) #4 RST_N = 1'b1;
        run_wake_up("reset after unknown inputs");

        $display("reset_unknown = %0d", reset_unknown);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "sequencer_tb: %0d failures", failures);
        $display("sequencer_tb: pass");
        $finish;
    end

endmodule
