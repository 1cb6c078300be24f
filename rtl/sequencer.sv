`timescale 1ns / 1ps

module sequencer #(
    parameter logic [7:0] KEY = 8'hA5,
    parameter int SETTLE_CLOCKS = 32,
    parameter int SETTLE_TIMEOUT = 512,
    parameter int STEP_CLOCKS = 96,
    parameter int SAMPLE_FIRST = 4,
    parameter int CHECK_CLOCKS = 32,
    parameter int CHECK_SAMPLE_FIRST = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_key,
    input  logic       uv,
    input  logic       ov,
    output logic       test,
    output logic       bleed,
    output logic       en1,
    output logic       en4,
    output logic       en15,
    output logic       check,
    output logic       test_done,
    output logic       test_pass,
    output logic [2:0] fail_step
);

    localparam int QUIET_BITS = $clog2(SETTLE_CLOCKS);
    localparam int WAIT_BITS = $clog2(SETTLE_TIMEOUT);
    localparam int COUNT_BITS = $clog2(STEP_CLOCKS > CHECK_CLOCKS ? STEP_CLOCKS : CHECK_CLOCKS);
    localparam logic [2:0] UV_FAILED = 3'd5;
    localparam logic [2:0] OV_FAILED = 3'd6;
    localparam logic [2:0] SETTLE_FAILED = 3'd7;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        STEPS,
        CHECK,
        RESULT
    } state_t;

    state_t state;
    logic [1:0] uv_sync, ov_sync;
    logic [6:0] key_shift;
    logic [QUIET_BITS-1:0] quiet_count;
    logic [WAIT_BITS-1:0] wait_count;
    logic [COUNT_BITS-1:0] step_count;
    logic [1:0] step;

    logic [7:0] key_next;
    logic window_out;
    logic sampling;
    logic sample_failed;
    logic step_last;
    logic check_failed;
    logic check_last;

    // window flag synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            uv_sync <= 2'b00;
            ov_sync <= 2'b00;
        end else begin
            uv_sync <= {uv_sync[0], uv};
            ov_sync <= {ov_sync[0], ov};
        end
    end

    assign key_next = {key_shift, test_key};
    assign window_out = uv_sync[1] | ov_sync[1];
    assign sampling = step_count >= COUNT_BITS'(SAMPLE_FIRST);
    assign sample_failed = sampling & window_out;
    assign step_last = step_count == COUNT_BITS'(STEP_CLOCKS - 1);

    // in the check phase both flags must be high
    assign check_failed = step_count >= COUNT_BITS'(CHECK_SAMPLE_FIRST) && !(uv_sync[1] && ov_sync[1]);
    assign check_last = step_count == COUNT_BITS'(CHECK_CLOCKS - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            key_shift <= 7'h00;
            quiet_count <= '0;
            wait_count <= '0;
            step_count <= '0;
            step <= 2'd0;
            test <= 1'b0;
            bleed <= 1'b0;
            en1 <= 1'b0;
            en4 <= 1'b0;
            en15 <= 1'b0;
            check <= 1'b0;
            test_done <= 1'b0;
            test_pass <= 1'b0;
            fail_step <= 3'd0;
        end else begin
            case (state)
                IDLE: begin
                    key_shift <= key_next[6:0];
                    if (key_next == KEY) begin
                        state <= SETTLE;
                        test <= 1'b1;
                        bleed <= 1'b1;
                    end
                end

                SETTLE: begin
                    if (!window_out && quiet_count == QUIET_BITS'(SETTLE_CLOCKS - 1)) begin
                        state <= STEPS;
                        en1 <= 1'b1;
                    end else if (wait_count == WAIT_BITS'(SETTLE_TIMEOUT - 1)) begin
                        state <= RESULT;
                        test <= 1'b0;
                        bleed <= 1'b0;
                        test_done <= 1'b1;
                        fail_step <= SETTLE_FAILED;
                    end
                    quiet_count <= window_out ? '0 : quiet_count + 1'b1;
                    wait_count <= wait_count + 1'b1;
                end

                STEPS: begin
                    if (sample_failed && fail_step == 3'd0)
                        fail_step <= {1'b0, step} + 3'd1;
                    step_count <= step_last ? '0 : step_count + 1'b1;

                    // sinks of the next step
                    if (step_last) begin
                        step <= step + 1'b1;
                        case (step)
                            2'd0: en4 <= 1'b1;
                            2'd1: en15 <= 1'b1;
                            2'd2: begin
                                en4 <= 1'b0;
                                en15 <= 1'b0;
                            end
                            // The 1 mA sink ramps off under its reference during the check. Once test
                            // falls, a sink that is still on is parked at once and vout jumps.
                            default: begin
                                state <= CHECK;
                                en1 <= 1'b0;
                                check <= 1'b1;
                            end
                        endcase
                    end
                end

                // window check
                CHECK: begin
                    if (check_failed && fail_step == 3'd0)
                        fail_step <= uv_sync[1] ? OV_FAILED : UV_FAILED;
                    step_count <= check_last ? '0 : step_count + 1'b1;
                    if (check_last) begin
                        state <= RESULT;
                        test <= 1'b0;
                        bleed <= 1'b0;
                        check <= 1'b0;
                        test_done <= 1'b1;
                        test_pass <= fail_step == 3'd0 && !check_failed;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
