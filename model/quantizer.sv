// Seven comparators on the ladder taps, D0 on the lowest, each with its own threshold offset.
module model_quantizer #(
    parameter real FULL_SCALE_V = 0.4,
    parameter logic [7*64-1:0] OFFSETS_V = '0
) (
    input  real        in_v,
    output logic [6:0] d
);

    function automatic real threshold(int index);
        return (2.0 * index - 6.0) / 7.0 * FULL_SCALE_V + $bitstoreal(OFFSETS_V[index*64 +: 64]);
    endfunction

    always_comb
        for (int index = 0; index < 7; index++)
            d[index] = in_v > threshold(index);

endmodule
