// Pitra model on the settle bench's steps

`timescale 1ns/1ps

module model_step #(
`include "pitra_model_parameters.svh"
    ,
    parameter real VDD = 1.2
);

    localparam real FULL_SCALE = 0.0625;
    localparam real HALF_PERIOD = 12.5;

    real  vinp;
    real  vinn;
    real  vcm;
    real  voutp;
    real  voutn;
    real  supply_current;
    logic clk;
    logic pd;
    logic rst_n;
    logic ready;
    int   held = 0;

    pitra_model #(
`include "pitra_model_overrides.svh"
    ) dut (
        .VINP(vinp), .VINN(vinn), .VCM(vcm), .CLK(clk), .PD(pd), .RST_N(rst_n),
        .VOUTP(voutp), .VOUTN(voutn), .READY(ready), .SUPPLY_CURRENT(supply_current)
    );

    task automatic set_input(input real difference);
        vinp = vcm + difference / 2;
        vinn = vcm - difference / 2;
    endtask

    // One amplify phase of the given length, then a sample phase
    task automatic cycle(input real amplify, input real next_input, input bit print_settled);
        clk = 1'b1;
        #(amplify - 1.0);
        if (print_settled) begin
            $display("settled %0d: %.6f", held, voutp - voutn);
            held++;
        end
        #1.0 clk = 1'b0;
        #1.1 set_input(next_input);
        #(HALF_PERIOD - 1.1);
    endtask

    initial begin
        vcm = VDD / 2;
        set_input(0.0);
        clk = 1'b0;
        pd = 1'bx;
        rst_n = 1'bx;

        // Reset, then wake up at 40 MS/s
        // The reset is asserted after time 0, where a flip-flop would miss it.
        #1 pd = 1'b1;
        rst_n = 1'b0;
        #30 rst_n = 1'b1;
        #20 pd = 1'b0;
        while (ready !== 1'b1) begin
            #(HALF_PERIOD) clk = ~clk;
        end
        if (clk) #(HALF_PERIOD) clk = 1'b0;
        $display("model_step: READY at %.1f ns, supply current %.1f uA", $realtime, supply_current * 1e6);

        // Replay the settle bench from its first sample phase
        // -FS, then +FS and -FS held 40 ns, then -FS/4, then +FS/4 and -FS/4 held
        #1.0 set_input(-FULL_SCALE);
        #(HALF_PERIOD - 1.0);
        cycle(HALF_PERIOD, FULL_SCALE, 1'b0);
        cycle(40.0, -FULL_SCALE, 1'b1);
        cycle(40.0, -FULL_SCALE / 4, 1'b1);
        cycle(HALF_PERIOD, FULL_SCALE / 4, 1'b0);
        cycle(40.0, -FULL_SCALE / 4, 1'b1);
        cycle(40.0, 0.0, 1'b1);
        $display("model_step: %0d held phases", held);
        $finish;
    end

endmodule
