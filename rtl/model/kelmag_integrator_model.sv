// Kelmag integrator, real-number model

`timescale 1ns / 1ps

module kelmag_integrator_model (
    input  logic reset,
    input  logic drain_on,
    input  logic steer_on,
    input  real  drain_ua,
    input  real  ref_ua,
    input  real  cap_pf,
    input  real  loss_pct,
    input  real  leak_ns,
    input  real  swing_pos_v,
    input  real  swing_neg_v,
    input  real  lag_ns,
    input  real  open_step_mv,
    input  real  close_step_mv,
    output real  vout_v,
    output real  slope_v_per_ns,
    output real  updated_ns
);

    // Keep the leak fixed over at most one step
    localparam real STEP_NS = 10.0;

    real  state_v;
    logic held_reset;
    logic held_drain_on;
    logic held_steer_on;
    real  held_drain_ua;
    real  held_ref_ua;

    // Capacitor current, counted as the drain difference current
    function automatic real capacitor_ua(input real level_v);
        real signal_v;
        real current;
        signal_v = -level_v;
        current = held_ref_ua;
        if (held_drain_on === 1'b1)
            current = current + held_drain_ua * (1.0 - 0.01 * loss_pct);
        if (held_steer_on === 1'b1 && held_drain_on === 1'b1)
            current = current - 1.0e-3 * leak_ns * signal_v;
        return current;
    endfunction

    // Output slope, zero where the OTA has left its linear range
    function automatic real state_slope(input real level_v);
        real slope;
        if (held_reset === 1'b1)
            return 0.0;
        slope = -1.0e-3 * capacitor_ua(level_v) / cap_pf;
        if (level_v >= swing_pos_v && slope > 0.0)
            slope = 0.0;
        if (level_v <= -swing_neg_v && slope < 0.0)
            slope = 0.0;
        return slope;
    endfunction

    // Integrate from the last update to now with the held inputs
    task automatic advance;
        real step;
        real now_ns;
        now_ns = $realtime;
        while (updated_ns < now_ns) begin
            step = now_ns - updated_ns;
            if (step > STEP_NS)
                step = STEP_NS;
            state_v = state_v + state_slope(state_v) * step;
            if (state_v > swing_pos_v)
                state_v = swing_pos_v;
            if (state_v < -swing_neg_v)
                state_v = -swing_neg_v;
            updated_ns = updated_ns + step;
        end
        updated_ns = now_ns;
    endtask

    // Show the output, which trails the charge by the OTA's lag
    task automatic publish;
        slope_v_per_ns = state_slope(state_v);
        vout_v = state_v - lag_ns * slope_v_per_ns;
    endtask

    initial begin
        state_v = 0.0;
        updated_ns = 0.0;
        held_reset = 1'b1;
        held_drain_on = 1'b0;
        held_steer_on = 1'b0;
        held_drain_ua = 0.0;
        held_ref_ua = 0.0;
        vout_v = 0.0;
        slope_v_per_ns = 0.0;
    end

    // Take each input change after integrating up to it
    // The switches' charge steps the output when the reset releases and when
    // the drain short closes again, and the zero-field run measures both steps.
    always @(reset or drain_on or steer_on or drain_ua or ref_ua) begin
        advance();
        if (held_reset === 1'b1 && reset === 1'b0)
            state_v = 1.0e-3 * open_step_mv;
        if (held_drain_on === 1'b1 && drain_on === 1'b0)
            state_v = state_v + 1.0e-3 * close_step_mv;
        held_reset = reset;
        held_drain_on = drain_on;
        held_steer_on = steer_on;
        held_drain_ua = drain_ua;
        held_ref_ua = ref_ua;
        if (held_reset === 1'b1)
            state_v = 0.0;
        publish();
    end

    // Step the leak along the ramp
    always #(STEP_NS) begin
        advance();
        publish();
    end

endmodule
