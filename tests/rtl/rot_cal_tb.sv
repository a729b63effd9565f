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
    logic       det_en, sample, strobe, chk, rng, rchk, cal_done, cal_fail;

    localparam int SETTLE = 16;
    localparam int BIT_CYCLES = 8;
    localparam int CAL_CYCLES = SETTLE + 12 + 4 * BIT_CYCLES;
    localparam int FAIL_CYCLES = SETTLE + 8;
    localparam logic [5:0] WORD_FULL = 6'b011111;

    rot_cal #(.SETTLE(SETTLE), .BIT_CYCLES(BIT_CYCLES)) dut (.*);

    always #1 clk = ~clk;                       // 500 MHz

    // DETECTOR AND COMPARATOR
    // Power in dB relative to the I path at full scale with a 0 dB tone; the Q path is off by q_error_db before
    // trim. Without a tone or a word the detector sits at the floor of the quad that rng selects, and the two
    // floors differ as the quads' no-signal outputs do.
    localparam real FLOOR_DB = -100.0;
    localparam real HALF_TAP_FLOOR_DB = -103.0;

    real q_error_db;
    real comparator_offset_db;
    real tone_db = 0.0;
    real range_threshold_db = 60.0;            // above the held zero, with rchk high
    real noise_db[$];                          // one draw per decision, none once empty
    real noise;
    logic tone;
    real live_db, held_db;
    logic held_rng;

    function automatic real level(input logic [5:0] i_w, input logic [5:0] q_w, input logic [3:0] t,
                                  input logic quad);
        real p;
        p = quad ? HALF_TAP_FLOOR_DB : FLOOR_DB;
        if (!tone) return p;
        if (i_w[4:0] != 0) p = tone_db + 20.0 * $log10(i_w[4:0] / 31.0);
        if (q_w[4:0] != 0) p = tone_db + 20.0 * $log10(q_w[4:0] / 31.0) + q_error_db + 0.2 * (t - 8.0);
        return p;
    endfunction

    always @* live_db = level(i_word, q_word, trim, rng);

    always @(negedge sample) begin
        held_db = live_db;
        held_rng = rng;
    end

    always @(posedge strobe) begin
        noise = (noise_db.size() > 0) ? noise_db.pop_front() : 0.0;
        if (rchk)     cmp <= live_db > held_db + range_threshold_db + comparator_offset_db + noise;
        else if (chk) cmp <= live_db > held_db + 40.0 + comparator_offset_db + noise;
        else          cmp <= live_db > held_db + comparator_offset_db + noise;
    end

    always @(chk or rchk) begin
        if (rst_n) expect_true(!(chk === 1'b1 && rchk === 1'b1), "chk and rchk high together");
    end

    // CHECKS
    typedef enum {FAILS, RANGE_LOW, RANGE_HIGH} outcome_t;

    int failures = 0;
    int cycles;

    task automatic expect_true(input logic condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL: %s", what);
        end
    endtask

    // Counted from the rising edge after which the calibration ends, so done is never read in the edge's own step.
    task automatic wait_end(output int n);
        n = 0;
        while (!cal_done && !cal_fail && n < 400) begin
            @(posedge clk);
            #0.1;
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

    // SEQUENCE MONITOR
    // Every cycle is sorted by the controls half a cycle after its rising edge. The zero words before the first rchk
    // cycle are the settle and the first zero hold, and the rchk cycles before the second zero hold are the range
    // step.
    int first_zero_cycles, range_cycles, second_zero_cycles, check_cycles, hold_cycles, search_cycles;
    int rng_low_before_range, rng_high_after_range, rng_after_range_cycles;
    int chk_pulses, rchk_pulses, check_strobes, range_strobes, holds;
    logic range_decision;

    // Waits for the words of the settle step after a request, then starts the counts afresh.
    task automatic wait_restart();
        cycles = 0;
        do begin
            @(posedge clk);
            #0.2;
            cycles++;
        end while (!(i_word == 6'd0 && q_word == 6'd0) && cycles < 10);
        clear_counts();
    endtask

    task automatic clear_counts();
        first_zero_cycles = 0;
        range_cycles = 0;
        second_zero_cycles = 0;
        check_cycles = 0;
        hold_cycles = 0;
        search_cycles = 0;
        rng_low_before_range = 0;
        rng_high_after_range = 0;
        rng_after_range_cycles = 0;
        chk_pulses = 0;
        rchk_pulses = 0;
        check_strobes = 0;
        range_strobes = 0;
        holds = 0;
        range_decision = 1'bx;
    endtask

    always @(posedge clk) begin
        #0.5;
        if (rst_n) begin
            if (cal_done || cal_fail) begin
                expect_true(!rng && !chk && !rchk, "rng, chk and rchk low when done or failed");
            end else if (range_cycles == 0 && !rchk) begin
                expect_true(i_word == 6'd0 && q_word == 6'd0, "zero words in settle and the first zero hold");
                expect_true(!chk, "chk low in settle and the first zero hold");
                first_zero_cycles++;
                if (!rng) rng_low_before_range++;
            end else if (second_zero_cycles == 0 && rchk) begin
                expect_true(i_word == WORD_FULL && q_word == 6'd0, "I-only words in the range step");
                expect_true(!chk, "chk low in the range step");
                range_cycles++;
                if (!rng) rng_low_before_range++;
            end else begin
                expect_true(!rchk, "rchk low after the range step");
                if (second_zero_cycles == 0) range_decision = rng;
                rng_after_range_cycles++;
                if (rng) rng_high_after_range++;
                if (i_word == 6'd0 && q_word == 6'd0) begin
                    expect_true(!chk && check_cycles == 0, "chk low in the second zero hold, before the check");
                    second_zero_cycles++;
                end else if (chk) begin
                    expect_true(i_word == WORD_FULL && q_word == 6'd0, "I-only words in the signal check");
                    check_cycles++;
                end else if (i_word == WORD_FULL && q_word == 6'd0) begin
                    hold_cycles++;
                end else if (i_word == 6'd0 && q_word == WORD_FULL) begin
                    search_cycles++;
                end else begin
                    expect_true(1'b0, $sformatf("words %b %b outside the sequence", i_word, q_word));
                end
            end
        end
    end

    always @(posedge chk) chk_pulses++;

    always @(posedge rchk) rchk_pulses++;

    always @(negedge sample) if (rst_n) holds++;

    always @(posedge strobe) begin
        expect_true(rng === held_rng, "strobe against a level held on the other quad");
        if (range_cycles > 0 && second_zero_cycles == 0) begin
            range_strobes++;
            expect_true(clk == 1'b0 && range_cycles == 2 && rng,
                        "range strobe on the falling edge of its second cycle, with rng high");
            expect_true(rchk && !chk, "range strobe with rchk high and chk low");
        end else if (check_cycles > 0 && hold_cycles == 0) begin
            check_strobes++;
            expect_true(clk == 1'b0 && check_cycles == 2 && rng === range_decision,
                        "check strobe on the falling edge of its second cycle, with rng at the range decision");
            expect_true(chk && !rchk, "check strobe with chk high and rchk low");
        end else begin
            expect_true(!chk && !rchk, "search strobe with chk and rchk low");
        end
    end

    // Sample falls only on a falling clock edge, and the words and trim never move while it or strobe does.
    always @(sample or strobe) begin
        if (rst_n && $time > 0) begin
            expect_true(clk == 1'b0, "sample or strobe moved away from a falling edge");
        end
    end

    // CASES
    task automatic start_run(input real error_db, input real offset_db, input logic with_tone);
        q_error_db = error_db;
        comparator_offset_db = offset_db;
        tone = with_tone;
        cmp = 1'b0;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #0.3 rst_n = 1'b1;
        clear_counts();
    endtask

    task automatic finish_run(input outcome_t outcome, input string name);
        int expected;
        expected = best_code(q_error_db);
        wait_end(cycles);
        #0.1;
        expect_true(!rng && !chk && !rchk, {name, ": rng, chk and rchk low at the end"});
        repeat (2) @(posedge clk);
        #0.6;
        expect_true(first_zero_cycles == SETTLE + 2 && rng_low_before_range == 0,
                    $sformatf("%s: %0d settle and first zero hold cycles, rng low in %0d of them and the range step",
                              name, first_zero_cycles, rng_low_before_range));
        expect_true(range_cycles == 2 && range_strobes == 1,
                    $sformatf("%s: %0d range cycles, %0d range strobes", name, range_cycles, range_strobes));
        expect_true(second_zero_cycles == 2, $sformatf("%s: %0d second zero hold cycles", name, second_zero_cycles));
        expect_true(rchk_pulses == 1 && chk_pulses == 1,
                    $sformatf("%s: %0d rchk and %0d chk pulses", name, rchk_pulses, chk_pulses));
        expect_true(check_cycles == 2 && check_strobes == 1,
                    $sformatf("%s: %0d check cycles, %0d check strobes", name, check_cycles, check_strobes));
        expect_true(range_decision === (outcome == RANGE_HIGH),
                    $sformatf("%s: range decided %b", name, range_decision));
        if (outcome == RANGE_HIGH) begin
            expect_true(rng_high_after_range == rng_after_range_cycles,
                        $sformatf("%s: rng high in %0d of the %0d cycles after the range step", name,
                                  rng_high_after_range, rng_after_range_cycles));
        end else begin
            expect_true(rng_high_after_range == 0,
                        $sformatf("%s: rng high in %0d of the %0d cycles after the range step", name,
                                  rng_high_after_range, rng_after_range_cycles));
        end
        if (outcome != FAILS) begin
            expect_true(cal_done && !cal_fail, {name, ": cal_done high"});
            expect_true(cycles == CAL_CYCLES, $sformatf("%s: %0d cycles", name, cycles));
            expect_true((trim >= expected - 1) && (trim <= expected + 1),
                        $sformatf("%s: trim %0d against %0d", name, trim, expected));
            expect_true(i_word == i_pin && q_word == q_pin, {name, ": pins pass when done"});
            expect_true(!det_en, {name, ": detector off when done"});
            expect_true(hold_cycles == 4 && search_cycles == 4 * BIT_CYCLES,
                        $sformatf("%s: %0d hold and %0d search cycles", name, hold_cycles, search_cycles));
            expect_true(holds == 4, $sformatf("%s: %0d held levels (two zero holds, two holds of I)", name, holds));
        end else begin
            expect_true(!cal_done && cal_fail, {name, ": cal_fail after the signal check"});
            expect_true(cycles == FAIL_CYCLES, $sformatf("%s: %0d cycles to the failure", name, cycles));
            expect_true(trim == 4'b1000, {name, ": trim 1000 after a failure"});
            expect_true(i_word == i_pin && q_word == q_pin, {name, ": pins pass after a failure"});
            expect_true(!det_en, {name, ": detector off after a failure"});
            expect_true(hold_cycles == 0 && search_cycles == 0, {name, ": no hold or search after a failure"});
            expect_true(holds == 2, $sformatf("%s: %0d held levels", name, holds));
        end
    endtask

    task automatic run_case(input real error_db, input real offset_db, input logic with_tone,
                            input outcome_t outcome, input string name);
        start_run(error_db, offset_db, with_tone);
        finish_run(outcome, name);
    endtask

    initial begin
        // Strong tone, 100 dB above the floor
        run_case(0.0, 0.0, 1'b1, RANGE_HIGH, "balanced");
        run_case(1.1, 0.01, 1'b1, RANGE_HIGH, "Q 1.1 dB strong");
        run_case(-1.3, -0.01, 1'b1, RANGE_HIGH, "Q 1.3 dB weak");
        run_case(0.0, 0.05, 1'b0, FAILS, "no tone, positive offset");
        run_case(0.0, -0.05, 1'b0, FAILS, "no tone, negative offset");

        // Weak tone, between the check and range thresholds
        tone_db = -50.0;
        run_case(0.0, 0.0, 1'b1, RANGE_LOW, "weak tone, balanced");
        run_case(1.1, 0.01, 1'b1, RANGE_LOW, "weak tone, Q 1.1 dB strong");
        run_case(-1.3, -0.01, 1'b1, RANGE_LOW, "weak tone, Q 1.3 dB weak");
        range_threshold_db = 45.0;
        run_case(-0.7, 0.0, 1'b1, RANGE_HIGH, "weak tone, range threshold 45 dB");

        // Tone 0.5 dB above the range threshold on the half-tap quad, with 1 dB of noise against the check. The
        // check must keep its own threshold in the high range, or this tone fails after passing the range step.
        tone_db = -52.5;
        range_threshold_db = 50.0;
        noise_db = '{0.0, 1.0};
        run_case(0.0, 0.0, 1'b1, RANGE_HIGH, "tone just above the range threshold, noisy check");
        expect_true(noise_db.size() == 0, "noisy check: both noise draws used");
        range_threshold_db = 60.0;

        // Tone below the check threshold
        tone_db = -70.0;
        run_case(0.0, 0.0, 1'b1, FAILS, "tone 30 dB above the floor");
        tone_db = 0.0;

        // Request held high until done: calibration must still finish.
        q_error_db = 0.5;
        tone = 1'b1;
        @(posedge clk);
        cal_req = 1'b1;
        wait_restart();
        expect_true(!cal_done && !cal_fail, "cal_req restarts the calibration");
        finish_run(RANGE_HIGH, "held cal_req");
        expect_true(cal_done, "held cal_req: calibration finishes");
        cal_req = 1'b0;

        // Restart by cal_req in the search with rng low, then the same weak tone
        tone_db = -50.0;
        start_run(0.5, 0.0, 1'b1);
        repeat (SETTLE + 12 + BIT_CYCLES) @(posedge clk);
        #0.5;
        expect_true(!rng && q_word == WORD_FULL, "cal_req restart: rng low in the search before it");
        cal_req = 1'b1;
        wait_restart();
        expect_true(rng && dut.range_reg, "cal_req restart: rng and its register high at once");
        finish_run(RANGE_LOW, "cal_req restart");
        cal_req = 1'b0;

        // Reset in the search with rng low, then the same weak tone
        start_run(0.5, 0.0, 1'b1);
        repeat (SETTLE + 12 + BIT_CYCLES) @(posedge clk);
        #0.5;
        expect_true(!rng && q_word == WORD_FULL, "reset restart: rng low in the search before it");
        start_run(0.5, 0.0, 1'b1);
        expect_true(rng && dut.range_reg, "reset restart: rng and its register high at once");
        finish_run(RANGE_LOW, "reset restart");
        tone_db = 0.0;

        // Reset: no output unknown.
        rst_n = 1'b0;
        #0.5;
        expect_true((^{i_word, q_word, trim, det_en, sample, strobe, chk, rng, rchk, cal_done, cal_fail}) !== 1'bx,
                    "outputs known in reset");
        expect_true(rchk === 1'b0 && chk === 1'b0, "chk and rchk low in reset");

        $display("%0d passed, %0d failed", (failures == 0) ? 1 : 0, (failures == 0) ? 0 : 1);
        $display("rot_cal_tb failures = %0d", failures);
        $finish;
    end

endmodule
