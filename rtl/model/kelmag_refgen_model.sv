// Kelmag reference and injector, real-number model

`timescale 1ns / 1ps

module kelmag_refgen_model (
    input  logic ref_on,
    input  logic ref_neg,
    input  logic inj_on,
    input  real  ref_pos_ua,
    input  real  ref_neg_ua,
    input  real  inj_ua,
    output real  ref_ua,
    output real  inj_out_ua
);

    // Steer the reference to the integrator or dump it
    always @* begin
        if (ref_on !== 1'b1)
            ref_ua = 0.0;
        else if (ref_neg === 1'b1)
            ref_ua = -ref_neg_ua;
        else
            ref_ua = ref_pos_ua;
    end

    // Add the current of +25 mT on the drains
    always @* inj_out_ua = (inj_on === 1'b1) ? inj_ua : 0.0;

endmodule
