// Kelmag dual-slope sequencer

module kelmag_seq (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               len512,
    input  logic               test,
    input  logic               cmp,
    output logic               int_rst,
    output logic               sel_int,
    output logic               short_d,
    output logic               ref_on,
    output logic               ref_neg,
    output logic               inj_on,
    output logic signed [10:0] code,
    output logic               valid,
    output logic               overrange,
    output logic               busy
);

    localparam int RESET_CLOCKS = 16;
    localparam int SHORT_CLOCKS = 128;
    localparam int LONG_CLOCKS = 512;
    localparam int TIMEOUT_CLOCKS = 1024;

    typedef enum logic [2:0] {
        IDLE,
        RESET,
        INTEGRATE,
        SIGN,
        DEINTEGRATE
    } phase_t;

    phase_t      phase;
    logic [9:0]  ticks;
    logic        long_window;
    logic        sign_level;
    logic [9:0]  last_integrate_tick;
    logic [10:0] magnitude;

    assign last_integrate_tick = long_window ? 10'(LONG_CLOCKS - 1) : 10'(SHORT_CLOCKS - 1);
    assign magnitude = {1'b0, ticks};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            ticks       <= '0;
            long_window <= 1'b0;
            sign_level  <= 1'b0;
            int_rst     <= 1'b1;
            sel_int     <= 1'b0;
            short_d     <= 1'b1;
            ref_on      <= 1'b0;
            ref_neg     <= 1'b0;
            inj_on      <= 1'b0;
            code        <= '0;
            valid       <= 1'b0;
            overrange   <= 1'b0;
            busy        <= 1'b0;
        end else begin
            case (phase)

                // Latch the options and begin the reset phase
                IDLE: begin
                    if (start) begin
                        phase       <= RESET;
                        ticks       <= '0;
                        long_window <= len512;
                        inj_on      <= test;
                        valid       <= 1'b0;
                        overrange   <= 1'b0;
                        busy        <= 1'b1;
                    end
                end

                // Hold the integrator in reset
                RESET: begin
                    if (ticks == 10'(RESET_CLOCKS - 1)) begin
                        phase   <= INTEGRATE;
                        ticks   <= '0;
                        int_rst <= 1'b0;
                        sel_int <= 1'b1;
                        short_d <= 1'b0;
                    end else begin
                        ticks <= ticks + 1'b1;
                    end
                end

                // Integrate the sensor current
                INTEGRATE: begin
                    if (ticks == last_integrate_tick) begin
                        phase   <= SIGN;
                        sel_int <= 1'b0;
                        short_d <= 1'b1;
                    end else begin
                        ticks <= ticks + 1'b1;
                    end
                end

                // Choose the reference sign
                SIGN: begin
                    phase      <= DEINTEGRATE;
                    ticks      <= '0;
                    sign_level <= cmp;
                    ref_neg    <= ~cmp;
                    ref_on     <= 1'b1;
                end

                // Count until the comparator flips or the timeout
                DEINTEGRATE: begin
                    if (cmp != sign_level) begin
                        phase   <= IDLE;
                        int_rst <= 1'b1;
                        ref_on  <= 1'b0;
                        inj_on  <= 1'b0;
                        code    <= ref_neg ? $signed(magnitude) : -$signed(magnitude);
                        valid   <= 1'b1;
                        busy    <= 1'b0;
                    end else if (ticks == 10'(TIMEOUT_CLOCKS - 1)) begin
                        phase     <= IDLE;
                        int_rst   <= 1'b1;
                        ref_on    <= 1'b0;
                        inj_on    <= 1'b0;
                        code      <= ref_neg ? 11'sd1023 : -11'sd1024;
                        valid     <= 1'b1;
                        overrange <= 1'b1;
                        busy      <= 1'b0;
                    end else begin
                        ticks <= ticks + 1'b1;
                    end
                end

                default: phase <= IDLE;

            endcase
        end
    end

endmodule
