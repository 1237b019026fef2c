// Two-stage pipelined-SAR converter around the Pitra stage

`timescale 1ns/1ps

module pipeline_sar #(
    // converter
    parameter int  FIRST_BITS = 4,
    parameter int  SECOND_BITS = 10,
    parameter real FULL_SCALE_V = 1.0,
    parameter real DIGITAL_GAIN = 8.0,
    parameter real FIRST_OFFSET_V = 0.0,
    parameter real BIT_TIME_NS = 1.5,

    // stage
`include "pitra_model_parameters.svh"
) (
    input  real  VINP,
    input  real  VINN,
    input  real  VCM,
    input  logic CLK,
    input  logic PD,
    input  logic RST_N,
    output logic [FIRST_BITS+SECOND_BITS-2:0] CODE,
    output logic VALID,
    output logic READY
);

    localparam int  CODE_BITS = FIRST_BITS + SECOND_BITS - 1;
    localparam real FIRST_LSB = FULL_SCALE_V / (1 << FIRST_BITS);
    localparam real SECOND_LSB = FULL_SCALE_V / (1 << SECOND_BITS);
    localparam real CODE_LSB = FULL_SCALE_V / (1 << CODE_BITS);

    // The first SAR resolves one bit more than the stage gain of 8 takes, so
    // the residue spans half the stage's input range (31.25 mV of 62.5 mV).
    // The rest absorbs first-SAR decision errors up to 31.25 mV.
    if (FIRST_BITS < 2 || SECOND_BITS < 2) begin : bits_check
        $error("FIRST_BITS and SECOND_BITS must be at least 2");
    end

    real held_input;
    real residue;
    real stage_inp;
    real stage_inn;
    real stage_outp;
    real stage_outn;
    real tracked_output;
    real held_output;
    real estimate;
    real supply_current;
    int  trial;
    int  first_code;
    int  pending_first_code;
    bit  pending = 1'b0;
    int  second_code;
    int  combined;

    // Diagnostics for the testbench
    real peak_residue = 0.0;
    real peak_output = 0.0;
    int  clipped = 0;

    pitra_model #(
`include "pitra_model_overrides.svh"
    ) stage (
        .VINP(stage_inp), .VINN(stage_inn), .VCM(VCM), .CLK(CLK), .PD(PD), .RST_N(RST_N),
        .VOUTP(stage_outp), .VOUTN(stage_outn), .READY(READY), .SUPPLY_CURRENT(supply_current)
    );

    initial begin
        stage_inp = 0.0;
        stage_inn = 0.0;
        CODE = '0;
        VALID = 1'b0;
    end

    // Track the stage output while CLK is high
    // The stage resets its output after CLK falls, when this no longer
    // tracks, so the value held at the fall is the settled one.
    always @(stage_outp or stage_outn) begin
        if (CLK === 1'b1) tracked_output = stage_outp - stage_outn;
    end

    always @(posedge CLK) tracked_output = stage_outp - stage_outn;

    // Convert at the end of each amplify phase
    always @(negedge CLK) begin

        // Resolve the second SAR on the held stage output
        held_output = tracked_output;
        second_code = 0;
        for (int bit_index = SECOND_BITS - 1; bit_index >= 0; bit_index--) begin
            trial = second_code + (1 << bit_index);
            if (held_output >= (trial - (1 << (SECOND_BITS - 1))) * SECOND_LSB)
                second_code = trial;
        end
        if (held_output >= FULL_SCALE_V / 2 || held_output < -FULL_SCALE_V / 2) clipped++;

        // Combine with the first code of the same sample
        if (pending && READY === 1'b1) begin
            if (held_output > peak_output) peak_output = held_output;
            if (-held_output > peak_output) peak_output = -held_output;
            estimate = (pending_first_code - (1 << (FIRST_BITS - 1)) + 0.5) * FIRST_LSB
                     + (second_code - (1 << (SECOND_BITS - 1)) + 0.5) * SECOND_LSB / DIGITAL_GAIN;
            combined = $rtoi($floor(estimate / CODE_LSB + (1 << (CODE_BITS - 1))));
            if (combined < 0) combined = 0;
            if (combined > (1 << CODE_BITS) - 1) combined = (1 << CODE_BITS) - 1;
            CODE = combined;
            VALID = 1'b1;
        end else begin
            VALID = 1'b0;
        end

        // Sample the converter input
        held_input = VINP - VINN;
        pending = 1'b0;

        // Resolve the first SAR within the sample phase
        first_code = 0;
        for (int bit_index = FIRST_BITS - 1; bit_index >= 0; bit_index--) begin
            #(BIT_TIME_NS);
            trial = first_code + (1 << bit_index);
            if (held_input + FIRST_OFFSET_V >= (trial - (1 << (FIRST_BITS - 1))) * FIRST_LSB)
                first_code = trial;
        end

        // Drive the residue to the stage
        // The residue DAC is ideal and settles at once.
        #(BIT_TIME_NS);
        residue = held_input - (first_code - (1 << (FIRST_BITS - 1)) + 0.5) * FIRST_LSB;
        stage_inp = VCM + residue / 2;
        stage_inn = VCM - residue / 2;
        pending_first_code = first_code;
        pending = 1'b1;
        if (READY === 1'b1) begin
            if (residue > peak_residue) peak_residue = residue;
            if (-residue > peak_residue) peak_residue = -residue;
        end
    end

endmodule
