// Kelmag model conversions

`timescale 1ns / 1ps

module model_tb;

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

    // 16 MHz clock
    always #31.25 clk = ~clk;

    // Convert each field of the list
    initial begin
        string  path;
        string  line;
        integer stream;
        integer number;
        integer clocks;
        integer injector;
        real    field;
        if (!$value$plusargs("fields=%s", path))
            $fatal(1, "model_tb: no +fields=FILE");
        if (!$value$plusargs("clocks=%d", clocks))
            clocks = 128;
        if (clocks != 128 && clocks != 512)
            $fatal(1, "model_tb: +clocks=%0d, not 128 or 512", clocks);
        if (!$value$plusargs("test=%d", injector))
            injector = 0;
        stream = $fopen(path, "r");
        if (stream == 0)
            $fatal(1, "model_tb: cannot open %s", path);

        // Release the reset away from the clock edges
        #100 rst_n = 1'b1;
        number = 0;
        while ($fgets(line, stream) > 0) begin
            if ($sscanf(line, "%f", field) != 1)
                continue;
            number = number + 1;
            model.field_mt = field;
            len512 = (clocks == 512);
            test = (injector != 0);

            // Start on one rising edge and wait for the result
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            @(posedge valid);
            @(negedge clk);
            $display("conversion %0d field %f clocks %0d code %0d overrange %0d", number, field, clocks, code, overrange);
        end
        $fclose(stream);
        $display("model_tb: %0d conversions", number);
        $finish;
    end

    // Stop a conversion that never ends
    initial begin
        #10ms;
        $fatal(1, "model_tb: time-out at %t", $realtime);
    end

endmodule
