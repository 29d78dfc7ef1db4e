// Kelmag switch delay, real-number model

`timescale 1ns / 1ps

module kelmag_switch_model (
    input  logic control,
    input  real  rise_ns,
    input  real  fall_ns,
    output logic switched
);

    // Delay each edge of the control by its own time
    always @(control) begin
        if (control === 1'b1)
            switched <= #(rise_ns) control;
        else
            switched <= #(fall_ns) control;
    end

endmodule
