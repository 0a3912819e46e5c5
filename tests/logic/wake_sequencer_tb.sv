// Self-checking testbench of the wake-up sequencer
`timescale 1ns / 1ps

module wake_sequencer_tb;

    localparam real PERIOD = 195.3125;

    logic clk = 1'b0;
    logic pd;
    logic rst;
    logic valid;
    int passed = 0;
    int failed = 0;

    wake_sequencer dut (.clk(clk), .pd(pd), .rst(rst), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input string what, input logic got, input logic expected);
        if (got === expected) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0.1f ns: got %b, expected %b", what, $realtime, got, expected);
        end
    endtask

    // Release pd at the given offset from a rising edge, then follow rst and valid edge by edge.
    task automatic release_at(input real offset, input int cycles);
        int edge_index;
        @(posedge clk);
        if (offset < 0) begin
            #(PERIOD + offset);
        end else begin
            #(offset);
        end
        check("rst under pd", rst, 1'b1);
        check("valid under pd", valid, 1'b0);
        pd = 1'b0;
        #0.1;
        check("rst just after release", rst, 1'b1);
        check("valid just after release", valid, 1'b0);

        // the first rising edge that samples pd low is index 0
        for (edge_index = 0; edge_index < cycles; edge_index++) begin
            @(posedge clk);
            #1;
            check($sformatf("rst after edge %0d", edge_index), rst, edge_index < 4);
            check($sformatf("valid after edge %0d", edge_index), valid, edge_index >= 7);
            #(PERIOD / 2);
            check($sformatf("rst mid-cycle %0d", edge_index), rst, edge_index < 4);
            check($sformatf("valid mid-cycle %0d", edge_index), valid, edge_index >= 7);
        end
    endtask

    // pd starts unknown so that raising it is a posedge, as at power-up
    initial begin
        pd = 1'b1;
        #1;
        check("rst at start", rst, 1'b1);
        check("valid at start", valid, 1'b0);
        repeat (3) @(posedge clk);

        // release just after an edge, then power down while valid
        release_at(1.0, 12);
        #7 pd = 1'b1;
        #0.5;
        check("rst on pd", rst, 1'b1);
        check("valid on pd", valid, 1'b0);
        repeat (2) @(posedge clk);

        // release just before an edge
        release_at(-1.0, 10);
        pd = 1'b1;
        #0.5;
        check("rst on pd", rst, 1'b1);
        repeat (2) @(posedge clk);

        // release mid-cycle, then power down again during the reset hold
        release_at(50.0, 3);
        #3 pd = 1'b1;
        #0.5;
        check("rst on pd during hold", rst, 1'b1);
        check("valid on pd during hold", valid, 1'b0);
        repeat (2) @(posedge clk);
        release_at(150.0, 9);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "wake_sequencer_tb: %0d checks failed", failed);
        $finish;
    end

endmodule
