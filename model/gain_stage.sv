// G, from y2 in full-scale units to volts at the comparator inputs.
module model_gain_stage #(
    parameter real G = 9.3,
    parameter real OFFSET_V = 0.0
) (
    input  real y2,
    output real out_v
);

    localparam real FULL_SCALE_V = 0.8;

    assign out_v = G * (FULL_SCALE_V * y2 + OFFSET_V);

endmodule
