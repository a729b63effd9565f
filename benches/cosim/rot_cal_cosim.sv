// Co-simulation wrapper of the calibration controller, with one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module rot_cal_cosim #(
    parameter int SETTLE = 4,
    parameter int BIT_CYCLES = 2
) (
    input  logic [15:0] pins,                   // clk rst_n cal_req i_pin q_pin cmp, clk at bit 15
    output logic [23:0] controls                // i_word q_word trim det_en sample strobe chk rng rchk cal_done cal_fail
);

    rot_cal #(.SETTLE(SETTLE), .BIT_CYCLES(BIT_CYCLES)) controller (
        .clk      (pins[15]),
        .rst_n    (pins[14]),
        .cal_req  (pins[13]),
        .i_pin    (pins[12:7]),
        .q_pin    (pins[6:1]),
        .cmp      (pins[0]),
        .i_word   (controls[23:18]),
        .q_word   (controls[17:12]),
        .trim     (controls[11:8]),
        .det_en   (controls[7]),
        .sample   (controls[6]),
        .strobe   (controls[5]),
        .chk      (controls[4]),
        .rng      (controls[3]),
        .rchk     (controls[2]),
        .cal_done (controls[1]),
        .cal_fail (controls[0])
    );

endmodule
