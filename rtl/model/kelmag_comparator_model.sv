// Kelmag comparator, real-number model

`timescale 1ns / 1ps

module kelmag_comparator_model (
    input  logic clk,
    input  logic int_rst,
    input  logic sel_int,
    input  real  vout_v,
    input  real  slope_v_per_ns,
    input  real  updated_ns,
    input  real  offset_mv,
    input  real  lag_ns,
    input  real  delay_ns,
    output logic cmp
);

    real  seen_v;
    logic decision;

    initial cmp = 1'b0;

    // Latch on the falling edge of the gated clock
    // The preamplifier's lag moves the sampling instant earlier, so the
    // integrator output is extrapolated back from its last update.
    always @(negedge clk) begin
        if (int_rst === 1'b0 && sel_int === 1'b0) begin
            seen_v = vout_v + slope_v_per_ns * ($realtime - lag_ns - updated_ns);
            decision = seen_v > 1.0e-3 * offset_mv;
            cmp <= #(delay_ns) decision;
        end
    end

endmodule
