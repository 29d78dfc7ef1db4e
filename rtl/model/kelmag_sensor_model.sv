// Kelmag MAGFET halves, real-number model

`timescale 1ns / 1ps

module kelmag_sensor_model (
    input  real field_mt,
    input  real tail_ua,
    output real drain_ua
);

    // Lorentz share of the tail current per tesla
    localparam real SENSITIVITY_PER_T = 0.162;

    always @* drain_ua = SENSITIVITY_PER_T * tail_ua * field_mt * 1.0e-3;

endmodule
