// Two-stage converter on a coherent sine

`timescale 1ns/1ps

module sndr_bench #(
    // record
    parameter int  SAMPLES = 4096,
    parameter int  SIGNAL_CYCLES = 1031,
    parameter real BACKOFF_DB = 0.5,
    parameter real VDD = 1.2,

    // converter
    parameter real DIGITAL_GAIN = 8.0,
    parameter real FIRST_OFFSET_V = 0.0,

    // stage
`include "pitra_model_parameters.svh"
);

    localparam real HALF_PERIOD = 12.5;
    localparam real FULL_SCALE = 1.0;
    localparam real PI = 3.14159265358979;

    real         vinp;
    real         vinn;
    real         vcm;
    real         amplitude;
    logic        clk;
    logic        pd;
    logic        rst_n;
    logic        ready;
    logic        valid;
    logic [12:0] code;
    int          sample_index = 0;
    int          recorded = 0;
    int          codes_file;
    string       codes_path;

    pipeline_sar #(
        .DIGITAL_GAIN(DIGITAL_GAIN), .FIRST_OFFSET_V(FIRST_OFFSET_V),
`include "pitra_model_overrides.svh"
    ) dut (
        .VINP(vinp), .VINN(vinn), .VCM(vcm), .CLK(clk), .PD(pd), .RST_N(rst_n),
        .CODE(code), .VALID(valid), .READY(ready)
    );

    // Set the input for the next sampling edge
    // The converter samples at CLK falling, so the sine is evaluated at
    // the index of that edge and held over the whole cycle.
    task automatic set_input();
        real difference;
        difference = amplitude * $sin(2.0 * PI * SIGNAL_CYCLES * sample_index / SAMPLES);
        vinp = vcm + difference / 2;
        vinn = vcm - difference / 2;
    endtask

    initial begin
        if (!$value$plusargs("codes=%s", codes_path)) codes_path = "sndr_codes.txt";
        amplitude = FULL_SCALE / 2 * $pow(10.0, -BACKOFF_DB / 20.0);
        vcm = VDD / 2;
        vinp = vcm;
        vinn = vcm;
        clk = 1'b0;
        pd = 1'bx;
        rst_n = 1'bx;

        // Reset, then wake up at 40 MS/s
        // The reset is asserted after time 0, where a flip-flop would miss it.
        #1 pd = 1'b1;
        rst_n = 1'b0;
        #30 rst_n = 1'b1;
        #20 pd = 1'b0;
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0) begin
            $display("sndr_bench: can't open %s", codes_path);
            $fatal(1);
        end

        // Clock the converter until the record is full
        // The sine runs from the first cycle, and a code appears one cycle
        // after its sample, once READY is high.
        while (recorded < SAMPLES) begin
            clk = 1'b1;
            set_input();
            #(HALF_PERIOD) clk = 1'b0;
            sample_index++;
            #0.1;
            if (valid === 1'b1) begin
                if (recorded == 0) $display("sndr_bench: READY at %.1f ns", $realtime);
                if ($isunknown(code)) begin
                    $display("sndr_bench: unknown code at %.1f ns", $realtime);
                    $fatal(1);
                end
                $fdisplay(codes_file, "%0d", code);
                recorded++;
                if (recorded % 1024 == 0) $display("sndr_bench: %0d codes", recorded);
            end else if (recorded > 0 || sample_index > 100) begin
                $display("sndr_bench: no valid code at %.1f ns", $realtime);
                $fatal(1);
            end
            #(HALF_PERIOD - 0.1);
        end
        $fclose(codes_file);

        $display("sndr_bench: %0d codes in %s", recorded, codes_path);
        $display("sndr_bench: peak residue %.3f mV", 1e3 * dut.peak_residue);
        $display("sndr_bench: peak stage output %.4f V", dut.peak_output);
        $display("sndr_bench: second SAR clipped %0d times", dut.clipped);
        $finish;
    end

endmodule
