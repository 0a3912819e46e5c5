// Passive second integrator with its pole at the trim code in use, and its own DAC-B units.
module model_passive_integrator #(
    parameter real ALPHA = 0.18,
    parameter real B = 0.6,
    parameter real POLE = 1.0,
    parameter logic [7*64-1:0] UNIT_ERRORS_B = '0
) (
    input  logic       clk,
    input  logic       rst,
    input  real        y1,
    input  logic [6:0] d,
    output real        y2
);

    real v_b;

    model_feedback_dac #(.UNIT_ERRORS(UNIT_ERRORS_B)) dac_b (.d(d), .v(v_b));

    initial y2 = 0.0;

    // y2[n+1] = pole y2[n] + alpha (y1[n] - b v[n])
    always @(posedge clk)
        y2 <= rst ? 0.0 : POLE * y2 + ALPHA * (y1 - B * v_b);

endmodule
