// Pitra sequencer bench

`timescale 1ns/1ps

// Wake-up edge tally of one sequencer
module wake_monitor (
    input logic CLK,
    input logic PWR_EN,
    input logic AZ_HOLD,
    input logic READY
);

    localparam int SYNC_STAGES = 2;

    int failures = 0;
    int edges = 0;
    int edges_at_fall = -1;
    bit aborted = 1'b0;
    int abort_edges;
    int abort_edges_at_fall;

    int pwr_en_rises, pwr_en_falls, pwr_en_edge;
    int az_hold_rises, az_hold_falls, az_hold_edge;
    int ready_rises, ready_falls, ready_edge;
    bit az_hold_fell_in_phase1, ready_rose_in_phase2;

    // Count clock edges since the release
    always @(posedge CLK) edges++;
    always @(negedge CLK) edges_at_fall = edges;

    // Record every output edge
    always @(posedge PWR_EN) begin
        pwr_en_rises++;
        pwr_en_edge = edges;
    end
    always @(negedge PWR_EN) pwr_en_falls++;

    always @(negedge AZ_HOLD) begin
        az_hold_falls++;
        az_hold_edge = edges;
        az_hold_fell_in_phase1 = (CLK === 1'b0);
    end
    always @(posedge AZ_HOLD) az_hold_rises++;

    always @(posedge READY) begin
        ready_rises++;
        ready_edge = edges;
        ready_rose_in_phase2 = (CLK === 1'b1);
    end
    always @(negedge READY) ready_falls++;

    task automatic start();
        edges = 0;
        edges_at_fall = -1;
        aborted = 1'b0;
        {pwr_en_rises, pwr_en_falls, az_hold_rises, az_hold_falls, ready_rises, ready_falls} = '0;
        pwr_en_edge = -1;
        az_hold_edge = -1;
        ready_edge = -1;
        az_hold_fell_in_phase1 = 1'b0;
        ready_rose_in_phase2 = 1'b0;
    endtask

    // Freeze the expectation where power-down or reset cut the sequence
    task automatic mark_abort();
        aborted = 1'b1;
        abort_edges = edges;
        abort_edges_at_fall = edges_at_fall;
    endtask

    task automatic fail(input string label, input string what);
        $display("FAIL at %t: %s: %s", $realtime, label, what);
        failures++;
    endtask

    task automatic check_output(input string label, input string output_name, input bit wanted,
                                input int rises, input int falls, input int at_edge,
                                input int wanted_edge, input bit in_phase, input string phase);
        if (rises != int'(wanted))
            fail(label, $sformatf("%s moved %0d times toward its run level, expected %0d",
                                  output_name, rises, wanted));
        else if (wanted && at_edge != wanted_edge)
            fail(label, $sformatf("%s moved at clock edge %0d, expected %0d",
                                  output_name, at_edge, wanted_edge));
        else if (wanted && !in_phase)
            fail(label, $sformatf("%s moved outside the %s phase", output_name, phase));
        if (falls != int'(wanted && aborted))
            fail(label, $sformatf("%s moved %0d times back to its forced level, expected %0d",
                                  output_name, falls, wanted && aborted));
    endtask

    // Compare the tally with the sequence the parameters give
    task automatic finish(input string label, input int hold_cycles, input int settle_cycles);
        int reached;
        int reached_at_fall;
        int pwr_en_due;
        int az_hold_due;
        int ready_due;

        reached = aborted ? abort_edges : edges;
        reached_at_fall = aborted ? abort_edges_at_fall : edges_at_fall;
        pwr_en_due = SYNC_STAGES;
        az_hold_due = SYNC_STAGES + hold_cycles;
        ready_due = SYNC_STAGES + hold_cycles + settle_cycles;

        check_output(label, "PWR_EN", reached >= pwr_en_due, pwr_en_rises, pwr_en_falls,
                     pwr_en_edge, pwr_en_due, 1'b1, "");
        check_output(label, "AZ_HOLD", reached_at_fall >= az_hold_due, az_hold_falls, az_hold_rises,
                     az_hold_edge, az_hold_due, az_hold_fell_in_phase1, "sample");
        check_output(label, "READY", reached >= ready_due, ready_rises, ready_falls,
                     ready_edge, ready_due, ready_rose_in_phase2, "amplify");

        $display("%s: edges %0d, PWR_EN at %0d, AZ_HOLD at %0d, READY at %0d%s",
                 label, reached, pwr_en_edge, az_hold_edge, ready_edge, aborted ? ", cut" : "");
    endtask

endmodule

module seqbench;

    localparam real HALF_PERIOD = 12.5;
    localparam real GAIN = 8.0;
    localparam real VCM_LEVEL = 0.6;
    localparam real INPUT_CM = 0.65;
    localparam real TOLERANCE = 1.0e-3;
    localparam real SUPPLY_CURRENT_A = 580.0e-6;
    localparam real POWERDOWN_CURRENT_A = 4.5e-6;
    localparam int SHORT_HOLD = 3;
    localparam int SHORT_SETTLE = 2;
    localparam int PRINTED_FAILURES = 40;

    logic CLK = 1'b0;
    logic PD;
    logic RST_N;
    real  VINP;
    real  VINN;
    real  VCM = VCM_LEVEL;
    real  VOUTP;
    real  VOUTN;
    real  SUPPLY_CURRENT;
    logic READY;
    logic SHORT_PWR_EN;
    logic SHORT_AZ_HOLD;
    logic SHORT_READY;

    bit clock_running = 1'b1;
    bit quiet = 1'b0;
    bit reset_applied = 1'b0;
    int failures = 0;
    int reset_unknown = 0;
    int toggles_in_power_down = 0;
    int judged_phases = 0;
    int input_index = 0;
    real inputs[8] = '{0.05, -0.05, 0.0125, -0.0125, 0.031, -0.0437, 0.0, 0.0593};
    string label;

    // Release points, after a rising edge
    real release_offsets[6] = '{0.05, HALF_PERIOD / 2.0, HALF_PERIOD - 0.05, HALF_PERIOD + 0.05,
                                1.5 * HALF_PERIOD, 2.0 * HALF_PERIOD - 0.05};
    string release_names[6] = '{"release just after the rising edge", "release in mid amplify phase",
                                "release just before the falling edge", "release just after the falling edge",
                                "release in mid sample phase", "release just before the rising edge"};

    // Stage model with the sequencer inside
    // The time constant is set to 1 ns so that the largest output here
    // (0.47 V) settles far inside the 1 mV tolerance. At the model's 2 ns
    // default it is still 1.3 mV off when CLK falls.
    pitra_model #(
        .TIME_CONSTANT_NS(1.0),
        .SUPPLY_CURRENT_A(SUPPLY_CURRENT_A),
        .POWERDOWN_CURRENT_A(POWERDOWN_CURRENT_A)
    ) stage (
        .VINP(VINP), .VINN(VINN), .VCM(VCM),
        .CLK(CLK), .PD(PD), .RST_N(RST_N),
        .VOUTP(VOUTP), .VOUTN(VOUTN), .READY(READY), .SUPPLY_CURRENT(SUPPLY_CURRENT)
    );

    // Second sequencer with other counts, to show they follow the parameters
    pitra_sequencer #(.HOLD_CYCLES(SHORT_HOLD), .SETTLE_CYCLES(SHORT_SETTLE)) short_sequencer (
        .CLK(CLK), .PD(PD), .RST_N(RST_N),
        .PWR_EN(SHORT_PWR_EN), .AZ_HOLD(SHORT_AZ_HOLD), .READY(SHORT_READY)
    );

    wake_monitor stage_monitor (
        .CLK(CLK), .PWR_EN(stage.pwr_en), .AZ_HOLD(stage.az_hold), .READY(READY)
    );

    wake_monitor short_monitor (
        .CLK(CLK), .PWR_EN(SHORT_PWR_EN), .AZ_HOLD(SHORT_AZ_HOLD), .READY(SHORT_READY)
    );

    // Clock, stoppable on its own grid
    always begin
        #(HALF_PERIOD);
        if (clock_running) CLK = ~CLK;
    end

    // Print the first failures only, because a broken clock gate fails at every step
    task automatic fail(input string what);
        if (failures < PRINTED_FAILURES)
            $display("FAIL at %t: %s: %s", $realtime, label, what);
        else if (failures == PRINTED_FAILURES)
            $display("further failures are counted but not printed");
        failures++;
    endtask

    function automatic bit near(input real value, input real target, input real tolerance);
        return value - target <= tolerance && target - value <= tolerance;
    endfunction

    // Change the input in mid phase 1, away from the sampling edge
    always @(negedge CLK) begin
        #(HALF_PERIOD / 2.0);
        input_index = (input_index + 1) % 8;
        VINP = INPUT_CM + inputs[input_index] / 2.0;
        VINN = INPUT_CM - inputs[input_index] / 2.0;
    end

    // Judge the output just before each falling edge
    always @(posedge CLK) begin : amplify_check
        real sampled;
        sampled = VINP - VINN;
        #(HALF_PERIOD - 0.05);
        if (CLK === 1'b1 && stage.pwr_en === 1'b1) begin
            if (stage.az_hold === 1'b1) begin
                if (!near(VOUTP, VCM, 1.0e-6) || !near(VOUTN, VCM, 1.0e-6))
                    fail($sformatf("outputs %.4f and %.4f V away from VCM during the hold", VOUTP, VOUTN));
            end else if (READY === 1'b1) begin
                judged_phases++;
                if (!near(VOUTP - VOUTN, GAIN * sampled, TOLERANCE))
                    fail($sformatf("READY high but the output is %.5f V against %.5f V", VOUTP - VOUTN,
                                   GAIN * sampled));
                if (!near((VOUTP + VOUTN) / 2.0, VCM, TOLERANCE))
                    fail($sformatf("READY high but the output common mode is %.5f V", (VOUTP + VOUTN) / 2.0));
            end
        end
    end

    // Check phase 1 just before each rising edge
    always @(negedge CLK) begin : sample_check
        #(HALF_PERIOD - 0.05);
        if (CLK === 1'b0 && stage.pwr_en === 1'b1)
            if (!near(VOUTP, VCM, 1.0e-6) || !near(VOUTN, VCM, 1.0e-6))
                fail($sformatf("outputs %.4f and %.4f V away from VCM in phase 1", VOUTP, VOUTN));
    end

    // Count anything that moves in power-down
    always @(stage.pwr_en, stage.az_hold, READY, stage.sequencer.release_meta,
             stage.sequencer.release_sync, stage.sequencer.clock_enable_latched,
             stage.sequencer.wake_enable, stage.sequencer.wake_clock, stage.sequencer.gated_clock,
             stage.sequencer.cycle_count,
             SHORT_PWR_EN, SHORT_AZ_HOLD, SHORT_READY, short_sequencer.gated_clock,
             short_sequencer.release_meta, short_sequencer.release_sync,
             short_sequencer.clock_enable_latched, short_sequencer.wake_enable, short_sequencer.wake_clock,
             short_sequencer.cycle_count)
        if (quiet) begin
            toggles_in_power_down++;
            fail("a sequencer net moved in power-down");
        end

    always @(VOUTP, VOUTN, SUPPLY_CURRENT)
        if (quiet) begin
            toggles_in_power_down++;
            fail("a model output moved in power-down");
        end

    // Flag unknown outputs once a reset has been applied
    // A reduction is used because $isunknown of a concatenation returns 1 in
    // Icarus 13 even when every bit is known.
    function automatic bit outputs_unknown();
        return (^{stage.pwr_en, stage.az_hold, READY, SHORT_PWR_EN, SHORT_AZ_HOLD, SHORT_READY}) === 1'bx;
    endfunction

    task automatic check_known(input string when);
        if (reset_applied && outputs_unknown()) begin
            if (reset_unknown < PRINTED_FAILURES)
                $display("UNKNOWN at %t: %s: output X or Z %s", $realtime, label, when);
            reset_unknown++;
        end
    endtask

    always @(stage.pwr_en, stage.az_hold, READY, SHORT_PWR_EN, SHORT_AZ_HOLD, SHORT_READY)
        check_known("on an output event");

    always @(CLK) check_known("at a clock edge");

    // Check the forced state of power-down and reset
    task automatic check_forced(input string when);
        check_known(when);
        if (stage.pwr_en !== 1'b0 || stage.az_hold !== 1'b1 || READY !== 1'b0 ||
            SHORT_PWR_EN !== 1'b0 || SHORT_AZ_HOLD !== 1'b1 || SHORT_READY !== 1'b0)
            fail({"sequencer outputs not at their forced levels ", when});
        if (VOUTP != 0.0 || VOUTN != 0.0)
            fail($sformatf("outputs %.4f and %.4f V, not at VSSA, %s", VOUTP, VOUTN, when));
        if (SUPPLY_CURRENT != POWERDOWN_CURRENT_A)
            fail($sformatf("supply current %g A, not the power-down current, %s", SUPPLY_CURRENT, when));
    endtask

    // Hold power-down, checking every nanosecond that nothing moves
    // Nothing may move until the next release, so the flag is cleared only
    // there.
    task automatic hold_quiet(input real duration);
        #0.1 check_forced("just after the request");
        quiet = 1'b1;
        repeat ($rtoi(duration)) #1 check_forced("in power-down");
    endtask

    // Wait for a clock edge, then a given time
    task automatic after_rise(input real offset);
        @(posedge CLK);
        #(offset);
    endtask

    task automatic after_fall(input real offset);
        @(negedge CLK);
        #(offset);
    endtask

    task automatic start_case(input string name);
        quiet = 1'b0;
        label = name;
        $display("%s: released at %t, CLK %b", label, $realtime, CLK);
        stage_monitor.start();
        short_monitor.start();
    endtask

    task automatic cut_case();
        stage_monitor.mark_abort();
        short_monitor.mark_abort();
    endtask

    task automatic finish_case();
        stage_monitor.finish({label, ", stage"}, stage.sequencer.HOLD_CYCLES, stage.sequencer.SETTLE_CYCLES);
        short_monitor.finish({label, ", short"}, short_sequencer.HOLD_CYCLES, short_sequencer.SETTLE_CYCLES);
    endtask

    // Run past READY so that a few amplify phases are judged
    task automatic run_wake_up();
        repeat (2 + stage.sequencer.HOLD_CYCLES + stage.sequencer.SETTLE_CYCLES + 4) @(posedge CLK);
    endtask

    task automatic enter_power_down(input real duration);
        cut_case();
        PD = 1'b1;
        hold_quiet(duration);
        finish_case();
    endtask

    // Release power-down at an offset after a rising edge
    task automatic release_at(input string name, input real offset);
        after_rise(offset);
        PD = 1'b0;
        start_case(name);
        run_wake_up();
    endtask

    // Watch for a hang
    initial begin
        #50_000;
        $display("seqbench: time-out");
        $fatal(1, "seqbench: time-out");
    end

    initial begin
        $timeformat(-9, 2, " ns", 0);
        $display("seqbench: start");
        label = "power-up";
        VINP = INPUT_CM;
        VINN = INPUT_CM;

        // Apply reset after time 0 from unknown inputs
        // A flip-flop does not see a clear that is already high when its
        // process starts, so the reset is asserted at 1 ns.
        PD = 1'bx;
        RST_N = 1'bx;
        #1 PD = 1'b1;
        RST_N = 1'b0;
        #0.001 reset_applied = 1'b1;
        hold_quiet(3 * 2 * HALF_PERIOD);

        // Release reset with power-down still requested
        after_fall(3.0);
        RST_N = 1'b1;
        hold_quiet(4 * 2 * HALF_PERIOD);

        // Release power-down at every point of the clock cycle
        foreach (release_offsets[i]) begin
            release_at(release_names[i], release_offsets[i]);
            after_rise(0.05 + 4.0 * i);
            enter_power_down(5 * 2 * HALF_PERIOD);
        end

        // Request power-down in the middle of the hold
        after_fall(4.0);
        PD = 1'b0;
        start_case("power-down in mid hold");
        repeat (2 + stage.sequencer.HOLD_CYCLES / 2) @(posedge CLK);
        #(HALF_PERIOD + 3.0);
        enter_power_down(3 * 2 * HALF_PERIOD);

        // Request power-down between the hold and READY
        after_fall(4.0);
        PD = 1'b0;
        start_case("power-down before READY");
        repeat (2 + stage.sequencer.HOLD_CYCLES + 1) @(posedge CLK);
        #(HALF_PERIOD / 2.0);
        enter_power_down(3 * 2 * HALF_PERIOD);

        // Pulse power-down for 1 ns after READY
        release_at("power-down pulse after READY", 4.0);
        after_rise(5.0);
        cut_case();
        PD = 1'b1;
        #1 check_forced("during a 1 ns power-down pulse");
        finish_case();
        PD = 1'b0;
        start_case("release after the pulse");
        run_wake_up();

        // Assert reset, then drop PD before releasing it
        after_fall(2.0);
        cut_case();
        RST_N = 1'b0;
        hold_quiet(2 * 2 * HALF_PERIOD);
        finish_case();
        PD = 1'b1;
        hold_quiet(2 * 2 * HALF_PERIOD);
        after_rise(3.0);
        PD = 1'b0;
        hold_quiet(3 * 2 * HALF_PERIOD);
        after_fall(6.0);
        RST_N = 1'b1;
        start_case("reset released in phase 1 with PD low");
        run_wake_up();

        after_rise(7.0);
        cut_case();
        RST_N = 1'b0;
        hold_quiet(3 * 2 * HALF_PERIOD);
        finish_case();
        after_rise(0.05);
        RST_N = 1'b1;
        start_case("reset released in phase 2 with PD low");
        run_wake_up();

        // Stop CLK low in power-down, then restart it
        after_fall(1.0);
        enter_power_down(2.0);
        clock_running = 1'b0;
        hold_quiet(200.0);
        clock_running = 1'b1;
        hold_quiet(3 * 2 * HALF_PERIOD);
        release_at("release after CLK restarted", 6.0);

        // Stop CLK high in power-down and release while it is stopped
        after_rise(1.0);
        enter_power_down(2.0);
        clock_running = 1'b0;
        hold_quiet(200.0);
        PD = 1'b0;
        start_case("release with CLK stopped high");
        #150 check_forced("with CLK stopped after the release");
        clock_running = 1'b1;
        run_wake_up();

        // Power up again from unknown inputs
        after_fall(2.0);
        enter_power_down(2 * 2 * HALF_PERIOD);
        quiet = 1'b0;
        reset_applied = 1'b0;
        label = "unknown inputs";
        RST_N = 1'bx;
        PD = 1'bx;
        repeat (2) @(posedge CLK);
        #1 RST_N = 1'b0;
        PD = 1'b0;
        #0.001 reset_applied = 1'b1;
        hold_quiet(2 * 2 * HALF_PERIOD);
        after_fall(4.0);
        RST_N = 1'b1;
        start_case("reset after unknown inputs");
        run_wake_up();
        after_fall(3.0);
        enter_power_down(2 * 2 * HALF_PERIOD);

        // Sum the results
        label = "end";
        if (judged_phases == 0)
            fail("no amplify phase was judged after READY");
        failures += stage_monitor.failures + short_monitor.failures;
        $display("judged amplify phases: %0d", judged_phases);
        $display("toggles in power-down: %0d", toggles_in_power_down);
        $display("seqbench: %s", failures == 0 && reset_unknown == 0 ? "pass" : "FAIL");
        $display("failures = %0d", failures);
        $display("reset_unknown = %0d", reset_unknown);
        $finish;
    end

endmodule
