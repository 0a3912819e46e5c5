// Wake-up sequencer. While pd is high every flop is cleared, so rst is high and valid low.
// The release of pd is synchronised to clk in two flops, after which rst is held for three
// more cycles; valid rises three cycles after rst falls, when the third code since the
// release has been latched.
module wake_sequencer (
    input  logic clk,
    input  logic pd,
    output logic rst,
    output logic valid
);

    logic [1:0] sync;
    logic [2:0] count;
    (* keep *) logic rst_q;
    (* keep *) logic valid_q;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            sync    <= '0;
            count   <= '0;
            rst_q   <= 1'b1;
            valid_q <= 1'b0;
        end else begin
            sync <= {sync[0], 1'b1};
            if (sync[1] && count != 3'd5)
                count <= count + 3'd1;
            rst_q   <= !(sync[1] && count >= 3'd2);
            valid_q <= sync[1] && count >= 3'd5;
        end
    end

    // Output buffers are inserted between these and the ports.
    assign rst   = rst_q;
    assign valid = valid_q;

endmodule
