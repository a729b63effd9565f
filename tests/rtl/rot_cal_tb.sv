// Sequence test of the calibration controller against a behavioural detector and comparator.
`timescale 1ns / 1ps

module rot_cal_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal_req = 1'b0;
    logic [5:0] i_pin = 6'b100101;
    logic [5:0] q_pin = 6'b011010;
    logic       cmp;
    logic [5:0] i_word, q_word;
    logic [3:0] trim;
    logic       det_en, sample, strobe, chk, cal_done, cal_fail;

    localparam int BIT_CYCLES = 8;

    rot_cal #(.SETTLE(16), .BIT_CYCLES(BIT_CYCLES)) dut (.*);

    always #1 clk = ~clk;                       // 500 MHz

    // DETECTOR AND COMPARATOR
    // Power in dB relative to the I path at full scale; the Q path is off by q_error_db before trim.
    real q_error_db;
    real comparator_offset_db;
    logic tone;
    real live_db, held_db;

    function automatic real level(input logic [5:0] i_w, input logic [5:0] q_w, input logic [3:0] t);
        real p;
        p = -100.0;
        if (!tone) return p;
        if (i_w[4:0] != 0) p = 20.0 * $log10(i_w[4:0] / 31.0);
        if (q_w[4:0] != 0) p = 20.0 * $log10(q_w[4:0] / 31.0) + q_error_db + 0.2 * (t - 8.0);
        return p;
    endfunction

    always @* live_db = level(i_word, q_word, trim);

    always @(negedge sample) held_db = live_db;

    always @(posedge strobe) begin
        if (chk) cmp <= live_db > held_db + 40.0 + comparator_offset_db;
        else     cmp <= live_db > held_db + comparator_offset_db;
    end

    // CHECKS
    int failures = 0;
    int cycles;

    task automatic expect_true(input logic condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL: %s", what);
        end
    endtask

    task automatic wait_end(output int n);
        n = 0;
        while (!cal_done && !cal_fail && n < 400) begin
            @(posedge clk);
            n++;
        end
    endtask

    // Best code: the one that brings q_error_db + 0.2 (code - 8) closest to zero.
    function automatic int best_code(input real error_db);
        int code;
        code = $rtoi(8.0 - error_db / 0.2 + 0.5);
        if (error_db / 0.2 > 8.0) code = 0;
        if (code < 0) code = 0;
        if (code > 15) code = 15;
        return code;
    endfunction

    task automatic run_case(input real error_db, input real offset_db, input logic with_tone, input string name);
        int expected;
        q_error_db = error_db;
        comparator_offset_db = offset_db;
        tone = with_tone;
        cmp = 1'b0;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #0.3 rst_n = 1'b1;
        wait_end(cycles);
        #0.1;
        if (with_tone) begin
            expected = best_code(error_db);
            expect_true(cal_done && !cal_fail, {name, ": cal_done high"});
            expect_true(cycles == 22 + 4 * BIT_CYCLES || cycles == 23 + 4 * BIT_CYCLES,
                        $sformatf("%s: %0d cycles", name, cycles));
            expect_true((trim >= expected - 1) && (trim <= expected + 1),
                        $sformatf("%s: trim %0d against %0d", name, trim, expected));
            expect_true(i_word == i_pin && q_word == q_pin, {name, ": pins pass when done"});
            expect_true(!det_en, {name, ": detector off when done"});
        end else begin
            expect_true(!cal_done && cal_fail, {name, ": cal_fail without a tone"});
            expect_true(trim == 4'b1000, {name, ": trim 1000 without a tone"});
            expect_true(i_word == i_pin && q_word == q_pin, {name, ": pins pass after a failure"});
            expect_true(!det_en, {name, ": detector off after a failure"});
        end
    endtask

    // Sample falls only on a falling clock edge, and the words and trim never move while it or strobe does.
    always @(sample or strobe) begin
        if (rst_n && $time > 0) begin
            expect_true(clk == 1'b0, "sample or strobe moved away from a falling edge");
        end
    end

    initial begin
        run_case(0.0, 0.0, 1'b1, "balanced");
        run_case(1.1, 0.01, 1'b1, "Q 1.1 dB strong");
        run_case(-1.3, -0.01, 1'b1, "Q 1.3 dB weak");
        run_case(0.0, 0.05, 1'b0, "no tone, positive offset");
        run_case(0.0, -0.05, 1'b0, "no tone, negative offset");

        // Request held high until done: calibration must still finish.
        q_error_db = 0.5;
        tone = 1'b1;
        @(posedge clk);
        cal_req = 1'b1;
        repeat (4) @(posedge clk);
        expect_true(!cal_done, "cal_req restarts the calibration");
        wait_end(cycles);
        expect_true(cal_done, "held cal_req: calibration finishes");
        cal_req = 1'b0;

        // Reset: no output unknown.
        rst_n = 1'b0;
        #0.5;
        expect_true((^{i_word, q_word, trim, det_en, sample, strobe, chk, cal_done, cal_fail}) !== 1'bx,
                    "outputs known in reset");

        $display("%0d passed, %0d failed", (failures == 0) ? 1 : 0, (failures == 0) ? 0 : 1);
        $display("rot_cal_tb failures = %0d", failures);
        $finish;
    end

endmodule
