// Self-checking testbench of the wake-up sequencer, for Icarus and Verilator
`timescale 1ns / 1ps

module wake_sequencer_tb;

    localparam realtime HALF_PERIOD = 97.656;
    localparam realtime PERIOD = 2 * HALF_PERIOD;
    localparam int PHASES = 20;

    // Counted in rising CLK edges that see PD low, the first being edge 1. The release has
    // passed both synchroniser flops after edge 2 and reset is held three more cycles, so rst
    // falls on edge 5. The first three codes are latched in the cycles after edges 5, 6 and 7,
    // so VALID rises on edge 8. From PD falling that is rst after 4 periods plus the wait for
    // edge 1, and VALID after 7 periods plus that wait.
    localparam int RESET_EDGES = 5;
    localparam int VALID_EDGES = 8;

    logic clk = 1'b0;
    logic pd = 1'b0;
    logic rst;
    logic valid;

    wake_sequencer dut (.clk(clk), .pd(pd), .rst(rst), .valid(valid));

    always #(HALF_PERIOD) clk = ~clk;

    // reference
    int edges_low = 0;
    bit powered_down = 1'b0;

    always @(posedge clk or posedge pd) begin
        if (pd)
            edges_low <= 0;
        else if (edges_low < VALID_EDGES)
            edges_low <= edges_low + 1;
    end

    always @(posedge pd)
        powered_down = 1'b1;

    wire expected_rst = edges_low < RESET_EDGES;
    wire expected_valid = edges_low >= VALID_EDGES;

    // checker
    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;

    // Outputs before the first PD are not judged, because the flops have no other reset.
    task automatic compare(input string where);
        if (powered_down) begin
            checks++;
            if ($isunknown(rst) || $isunknown(valid))
                unknown_outputs++;
            if (rst !== expected_rst || valid !== expected_valid) begin
                failures++;
                $display("FAIL %s at %0.3f ns: rst %b valid %b, expected %b %b", where, $realtime,
                         rst, valid, expected_rst, expected_valid);
            end
        end
    endtask

    always @(clk) begin
        #1;
        compare("after a CLK edge");
    end

    always @(negedge clk) begin
        #(HALF_PERIOD - 0.5);
        compare("before a rising edge");
    end

    always @(pd) begin
        #0.5;
        compare("after PD");
    end

    // stimulus
    task automatic after_edge(input realtime offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic power_down(input int cycles);
        pd = 1'b1;
        repeat (cycles) @(posedge clk);
    endtask

    task automatic release_at(input realtime offset);
        after_edge(offset);
        pd = 1'b0;
    endtask

    task automatic pulse(input realtime offset, input realtime width);
        after_edge(offset);
        pd = 1'b1;
        #(width);
        pd = 1'b0;
    endtask

    realtime offset;

    initial begin
        // power-up with PD high
        #1 pd = 1'b1;
        repeat (3) @(posedge clk);

        // release across a whole period, then power down during conversion
        release_at(0.01);
        repeat (VALID_EDGES + 2) @(posedge clk);
        #40 power_down(2);
        release_at(1.0);
        repeat (VALID_EDGES + 2) @(posedge clk);
        #40 power_down(2);
        for (int phase = 1; phase < PHASES; phase++) begin
            offset = PERIOD * phase / PHASES;
            release_at(offset);
            repeat (VALID_EDGES + 2) @(posedge clk);
            #(offset) power_down(2);
        end
        release_at(PERIOD - 1.0);
        repeat (VALID_EDGES + 2) @(posedge clk);
        #40 power_down(2);
        release_at(PERIOD - 0.01);
        repeat (VALID_EDGES + 2) @(posedge clk);
        #40 power_down(2);

        // PD asserted after each edge of the sequence, in synchronisation, reset and conversion
        for (int stage = 1; stage <= VALID_EDGES + 1; stage++) begin
            release_at(60.0);
            repeat (stage - 1) @(posedge clk);
            after_edge(20.0);
            power_down(2);
            #30;
        end
        release_at(60.0);
        repeat (VALID_EDGES + 2) @(posedge clk);

        // PD pulses shorter than a cycle, between edges and across a rising edge
        pulse(30.0, 1.0);
        repeat (VALID_EDGES + 1) @(posedge clk);
        pulse(30.0, 20.0);
        repeat (VALID_EDGES + 1) @(posedge clk);
        pulse(30.0, HALF_PERIOD);
        repeat (VALID_EDGES + 1) @(posedge clk);
        pulse(PERIOD - 10.0, 20.0);
        repeat (VALID_EDGES + 1) @(posedge clk);
        pulse(PERIOD - 0.01, 0.02);
        repeat (VALID_EDGES + 1) @(posedge clk);
        pulse(1.5, PERIOD - 3.0);
        repeat (VALID_EDGES + 1) @(posedge clk);

        // short pulses during synchronisation and reset
        for (int stage = 1; stage < RESET_EDGES; stage++) begin
            pulse(50.0, 20.0);
            repeat (stage) @(posedge clk);
        end
        repeat (VALID_EDGES + 1) @(posedge clk);

        $display("wake_sequencer_tb: checks = %0d failures = %0d unknown_outputs = %0d",
                 checks, failures, unknown_outputs);
        if (failures != 0)
            $fatal(1, "wake_sequencer_tb: %0d checks failed", failures);
        $finish;
    end

endmodule
