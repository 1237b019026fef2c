// Pitra stage model

`timescale 1ns/1ps

module pitra_model #(
`include "pitra_model_parameters.svh"
    ,
    parameter int  HOLD_CYCLES = 8,
    parameter int  SETTLE_CYCLES = 4
) (
    input  real  VINP,
    input  real  VINN,
    input  real  VCM,
    input  logic CLK,
    input  logic PD,
    input  logic RST_N,
    output real  VOUTP,
    output real  VOUTN,
    output logic READY,
    output real  SUPPLY_CURRENT
);

    // Vout = G Vin with G = (Cs / Cf) / (1 + 1 / (A beta))
    localparam real GAIN = CAP_RATIO / (1.0 + LOOP_GAIN_ERROR);

    // End the approach numerically far below any figure of the stage
    localparam real STOP_RESOLUTION_V = 1.0e-6;

    logic pwr_en;
    logic az_hold;
    real  sampled_input;
    real  target;
    real  stop_point;
    real  output_diff;
    real  output_cm;
    real  error;
    bit   stopped;
    int   seed = NOISE_SEED;

    // Wake-up sequencer, the RTL itself
    pitra_sequencer #(.HOLD_CYCLES(HOLD_CYCLES), .SETTLE_CYCLES(SETTLE_CYCLES)) sequencer (
        .CLK(CLK), .PD(PD), .RST_N(RST_N),
        .PWR_EN(pwr_en), .AZ_HOLD(az_hold), .READY(READY)
    );

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1_000_000) / 1.0e6;
    endfunction

    initial begin
        output_diff = 0.0;
        output_cm = 0.0;
        stopped = 1'b1;
    end

    // Sample at the end of phase 1
    // The summing node floats at the early phase, just before CLK rises, so
    // the input held is the one at the rising edge. The output starts from
    // VCM, so it stops the residue short of the target on the near side.
    always @(posedge CLK) begin
        if (pwr_en === 1'b1 && az_hold === 1'b0) begin
            sampled_input = VINP - VINN + SAMPLED_NOISE_RMS_V * gaussian();
            target = GAIN * sampled_input;
            stop_point = target >= 0.0 ? target - DEAD_ZONE_RESIDUE_V : target + DEAD_ZONE_RESIDUE_V;
        end
    end

    // Amplify: slewing, linear approach, stop in the dead zone
    // The output slews at the rate of the main stage-3 pair until it is within
    // the linear range of its stop point, where that pair enters its dead
    // zone. The error then decays with the time constant of the small tap
    // pair until the output holds at the stop point.
    always begin
        @(posedge CLK);
        if (pwr_en === 1'b1 && az_hold === 1'b0) begin
            #(PHASE2_DELAY_NS);
            output_diff = 0.0;
            output_cm = OUTPUT_CM_OFFSET_V;
            stopped = 1'b0;
            while (CLK === 1'b1 && pwr_en === 1'b1 && !stopped) begin
                error = stop_point - output_diff;
                if (error <= STOP_RESOLUTION_V && error >= -STOP_RESOLUTION_V) begin
                    stopped = 1'b1;
                end else if (error > LINEAR_RANGE_V) begin
                    output_diff = output_diff + SLEW_RATE_V_PER_NS * TIME_STEP_NS;
                end else if (error < -LINEAR_RANGE_V) begin
                    output_diff = output_diff - SLEW_RATE_V_PER_NS * TIME_STEP_NS;
                end else begin
                    output_diff = stop_point - error * $exp(-TIME_STEP_NS / TIME_CONSTANT_NS);
                end
                if (!stopped) #(TIME_STEP_NS);
            end
        end
    end

    // Reset the outputs in phase 1
    // The output holds through the falling edge until the reset switch
    // closes, one phase delay later, so a next stage that samples at the
    // edge sees the held value.
    always @(negedge CLK) begin
        #(PHASE2_DELAY_NS);
        if (CLK !== 1'b1) begin
            output_diff = 0.0;
            output_cm = 0.0;
            stopped = 1'b1;
        end
    end

    // Drive the outputs
    // Phase 1 and the auto-zero hold reset both outputs to VCM; power-down
    // clamps them to VSSA. An unknown PWR_EN, before any reset, counts as
    // power-down, because the stage is not known to run.
    always @* begin
        if (pwr_en !== 1'b1) begin
            VOUTP = 0.0;
            VOUTN = 0.0;
            SUPPLY_CURRENT = POWERDOWN_CURRENT_A;
        end else begin
            VOUTP = VCM + output_cm + output_diff / 2.0;
            VOUTN = VCM + output_cm - output_diff / 2.0;
            SUPPLY_CURRENT = SUPPLY_CURRENT_A;
        end
    end

endmodule
