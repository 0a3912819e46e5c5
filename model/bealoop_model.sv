// Real-number model of the modulator, one cycle of the loop a CLK period. The sequencer is the
// RTL itself, so RST holds both integrators at zero and VALID rises exactly as in the macro.
// In cycle n the strobe decides D from y2[n], and the rising edge that ends the cycle moves
// y1 and y2 to their values of cycle n+1.
module bealoop_model #(
    parameter real A = 0.3,
    parameter real OTA_GAIN = 1.0e30,
    parameter real OTA_GBW_HZ = 1.0e30,
    parameter real OTA_SLEW_V_PER_US = 1.0e30,
    parameter real FEEDBACK_FACTOR = 0.7,
    parameter real SETTLE_TIME_NS = 87.0,
    parameter logic [7*64-1:0] UNIT_ERRORS = '0,
    parameter int CHARGE_LEVEL_COUNT = 1,
    parameter logic [8*64-1:0] CHARGE_LEVELS = '0,
    parameter logic [8*8*64-1:0] CHARGE_ERRORS = '0,
    parameter real ALPHA = 0.18,
    parameter real B = 0.6,
    parameter real POLE = 1.0,
    parameter logic [7*64-1:0] UNIT_ERRORS_B = '0,
    parameter real G = 9.3,
    parameter real G_OFFSET_V = 0.0,
    parameter real QUANTIZER_FULL_SCALE_V = 0.4,
    parameter logic [7*64-1:0] COMPARATOR_OFFSETS_V = '0
) (
    input  logic       CLK,
    input  logic       PD,
    input  real        U,
    output logic [6:0] D,
    output logic       VALID,
    output logic       RST,
    output real        Y1,
    output real        Y2
);

    real g_out;

    wake_sequencer sequencer (.clk(CLK), .pd(PD), .rst(RST), .valid(VALID));

    model_active_integrator #(
        .A(A), .OTA_GAIN(OTA_GAIN), .OTA_GBW_HZ(OTA_GBW_HZ), .OTA_SLEW_V_PER_US(OTA_SLEW_V_PER_US),
        .FEEDBACK_FACTOR(FEEDBACK_FACTOR), .SETTLE_TIME_NS(SETTLE_TIME_NS), .UNIT_ERRORS(UNIT_ERRORS),
        .CHARGE_LEVEL_COUNT(CHARGE_LEVEL_COUNT), .CHARGE_LEVELS(CHARGE_LEVELS), .CHARGE_ERRORS(CHARGE_ERRORS)
    ) integrator1 (.clk(CLK), .rst(RST), .u(U), .d(D), .y1(Y1));

    model_passive_integrator #(
        .ALPHA(ALPHA), .B(B), .POLE(POLE), .UNIT_ERRORS_B(UNIT_ERRORS_B)
    ) integrator2 (.clk(CLK), .rst(RST), .y1(Y1), .d(D), .y2(Y2));

    model_gain_stage #(.G(G), .OFFSET_V(G_OFFSET_V)) gain (.y2(Y2), .out_v(g_out));

    model_quantizer #(
        .FULL_SCALE_V(QUANTIZER_FULL_SCALE_V), .OFFSETS_V(COMPARATOR_OFFSETS_V)
    ) quantizer (.in_v(g_out), .d(D));

endmodule
