// Kelmag sequencer self-checking testbench

`timescale 1ns / 1ps

module kelmag_seq_tb;

    localparam real PERIOD_NS = 62.5;
    localparam real COUNTS_PER_MT_128 = 2.56;
    localparam real TEST_FIELD_MT = 25.0;
    localparam int RESET_CLOCKS = 16;
    localparam int TIMEOUT_CLOCKS = 1024;

    // Allow for rounding and the model's delays, which move a code by under a
    // count, and for its loss and reference ratio, which scale it by up to 2%.
    localparam real TOLERANCE_COUNTS = 1.0;
    localparam real TOLERANCE_SHARE = 0.02;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               start = 1'b0;
    logic               len512 = 1'b0;
    logic               test = 1'b0;
    logic               cmp;
    logic               int_rst;
    logic               sel_int;
    logic               short_d;
    logic               ref_on;
    logic               ref_neg;
    logic               inj_on;
    logic signed [10:0] code;
    logic               valid;
    logic               overrange;
    logic               busy;

    int failures = 0;
    int cases = 0;

    kelmag_seq sequencer (
        .clk(clk), .rst_n(rst_n), .start(start), .len512(len512), .test(test), .cmp(cmp),
        .int_rst(int_rst), .sel_int(sel_int), .short_d(short_d), .ref_on(ref_on),
        .ref_neg(ref_neg), .inj_on(inj_on), .code(code), .valid(valid),
        .overrange(overrange), .busy(busy)
    );

    kelmag_model model (
        .clk(clk), .int_rst(int_rst), .sel_int(sel_int), .short_d(short_d),
        .ref_on(ref_on), .ref_neg(ref_neg), .inj_on(inj_on), .cmp(cmp)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Stop a hung run
    initial begin
        #20ms;
        $display("FAIL timeout: the testbench did not finish in 20 ms");
        $display("failures = %0d", failures + 1);
        $finish;
    end

    // Count a miss and say what it was
    task automatic fail(input string what);
        failures++;
        $display("  FAIL %s", what);
    endtask

    task automatic expect_int(input string what, input int got, input int want);
        if (got != want)
            fail($sformatf("%s: got %0d, expected %0d", what, got, want));
    endtask

    task automatic expect_bit(input string what, input logic got, input logic want);
        if (got !== want)
            fail($sformatf("%s: got %b, expected %b", what, got, want));
    endtask

    function automatic real ideal_code(input real field_mt, input bit long, input bit test_mode);
        real clocks;
        clocks = long ? 512.0 : 128.0;
        return COUNTS_PER_MT_128 * (clocks / 128.0) * (field_mt + (test_mode ? TEST_FIELD_MT : 0.0));
    endfunction

    // Check every output against its idle value
    // ref_neg keeps the last sign in idle, so only a reset sets its value
    task automatic expect_idle(input string when, input logic signed [10:0] held_code, input logic held_valid,
                               input logic held_overrange, input bit from_reset = 1'b0);
        if (from_reset)
            expect_bit({when, ", ref_neg"}, ref_neg, 1'b0);
        expect_bit({when, ", int_rst"}, int_rst, 1'b1);
        expect_bit({when, ", sel_int"}, sel_int, 1'b0);
        expect_bit({when, ", short_d"}, short_d, 1'b1);
        expect_bit({when, ", ref_on"}, ref_on, 1'b0);
        expect_bit({when, ", inj_on"}, inj_on, 1'b0);
        expect_bit({when, ", busy"}, busy, 1'b0);
        expect_bit({when, ", valid"}, valid, held_valid);
        expect_bit({when, ", overrange"}, overrange, held_overrange);
        expect_int({when, ", code"}, code, held_code);
    endtask

    // Convert one field and check the sequence clock by clock
    // The conversion starts on the next rising edge, or on the edge right
    // after the one that ended the last conversion when back_to_back is set.
    // A start pulse is given while busy at each of busy_starts (clocks after
    // the start edge), with the other length and test mode, and must change nothing.
    task automatic convert(input string name, input real field_mt, input bit long, input bit test_mode,
                           input bit expect_overrange, input bit back_to_back = 1'b0,
                           input int busy_start_1 = -1, input int busy_start_2 = -1);
        int clocks;
        int edge_count;
        int end_edge;
        int int_rst_fall;
        int sel_rise;
        int sel_fall;
        int short_fall;
        int short_rise;
        int ref_rise;
        int toggles_sel;
        int toggles_short;
        int toggles_ref;
        int toggles_int_rst;
        int magnitude;
        logic signed [10:0] old_code;
        logic last_int_rst;
        logic last_sel;
        logic last_short;
        logic last_ref;
        logic last_ref_neg;
        real ideal;
        real tolerance;
        string label;

        cases++;
        clocks = long ? 512 : 128;
        label = $sformatf("case %0d %s", cases, name);
        old_code = code;
        model.field_mt = field_mt;

        // Raise start for one rising edge
        if (!back_to_back)
            @(posedge clk);
        #10;
        len512 = long;
        test = test_mode;
        start = 1'b1;
        @(posedge clk);
        #1;
        start = 1'b0;
        expect_bit({label, ", busy after the start edge"}, busy, 1'b1);
        expect_bit({label, ", valid after the start edge"}, valid, 1'b0);
        expect_bit({label, ", overrange after the start edge"}, overrange, 1'b0);
        expect_bit({label, ", inj_on after the start edge"}, inj_on, test_mode);
        expect_bit({label, ", int_rst in reset"}, int_rst, 1'b1);

        // Follow the controls until valid
        end_edge = -1;
        int_rst_fall = -1;
        sel_rise = -1;
        sel_fall = -1;
        short_fall = -1;
        short_rise = -1;
        ref_rise = -1;
        toggles_sel = 0;
        toggles_short = 0;
        toggles_ref = 0;
        toggles_int_rst = 0;
        last_int_rst = int_rst;
        last_sel = sel_int;
        last_short = short_d;
        last_ref = ref_on;
        last_ref_neg = ref_neg;
        for (edge_count = 1; edge_count <= RESET_CLOCKS + clocks + TIMEOUT_CLOCKS + 8 && end_edge < 0; edge_count++) begin
            if (edge_count == busy_start_1 || edge_count == busy_start_2) begin
                #10;
                len512 = !long;
                test = !test_mode;
                start = 1'b1;
            end
            @(posedge clk);
            #1;
            start = 1'b0;
            if (int_rst !== last_int_rst) begin
                toggles_int_rst++;
                if (int_rst === 1'b0) int_rst_fall = edge_count;
            end
            if (sel_int !== last_sel) begin
                toggles_sel++;
                if (sel_int === 1'b1) sel_rise = edge_count; else sel_fall = edge_count;
            end
            if (short_d !== last_short) begin
                toggles_short++;
                if (short_d === 1'b0) short_fall = edge_count; else short_rise = edge_count;
            end
            if (ref_on !== last_ref) begin
                toggles_ref++;
                if (ref_on === 1'b1) ref_rise = edge_count;
            end
            if (valid === 1'b1) begin
                end_edge = edge_count;
            end else begin
                if (busy !== 1'b1)
                    fail($sformatf("%s: busy fell at clock %0d without valid", label, edge_count));
                if (code !== old_code)
                    fail($sformatf("%s: code changed to %0d at clock %0d before valid", label, code, edge_count));
                if (inj_on !== test_mode)
                    fail($sformatf("%s: inj_on %b at clock %0d", label, inj_on, edge_count));
                if (ref_on === 1'b1 && ref_neg !== last_ref_neg && last_ref === 1'b1)
                    fail($sformatf("%s: ref_neg changed during de-integration at clock %0d", label, edge_count));
                last_ref_neg = ref_neg;
            end
            last_int_rst = int_rst;
            last_sel = sel_int;
            last_short = short_d;
            last_ref = ref_on;
        end
        if (end_edge < 0) begin
            fail($sformatf("%s: no valid within %0d clocks", label, edge_count - 1));
            return;
        end

        // Check the phase edges against the start edge
        expect_int({label, ", integrator reset released at clock"}, int_rst_fall, RESET_CLOCKS);
        expect_int({label, ", sel_int closed at clock"}, sel_rise, RESET_CLOCKS);
        expect_int({label, ", short_d opened at clock"}, short_fall, RESET_CLOCKS);
        expect_int({label, ", sel_int opened at clock"}, sel_fall, RESET_CLOCKS + clocks);
        expect_int({label, ", short_d closed at clock"}, short_rise, RESET_CLOCKS + clocks);
        expect_int({label, ", reference on at clock"}, ref_rise, RESET_CLOCKS + clocks + 1);
        expect_int({label, ", int_rst edges"}, toggles_int_rst, 2);
        expect_int({label, ", sel_int edges"}, toggles_sel, 2);
        expect_int({label, ", short_d edges"}, toggles_short, 2);
        expect_int({label, ", ref_on edges"}, toggles_ref, 2);
        expect_idle({label, ", after valid"}, code, 1'b1, overrange);

        // Check the code, its sign and the de-integration length
        magnitude = code < 0 ? -code : code;
        if (expect_overrange) begin
            expect_bit({label, ", overrange"}, overrange, 1'b1);
            expect_int({label, ", saturated code"}, code, field_mt > 0.0 ? 1023 : -1024);
            expect_int({label, ", valid at clock"}, end_edge, RESET_CLOCKS + clocks + 1 + TIMEOUT_CLOCKS);
            $display("%s: %0.1f mT, %0d clocks, test %b, code %0d, overrange %b",
                     label, field_mt, clocks, test_mode, code, overrange);
        end else begin
            ideal = ideal_code(field_mt, long, test_mode);
            tolerance = TOLERANCE_COUNTS + TOLERANCE_SHARE * (ideal < 0.0 ? -ideal : ideal);
            expect_bit({label, ", overrange"}, overrange, 1'b0);
            if (code < ideal - tolerance || code > ideal + tolerance)
                fail($sformatf("%s: code %0d, ideal %0.2f within %0.2f", label, code, ideal, tolerance));
            if (code > 0 && last_ref_neg !== 1'b1)
                fail($sformatf("%s: positive code with ref_neg low", label));
            if (code < 0 && last_ref_neg !== 1'b0)
                fail($sformatf("%s: negative code with ref_neg high", label));
            expect_int({label, ", valid at clock"}, end_edge, RESET_CLOCKS + clocks + 2 + magnitude);
            $display("%s: %0.1f mT, %0d clocks, test %b, code %0d, ideal %0.2f within %0.2f",
                     label, field_mt, clocks, test_mode, code, ideal, tolerance);
        end
    endtask

    // Hold idle for a few clocks with start low
    task automatic stay_idle(input string name, input int count);
        logic signed [10:0] held_code;
        logic held_overrange;
        held_code = code;
        held_overrange = overrange;
        repeat (count) begin
            @(posedge clk);
            #1;
            expect_idle({name, ", idle"}, held_code, 1'b1, held_overrange);
        end
    endtask

    // Reset at a given clock of a conversion, away from the clock edge
    task automatic reset_during(input string name, input real field_mt, input bit long, input int at_clock);
        cases++;
        model.field_mt = field_mt;
        @(posedge clk);
        #10;
        len512 = long;
        test = 1'b1;
        start = 1'b1;
        @(posedge clk);
        #1;
        start = 1'b0;
        repeat (at_clock - 1) @(posedge clk);
        #20;
        rst_n = 1'b0;
        #1;
        expect_idle($sformatf("case %0d %s, at reset", cases, name), 11'sd0, 1'b0, 1'b0, 1'b1);
        repeat (2) @(posedge clk);
        #1;
        expect_idle($sformatf("case %0d %s, in reset", cases, name), 11'sd0, 1'b0, 1'b0, 1'b1);
        #20;
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1;
        expect_idle($sformatf("case %0d %s, after reset", cases, name), 11'sd0, 1'b0, 1'b0, 1'b1);
        $display("case %0d %s: reset at clock %0d of a %0d-clock conversion, outputs idle",
                 cases, name, at_clock, long ? 512 : 128);
    endtask

    initial begin
        $display("logic: sequencer with the real-number model, %0.1f ns clock", PERIOD_NS);

        // Leave reset
        #100;
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        expect_idle("after power-up reset", 11'sd0, 1'b0, 1'b0, 1'b1);

        // Fields at 128 clocks
        convert("zero field", 0.0, 1'b0, 1'b0, 1'b0);
        convert("positive", 25.0, 1'b0, 1'b0, 1'b0);
        convert("negative", -25.0, 1'b0, 1'b0, 1'b0);
        convert("full scale", 50.0, 1'b0, 1'b0, 1'b0);
        convert("negative full scale", -50.0, 1'b0, 1'b0, 1'b0);
        convert("small positive", 3.3, 1'b0, 1'b0, 1'b0);
        convert("small negative", -7.9, 1'b0, 1'b0, 1'b0);
        stay_idle("after 128-clock conversions", 4);

        // Fields at 512 clocks
        convert("positive", 25.0, 1'b1, 1'b0, 1'b0);
        convert("negative", -25.0, 1'b1, 1'b0, 1'b0);
        convert("full scale", 50.0, 1'b1, 1'b0, 1'b0);
        convert("negative full scale", -50.0, 1'b1, 1'b0, 1'b0);
        convert("linear range", 80.0, 1'b1, 1'b0, 1'b0);
        convert("negative linear range", -80.0, 1'b1, 1'b0, 1'b0);
        convert("near timeout", 95.0, 1'b1, 1'b0, 1'b0);
        convert("near zero", 0.1, 1'b1, 1'b0, 1'b0);

        // Test mode adds +25 mT
        convert("test mode", 0.0, 1'b0, 1'b1, 1'b0);
        convert("test mode", 0.0, 1'b1, 1'b1, 1'b0);
        convert("test mode against -25 mT", -25.0, 1'b0, 1'b1, 1'b0);
        convert("test mode at +10 mT", 10.0, 1'b0, 1'b1, 1'b0);

        // Timeout of both signs
        convert("overrange", 105.0, 1'b1, 1'b0, 1'b1);
        stay_idle("after overrange", 3);
        convert("negative overrange", -105.0, 1'b1, 1'b0, 1'b1);
        convert("overrange in test mode", 90.0, 1'b1, 1'b1, 1'b1);

        // Start while busy, in reset, integration and de-integration
        convert("start while busy", 20.0, 1'b0, 1'b0, 1'b0, 1'b0, 5, 60);
        convert("start while busy", -20.0, 1'b0, 1'b1, 1'b0, 1'b0, 16, 150);
        convert("start while busy", 30.0, 1'b1, 1'b0, 1'b0, 1'b0, 528, 600);
        stay_idle("after starts while busy", 3);

        // Back to back, with the length changed between conversions
        convert("back to back", 25.0, 1'b0, 1'b0, 1'b0);
        convert("back to back, longer", 25.0, 1'b1, 1'b0, 1'b0, 1'b1);
        convert("back to back, shorter", -40.0, 1'b0, 1'b0, 1'b0, 1'b1);
        convert("back to back, after overrange", -105.0, 1'b1, 1'b0, 1'b1, 1'b1);
        convert("back to back, test mode", 5.0, 1'b0, 1'b1, 1'b0, 1'b1);

        // Reset in mid-conversion, then a clean conversion
        reset_during("reset in integration", 25.0, 1'b0, 60);
        convert("after reset in integration", 25.0, 1'b0, 1'b0, 1'b0);
        reset_during("reset in de-integration", 60.0, 1'b1, 560);
        convert("after reset in de-integration", -60.0, 1'b1, 1'b0, 1'b0);
        reset_during("reset before integration", 10.0, 1'b0, 16);
        convert("after reset before integration", 10.0, 1'b0, 1'b0, 1'b0);

        $display("logic: %0d cases run", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
