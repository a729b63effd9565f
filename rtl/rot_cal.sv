// Start-up calibration of the Q-path gain trim, and the word mux between the pins and the analog core.
`timescale 1ns / 1ps

module rot_cal #(
    parameter int SETTLE = 16,                 // cycles before the zero level is held
    parameter int BIT_CYCLES = 8               // cycles of each trim bit test, at least 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_req,                 // asynchronous, acts on its rising edge
    input  logic [5:0] i_pin,                   // sign and 5-bit magnitude
    input  logic [5:0] q_pin,
    input  logic       cmp,                     // live detector level above the held one
    output logic [5:0] i_word,
    output logic [5:0] q_word,
    output logic [3:0] trim,
    output logic       det_en,
    output logic       sample,                  // 1 tracks, falling edge holds
    output logic       strobe,                  // rising edge makes the comparator decide
    output logic       chk,                     // signal-check threshold offset
    output logic       rng,                     // 1 selects the half-tap quad
    output logic       rchk,                    // range threshold offset
    output logic       cal_done,
    output logic       cal_fail
);

    // STATES
    typedef enum logic [2:0] {
        SETTLING,
        HOLD_ZERO,
        RANGE,
        CHECK,
        HOLD_I,
        SEARCH,
        DONE,
        FAILED
    } state_t;

    localparam logic [5:0] WORD_ZERO = 6'b000000;
    localparam logic [5:0] WORD_FULL = 6'b011111;   // +31
    localparam logic [3:0] TRIM_MID  = 4'b1000;
    // The I-only level is held twice, after one cycle of tracking each. Turning the sample switches on kicks
    // the detector output through the plates, and the second hold, which starts near vbc, kicks it little.
    // A single longer track would let the offset store's ramp take the store.
    localparam int         HOLD_CYCLES = 4;
    localparam int         LONG_STEP  = (SETTLE > BIT_CYCLES) ? SETTLE : BIT_CYCLES;
    localparam int         LONGEST    = (LONG_STEP > HOLD_CYCLES) ? LONG_STEP : HOLD_CYCLES;
    localparam int         COUNT_BITS = $clog2(LONGEST + 1) + 1;

    state_t               state;
    logic [COUNT_BITS-1:0] count;
    logic                 phase;                // second cycle of a two-cycle step
    logic [1:0]           bit_index;
    logic [3:0]           trim_reg;
    logic                 range_reg;            // tone above the range threshold, 1 until decided
    logic                 ranged;               // range step taken

    // REQUEST SYNCHRONISER
    logic [2:0] req_sync;
    logic       req_rise;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) req_sync <= 3'b000;
        else        req_sync <= {req_sync[1:0], cal_req};
    end

    assign req_rise = req_sync[1] & ~req_sync[2];

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= SETTLING;
            count     <= '0;
            phase     <= 1'b0;
            bit_index <= 2'd3;
            trim_reg  <= TRIM_MID;
            range_reg <= 1'b1;
            ranged    <= 1'b0;
        end else if (req_rise) begin
            state     <= SETTLING;
            count     <= '0;
            phase     <= 1'b0;
            bit_index <= 2'd3;
            trim_reg  <= TRIM_MID;
            range_reg <= 1'b1;
            ranged    <= 1'b0;
        end else begin
            case (state)
                SETTLING: begin
                    if (count == COUNT_BITS'(SETTLE - 1)) begin
                        state <= HOLD_ZERO;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // The zero level is held again after the range step, on the quad that the step chose, because
                // the quads' no-signal outputs differ by tens of millivolts.
                HOLD_ZERO: begin
                    phase <= ~phase;
                    if (phase) begin
                        if (ranged) state <= CHECK;
                        else        state <= RANGE;
                    end
                end

                RANGE: begin
                    phase <= ~phase;
                    if (phase) begin
                        state     <= HOLD_ZERO;
                        range_reg <= cmp;
                        ranged    <= 1'b1;
                    end
                end

                CHECK: begin
                    phase <= ~phase;
                    if (phase) begin
                        if (cmp) state <= HOLD_I;
                        else     state <= FAILED;
                    end
                end

                HOLD_I: begin
                    if (count == COUNT_BITS'(HOLD_CYCLES - 1)) begin
                        state    <= SEARCH;
                        count    <= '0;
                        trim_reg <= TRIM_MID;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // The bit under test is already set in trim_reg; cmp high means Q is too strong.
                // The test lasts BIT_CYCLES cycles so that the Q DAC settles after a trim step.
                SEARCH: begin
                    if (count == COUNT_BITS'(BIT_CYCLES - 2)) phase <= 1'b1;
                    if (phase) begin
                        phase <= 1'b0;
                        count <= '0;
                        if (cmp) trim_reg[bit_index] <= 1'b0;
                        if (bit_index == 2'd0) begin
                            state <= DONE;
                        end else begin
                            trim_reg[bit_index - 1'b1] <= 1'b1;
                            bit_index <= bit_index - 1'b1;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                DONE:    ;
                FAILED:  ;
                default: state <= FAILED;
            endcase
        end
    end

    // SAMPLE AND STROBE ON THE FALLING EDGE
    // Both move half a cycle ahead of the words and the trim, so the held level never sees a word change.
    logic sample_next;
    logic strobe_next;

    always_comb begin
        sample_next = 1'b0;
        strobe_next = 1'b0;
        case (state)
            SETTLING:  sample_next = 1'b1;
            HOLD_ZERO: sample_next = ~phase;
            RANGE:     strobe_next = phase;
            CHECK:     strobe_next = phase;
            HOLD_I:    sample_next = ~count[0];
            SEARCH:    strobe_next = phase;
            default:   ;
        endcase
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample <= 1'b1;                     // the hold tracks while the detector settles
            strobe <= 1'b0;
        end else begin
            sample <= sample_next;
            strobe <= strobe_next;
        end
    end

    // WORDS AND CONTROLS
    logic calibrating;
    assign calibrating = (state != DONE) && (state != FAILED);

    always_comb begin
        i_word = i_pin;
        q_word = q_pin;
        case (state)
            SETTLING, HOLD_ZERO: begin
                i_word = WORD_ZERO;
                q_word = WORD_ZERO;
            end
            RANGE, CHECK, HOLD_I: begin
                i_word = WORD_FULL;
                q_word = WORD_ZERO;
            end
            SEARCH: begin
                i_word = WORD_ZERO;
                q_word = WORD_FULL;
            end
            default: ;
        endcase
    end

    assign trim     = (state == FAILED) ? TRIM_MID : trim_reg;
    assign det_en   = calibrating;
    assign chk      = (state == CHECK);
    assign rng      = range_reg && calibrating;
    assign rchk     = (state == RANGE);
    assign cal_done = (state == DONE);
    assign cal_fail = (state == FAILED);

endmodule
