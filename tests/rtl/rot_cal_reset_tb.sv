// Reset test of the calibration controller: no output may be unknown once reset has been asserted.
`timescale 1ns / 1ps

module rot_cal_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       cal_req = 1'b0;
    logic [5:0] i_pin = 6'b011111;
    logic [5:0] q_pin = 6'b100000;
    logic       cmp = 1'b0;
    logic [5:0] i_word, q_word;
    logic [3:0] trim;
    logic       det_en, sample, strobe, chk, rng, rchk, cal_done, cal_fail;

    rot_cal #(.SETTLE(16)) dut (.*);

    always #1 clk = ~clk;

    int unknowns = 0;
    int checks = 0;

    task automatic count_unknowns();
        logic [23:0] outputs;
        outputs = {i_word, q_word, trim, det_en, sample, strobe, chk, rng, rchk, cal_done, cal_fail};
        checks++;
        for (int n = 0; n < $bits(outputs); n++) begin
            if (outputs[n] === 1'bx || outputs[n] === 1'bz) unknowns++;
        end
    endtask

    initial begin
        // Unknown state at power-up, then reset in the middle of a clock phase.
        #3.3 rst_n = 1'b0;
        #0.2 count_unknowns();
        repeat (4) @(posedge clk);
        count_unknowns();
        #0.4 rst_n = 1'b1;

        // Through a whole calibration and beyond, with the comparator toggling.
        repeat (80) begin
            @(negedge clk);
            cmp = ~cmp;
            #0.6 count_unknowns();
        end

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
