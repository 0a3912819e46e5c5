// Thermometer DAC of seven units, each with its own relative error; D[i] selects unit i.
module model_feedback_dac #(
    parameter logic [7*64-1:0] UNIT_ERRORS = '0
) (
    input  logic [6:0] d,
    output real        v
);

    function automatic real unit_error(int unit);
        return $bitstoreal(UNIT_ERRORS[unit*64 +: 64]);
    endfunction

    function automatic real level(logic [6:0] bits);
        real sum;
        sum = 0.0;
        for (int unit = 0; unit < 7; unit++)
            sum = sum + (bits[unit] ? 1.0 : -1.0) * (1.0 + unit_error(unit));
        return sum / 7.0;
    endfunction

    assign v = level(d);

endmodule
