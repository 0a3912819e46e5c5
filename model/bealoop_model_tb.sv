// Testbench of the loop model, with parameters and input samples from the run's folder
`timescale 1ns / 1ps

module bealoop_model_tb;

`include "model_params.svh"

    localparam real PERIOD_NS = 195.3125;

    logic clk = 1'b1;
    logic pd = 1'b0;
    int cycle = 0;
    int out;
    string samples_file;
    string output_file;
    logic [63:0] samples [0:CYCLES-1];
    real u;
    logic [6:0] d;
    logic valid;
    logic rst;
    real y1;
    real y2;
    int count;

    bealoop_model #(
        .A(A), .OTA_GAIN(OTA_GAIN), .OTA_GBW_HZ(OTA_GBW_HZ), .OTA_SLEW_V_PER_US(OTA_SLEW_V_PER_US),
        .FEEDBACK_FACTOR(FEEDBACK_FACTOR), .SETTLE_TIME_NS(SETTLE_TIME_NS), .UNIT_ERRORS(UNIT_ERRORS),
        .CHARGE_LEVEL_COUNT(CHARGE_LEVEL_COUNT), .CHARGE_LEVELS(CHARGE_LEVELS), .CHARGE_ERRORS(CHARGE_ERRORS),
        .ALPHA(ALPHA), .B(B), .POLE(POLE), .UNIT_ERRORS_B(UNIT_ERRORS_B),
        .G(G), .G_OFFSET_V(G_OFFSET_V),
        .QUANTIZER_FULL_SCALE_V(QUANTIZER_FULL_SCALE_V), .COMPARATOR_OFFSETS_V(COMPARATOR_OFFSETS_V)
    ) dut (.CLK(clk), .PD(pd), .U(u), .D(d), .VALID(valid), .RST(rst), .Y1(y1), .Y2(y2));

    // u[n] as IEEE-754 bits, one a line
    assign u = $bitstoreal(samples[cycle]);

    always #(PERIOD_NS / 2) clk = ~clk;

    initial begin
        if (!$value$plusargs("samples=%s", samples_file) || !$value$plusargs("output=%s", output_file)) begin
            $display("bealoop_model_tb: give +samples=FILE and +output=FILE");
            $fatal(1);
        end
        $readmemh(samples_file, samples);
        out = $fopen(output_file, "w");
        if (out == 0) begin
            $display("bealoop_model_tb: can't write %s", output_file);
            $fatal(1);
        end
        // a rising PD at 1 ns clears the sequencer's flops, as PD does in the macro
        #1 pd = 1'b1;
        #(RELEASE_CYCLE * PERIOD_NS + RELEASE_PHASE_NS - 1) pd = 1'b0;
    end

    // one line a cycle, late in the cycle once D has been decided
    always @(negedge clk) begin
        count = 0;
        for (int unit = 0; unit < 7; unit++)
            count = count + int'(d[unit]);
        $fdisplay(out, "%0d %0d %0d %0d %.17e %.17e", cycle, rst, valid, count, y1, y2);
        if (cycle == CYCLES - 1) begin
            $fclose(out);
            $finish;
        end
    end

    always @(posedge clk)
        cycle <= cycle + 1;

endmodule
