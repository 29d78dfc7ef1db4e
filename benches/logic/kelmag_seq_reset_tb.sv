// Kelmag sequencer reset test

`timescale 1ns / 1ps

module kelmag_seq_reset_tb;

    localparam real PERIOD_NS = 62.5;

    logic               clk = 1'b0;
    logic               clock_on = 1'b0;
    logic               rst_n = 1'bx;
    logic               start = 1'bx;
    logic               len512 = 1'bx;
    logic               test = 1'bx;
    logic               cmp = 1'bx;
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

    int unknowns = 0;
    int checks = 0;

    kelmag_seq sequencer (
        .clk(clk), .rst_n(rst_n), .start(start), .len512(len512), .test(test), .cmp(cmp),
        .int_rst(int_rst), .sel_int(sel_int), .short_d(short_d), .ref_on(ref_on),
        .ref_neg(ref_neg), .inj_on(inj_on), .code(code), .valid(valid),
        .overrange(overrange), .busy(busy)
    );

    always #(PERIOD_NS / 2.0) if (clock_on) clk = ~clk;

    // Count every output port that holds an x or z bit
    task automatic check_known(input string when);
        logic [19:0] outputs;
        string names [20];
        string bad;
        int count;
        outputs = {int_rst, sel_int, short_d, ref_on, ref_neg, inj_on, code, valid, overrange, busy};
        names = '{"int_rst", "sel_int", "short_d", "ref_on", "ref_neg", "inj_on",
                  "code[10]", "code[9]", "code[8]", "code[7]", "code[6]", "code[5]", "code[4]",
                  "code[3]", "code[2]", "code[1]", "code[0]", "valid", "overrange", "busy"};
        bad = "";
        count = 0;
        for (int index = 0; index < 20; index++) begin
            if (outputs[19 - index] === 1'bx || outputs[19 - index] === 1'bz) begin
                count++;
                bad = {bad, " ", names[index]};
            end
        end
        checks++;
        unknowns += count;
        if (count == 0)
            $display("reset: %s, every output known", when);
        else
            $display("reset: FAIL %s, %0d unknown:%s", when, count, bad);
    endtask

    initial begin
        $display("reset: sequencer outputs after reset, checked for x and z");

        // Assert reset with the clock stopped and every input unknown
        #40;
        rst_n = 1'b0;
        #5;
        check_known("reset asserted, clock stopped, inputs unknown");

        // Run the clock in reset with the inputs still unknown
        clock_on = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        check_known("in reset, clock running, inputs unknown");

        // Release reset with the inputs driven low
        #20;
        start = 1'b0;
        len512 = 1'b0;
        test = 1'b0;
        cmp = 1'b0;
        #10;
        rst_n = 1'b1;
        #1;
        check_known("at the release of reset");
        repeat (4) @(posedge clk);
        #1;
        check_known("four clocks after the release");

        // Start a conversion, then reset it in integration
        #10;
        start = 1'b1;
        @(posedge clk);
        #1;
        start = 1'b0;
        repeat (40) @(posedge clk);
        #20;
        rst_n = 1'b0;
        #1;
        check_known("reset asserted in integration");
        #20;
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1;
        check_known("two clocks after the release");

        // Reset again with the inputs unknown mid-conversion
        #10;
        start = 1'b1;
        @(posedge clk);
        #1;
        start = 1'b0;
        repeat (150) @(posedge clk);
        #15;
        start = 1'bx;
        cmp = 1'bx;
        len512 = 1'bx;
        test = 1'bx;
        #5;
        rst_n = 1'b0;
        #1;
        check_known("reset asserted in de-integration, inputs unknown");
        repeat (3) @(posedge clk);
        #1;
        check_known("in reset, inputs unknown");

        $display("reset: %0d checks", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
