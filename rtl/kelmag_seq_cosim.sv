// Kelmag sequencer for d_cosim

// Keep the precision at 1 ns. The co-simulation shim then accepts the
// sub-nanosecond step-backs that ngspice makes after a rejected time point,
// which at 1 ps precision it reports as time reversals.
`timescale 1ns / 1ns

// Keep one input vector and one output vector, because d_cosim maps bits
// by position, most significant bit first on its port lists.
module kelmag_seq_cosim (
    input  wire [5:0]  digital_in,
    output wire [19:0] digital_out
);

    wire signed [10:0] code;

    kelmag_seq sequencer (
        .clk       (digital_in[5]),
        .rst_n     (digital_in[4]),
        .start     (digital_in[3]),
        .len512    (digital_in[2]),
        .test      (digital_in[1]),
        .cmp       (digital_in[0]),
        .int_rst   (digital_out[19]),
        .sel_int   (digital_out[18]),
        .short_d   (digital_out[17]),
        .ref_on    (digital_out[16]),
        .ref_neg   (digital_out[15]),
        .inj_on    (digital_out[14]),
        .valid     (digital_out[13]),
        .busy      (digital_out[12]),
        .overrange (digital_out[11]),
        .code      (code)
    );

    assign digital_out[10:0] = code;

endmodule
