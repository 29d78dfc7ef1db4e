// Kelmag channel, real-number model

`timescale 1ns / 1ps

module kelmag_model (
    input  logic clk,
    input  logic int_rst,
    input  logic sel_int,
    input  logic short_d,
    input  logic ref_on,
    input  logic ref_neg,
    input  logic inj_on,
    output logic cmp
);

    // Field at the sensor, set by the testbench
    real field_mt = 0.0;

    // Parameters of the tt corner, replaced from +params=FILE
    real tail_ua = 39.97;
    real ref_pos_ua = 0.3228;
    real ref_neg_ua = 0.3228;
    real inj_ua = 0.1614;
    real cap_pf = 24.86;
    real loss_pct = 0.339;
    real leak_ns = 0.249;
    real swing_pos_v = 1.63;
    real swing_neg_v = 1.63;
    real ota_lag_ns = 1.75;
    real open_step_mv = -0.69;
    real close_step_mv = -0.006;
    real cmp_offset_mv = 0.0;
    real cmp_lag_ns = 4.34;
    real cmp_delay_ns = 0.52;
    real int_rst_rise_ns = 0.06;
    real int_rst_fall_ns = 0.09;
    real sel_int_rise_ns = 1.25;
    real sel_int_fall_ns = 6.82;
    real short_rise_ns = 0.29;
    real short_fall_ns = 5.10;
    real ref_on_rise_ns = 1.45;
    real ref_on_fall_ns = 1.33;
    real inj_rise_ns = 2.65;
    real inj_fall_ns = 2.81;

    // Read one parameter line
    task automatic set_parameter(input string name, input real value, input string origin);
        if (name == "tail_ua") tail_ua = value;
        else if (name == "ref_pos_ua") ref_pos_ua = value;
        else if (name == "ref_neg_ua") ref_neg_ua = value;
        else if (name == "inj_ua") inj_ua = value;
        else if (name == "cap_pf") cap_pf = value;
        else if (name == "loss_pct") loss_pct = value;
        else if (name == "leak_ns") leak_ns = value;
        else if (name == "swing_pos_v") swing_pos_v = value;
        else if (name == "swing_neg_v") swing_neg_v = value;
        else if (name == "ota_lag_ns") ota_lag_ns = value;
        else if (name == "open_step_mv") open_step_mv = value;
        else if (name == "close_step_mv") close_step_mv = value;
        else if (name == "cmp_offset_mv") cmp_offset_mv = value;
        else if (name == "cmp_lag_ns") cmp_lag_ns = value;
        else if (name == "cmp_delay_ns") cmp_delay_ns = value;
        else if (name == "int_rst_rise_ns") int_rst_rise_ns = value;
        else if (name == "int_rst_fall_ns") int_rst_fall_ns = value;
        else if (name == "sel_int_rise_ns") sel_int_rise_ns = value;
        else if (name == "sel_int_fall_ns") sel_int_fall_ns = value;
        else if (name == "short_rise_ns") short_rise_ns = value;
        else if (name == "short_fall_ns") short_fall_ns = value;
        else if (name == "ref_on_rise_ns") ref_on_rise_ns = value;
        else if (name == "ref_on_fall_ns") ref_on_fall_ns = value;
        else if (name == "inj_rise_ns") inj_rise_ns = value;
        else if (name == "inj_fall_ns") inj_fall_ns = value;
        else $fatal(1, "kelmag_model: %s: unknown parameter %s", origin, name);
    endtask

    // Load the parameter file at time zero
    initial begin
        string path;
        string line;
        string name;
        string extra;
        real   value;
        integer stream;
        integer number;
        integer fields;
        if ($value$plusargs("params=%s", path)) begin
            stream = $fopen(path, "r");
            if (stream == 0)
                $fatal(1, "kelmag_model: cannot open parameter file %s", path);
            number = 0;
            while ($fgets(line, stream) > 0) begin
                number = number + 1;
                name = "";
                extra = "";
                fields = $sscanf(line, "%s %f %s", name, value, extra);
                if (fields <= 0 || name.len() == 0 || name[0] == "#")
                    continue;
                if (fields != 2)
                    $fatal(1, "kelmag_model: %s:%0d: expected a name and a number, got %s", path, number, line);
                set_parameter(name, value, $sformatf("%s:%0d", path, number));
            end
            $fclose(stream);
            $display("kelmag_model: parameters from %s", path);
        end else begin
            $display("kelmag_model: tt parameters, no +params file");
        end
    end

    // Switch delays of each control
    logic int_rst_core;
    logic sel_int_core;
    logic short_core;
    logic ref_on_core;
    logic ref_neg_core;
    logic inj_core;

    kelmag_switch_model int_rst_switch (.control(int_rst), .rise_ns(int_rst_rise_ns), .fall_ns(int_rst_fall_ns), .switched(int_rst_core));
    kelmag_switch_model sel_int_switch (.control(sel_int), .rise_ns(sel_int_rise_ns), .fall_ns(sel_int_fall_ns), .switched(sel_int_core));
    kelmag_switch_model short_switch (.control(short_d), .rise_ns(short_rise_ns), .fall_ns(short_fall_ns), .switched(short_core));
    kelmag_switch_model ref_on_switch (.control(ref_on), .rise_ns(ref_on_rise_ns), .fall_ns(ref_on_fall_ns), .switched(ref_on_core));

    // Delay the sign select as the reference's own turn-on
    // ref_neg drives the same unit gates as ref_on in refgen, so it takes the
    // turn-on delay that the switch run measures for ref_on.
    kelmag_switch_model ref_neg_switch (.control(ref_neg), .rise_ns(ref_on_rise_ns), .fall_ns(ref_on_rise_ns), .switched(ref_neg_core));

    kelmag_switch_model inj_switch (.control(inj_on), .rise_ns(inj_rise_ns), .fall_ns(inj_fall_ns), .switched(inj_core));

    // Drain difference current of the halves and the injector
    real sensor_ua;
    real ref_ua;
    real inj_out_ua;
    real drain_ua;

    kelmag_sensor_model sensor (.field_mt(field_mt), .tail_ua(tail_ua), .drain_ua(sensor_ua));

    kelmag_refgen_model refgen (
        .ref_on(ref_on_core), .ref_neg(ref_neg_core), .inj_on(inj_core),
        .ref_pos_ua(ref_pos_ua), .ref_neg_ua(ref_neg_ua), .inj_ua(inj_ua),
        .ref_ua(ref_ua), .inj_out_ua(inj_out_ua)
    );

    always @* drain_ua = sensor_ua + inj_out_ua;

    // Integrate while the drain short is open
    logic drain_on;
    real  vout_v;
    real  slope_v_per_ns;
    real  updated_ns;

    always @* drain_on = (short_core === 1'b0);

    kelmag_integrator_model integrator (
        .reset(int_rst_core), .drain_on(drain_on), .steer_on(sel_int_core),
        .drain_ua(drain_ua), .ref_ua(ref_ua),
        .cap_pf(cap_pf), .loss_pct(loss_pct), .leak_ns(leak_ns),
        .swing_pos_v(swing_pos_v), .swing_neg_v(swing_neg_v), .lag_ns(ota_lag_ns),
        .open_step_mv(open_step_mv), .close_step_mv(close_step_mv),
        .vout_v(vout_v), .slope_v_per_ns(slope_v_per_ns), .updated_ns(updated_ns)
    );

    // Decide on the falling clock edge
    kelmag_comparator_model comparator (
        .clk(clk), .int_rst(int_rst_core), .sel_int(sel_int_core),
        .vout_v(vout_v), .slope_v_per_ns(slope_v_per_ns), .updated_ns(updated_ns),
        .offset_mv(cmp_offset_mv), .lag_ns(cmp_lag_ns), .delay_ns(cmp_delay_ns),
        .cmp(cmp)
    );

endmodule
