// First integrator. The seven units sample u in p1 and switch to the references by D in p2, so
// their errors weigh both the input and the DAC. The OTA's finite gain leaks y1 and scales the
// step, and the step then settles in the time left, slewing first when it is larger than the
// OTA's linear range (slew rate times tau).
module model_active_integrator #(
    parameter real A = 0.3,
    parameter real OTA_GAIN = 1.0e30,
    parameter real OTA_GBW_HZ = 1.0e30,
    parameter real OTA_SLEW_V_PER_US = 1.0e30,
    parameter real FEEDBACK_FACTOR = 0.7,
    parameter real SETTLE_TIME_NS = 87.0,
    parameter logic [7*64-1:0] UNIT_ERRORS = '0,
    parameter int CHARGE_LEVEL_COUNT = 1,
    parameter logic [8*64-1:0] CHARGE_LEVELS = '0,
    parameter logic [8*8*64-1:0] CHARGE_ERRORS = '0
) (
    input  logic       clk,
    input  logic       rst,
    input  real        u,
    input  logic [6:0] d,
    output real        y1
);

    localparam real FULL_SCALE_V = 0.8;
    localparam real PI = 3.14159265358979323846;

    // finite gain, from the charge at the summing node with parasitic Ci/beta - Ci - Cs
    localparam real CLOSED_GAIN = 1.0 / (1.0 + 1.0 / (OTA_GAIN * FEEDBACK_FACTOR));
    localparam real LEAK = (1.0 + (1.0 / FEEDBACK_FACTOR - A) / OTA_GAIN) * CLOSED_GAIN;

    // settling, in full-scale units and ns
    localparam real TAU_NS = 1.0e9 / (2.0 * PI * OTA_GBW_HZ * FEEDBACK_FACTOR);
    localparam real SLEW_FS_PER_NS = OTA_SLEW_V_PER_US * 1.0e-3 / FULL_SCALE_V;
    localparam real LINEAR_RANGE = SLEW_FS_PER_NS * TAU_NS;

    real v;
    real step;
    real target;

    model_feedback_dac #(.UNIT_ERRORS(UNIT_ERRORS)) dac (.d(d), .v(v));

    function automatic real input_weight();
        real sum;
        sum = 0.0;
        for (int unit = 0; unit < 7; unit++)
            sum = sum + 1.0 + $bitstoreal(UNIT_ERRORS[unit*64 +: 64]);
        return sum / 7.0;
    endfunction

    function automatic real charge_level(int index);
        return $bitstoreal(CHARGE_LEVELS[index*64 +: 64]);
    endfunction

    function automatic real charge_at(int index, int count);
        return $bitstoreal(CHARGE_ERRORS[(index*8 + count)*64 +: 64]);
    endfunction

    // Piecewise linear in the input level, extended past the outer levels along the end segments.
    function automatic real charge_error(real level, logic [6:0] bits);
        int count;
        int low;
        real x0, x1;
        count = 0;
        for (int unit = 0; unit < 7; unit++)
            count = count + int'(bits[unit]);
        if (CHARGE_LEVEL_COUNT < 2)
            return charge_at(0, count);
        low = 0;
        while (low < CHARGE_LEVEL_COUNT - 2 && level > charge_level(low + 1))
            low = low + 1;
        x0 = charge_level(low);
        x1 = charge_level(low + 1);
        return charge_at(low, count) + (level - x0) * (charge_at(low + 1, count) - charge_at(low, count)) / (x1 - x0);
    endfunction

    // Residual of a step after SETTLE_TIME_NS: slewing, then exponential from the linear range.
    function automatic real residual(real change);
        real size, slewing;
        size = change < 0.0 ? -change : change;
        if (size <= LINEAR_RANGE)
            return change * $exp(-SETTLE_TIME_NS / TAU_NS);
        slewing = size / SLEW_FS_PER_NS - TAU_NS;
        if (slewing >= SETTLE_TIME_NS)
            return change - (change < 0.0 ? -1.0 : 1.0) * SLEW_FS_PER_NS * SETTLE_TIME_NS;
        return (change < 0.0 ? -1.0 : 1.0) * LINEAR_RANGE * $exp(-(SETTLE_TIME_NS - slewing) / TAU_NS);
    endfunction

    // y1[n+1] = y1[n] + a (u[n] - v[n]), with the errors above
    assign step = A * (input_weight() * u - v) + charge_error(u, d);
    assign target = LEAK * y1 + CLOSED_GAIN * step;

    initial y1 = 0.0;

    always @(posedge clk)
        y1 <= rst ? 0.0 : target - residual(target - y1);

endmodule
