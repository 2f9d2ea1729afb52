module duty_loop (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       start,
    input  logic [7:0] settle,
    input  logic [7:0] duty_wait,
    input  logic [7:0] equalise,
    input  logic [7:0] detector_limit,
    input  logic       decision,
    output logic [4:0] trim,
    output logic       dcd_clk,
    output logic       dcd_eq,
    output logic       pattern_aa,
    output logic       done,
    output logic       end_of_range,
    output logic       check_failed,
    output logic       detector_timed_out,
    output logic [4:0] code_55,
    output logic [4:0] code_aa
);

    typedef enum logic [1:0] {IDLE, SETTLE, STROBE, DECIDE} state_t;

    // DCD_OUT reaches `decision` through two flops, so the first three samples
    // after DCD_CLK rises are ignored, and two that agree then decide
    localparam logic [2:0] GUARD = 3'd3;
    typedef enum logic [1:0] {SEARCH, BELOW, AGAIN, ABOVE} step_t;

    state_t      state;
    step_t       step;
    logic [4:0]  code;
    logic [2:0]  bit_index;
    logic [8:0]  timer;
    logic [2:0]  guard;
    logic        previous;
    logic        agreed;
    logic        stable;
    logic [7:0]  eq_count;

    logic        up;
    logic [4:0]  kept;
    logic        at_end;
    logic        byte_done;
    logic [4:0]  result_aa;
    logic [5:0]  sum;

    assign up = pattern_aa ? agreed : !agreed;
    assign kept = up ? code : (code & ~(5'd1 << bit_index));
    assign at_end = (kept == 5'd0) || (kept == 5'd31);
    assign byte_done = (step == SEARCH) ? (bit_index == 3'd0 && at_end) : (step == ABOVE);
    assign result_aa = (step == SEARCH) ? kept : code;
    assign sum = {1'b0, code_55} + {1'b0, result_aa} + 6'd1;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            step <= SEARCH;
            code <= 5'd16;
            bit_index <= 3'd4;
            timer <= 9'd0;
            guard <= 3'd0;
            previous <= 1'b0;
            agreed <= 1'b0;
            stable <= 1'b0;
            eq_count <= 8'd0;
            trim <= 5'd16;
            dcd_clk <= 1'b0;
            dcd_eq <= 1'b0;
            pattern_aa <= 1'b0;
            done <= 1'b0;
            end_of_range <= 1'b0;
            check_failed <= 1'b0;
            detector_timed_out <= 1'b0;
            code_55 <= 5'd0;
            code_aa <= 5'd0;
        end else begin
            done <= 1'b0;

            // DCD_EQ rises with each TRIM step of the loop and holds EQUALISE cycles
            if (eq_count != 8'd0)
                eq_count <= eq_count - 8'd1;
            else
                dcd_eq <= 1'b0;

            case (state)
                IDLE:
                    if (start) begin
                        state <= SETTLE;
                        step <= SEARCH;
                        code <= 5'd16;
                        trim <= 5'd16;
                        bit_index <= 3'd4;
                        timer <= {1'b0, settle};
                        dcd_eq <= (equalise != 8'd0);
                        eq_count <= (equalise == 8'd0) ? 8'd0 : equalise - 8'd1;
                        pattern_aa <= 1'b0;
                        end_of_range <= 1'b0;
                        check_failed <= 1'b0;
                        detector_timed_out <= 1'b0;
                    end

                // gate bias and detector settle on the code under trial; the
                // timer runs down past zero, so its top bit ends the wait
                SETTLE:
                    if (timer[8]) begin
                        state <= STROBE;
                        timer <= {1'b0, detector_limit};
                        guard <= GUARD;
                        stable <= 1'b0;
                        dcd_clk <= 1'b1;
                        dcd_eq <= 1'b0;
                        eq_count <= 8'd0;
                    end else
                        timer <= timer - 9'd1;

                STROBE: begin
                    timer <= timer - 9'd1;
                    previous <= decision;
                    if (guard != 3'd0) begin
                        guard <= guard - 3'd1;
                        stable <= 1'b0;
                    end else
                        stable <= (decision == previous);

                    if (guard == 3'd0 && stable) begin
                        state <= DECIDE;
                        agreed <= previous;
                        dcd_clk <= 1'b0;
                    end else if (timer[8]) begin
                        state <= IDLE;
                        dcd_clk <= 1'b0;
                        detector_timed_out <= 1'b1;
                        done <= 1'b1;
                    end
                end

                // A result c inside the range is asked again twice at c - 1, where
                // the detector must ask for a higher code, and once at c + 2, where
                // it must ask for a lower one. The detector's null lies between c
                // and c + 1, so c + 1 can sit on it and read either way, and c + 2
                // keeps a code of margin as c - 1 does. Two strobes in a row with
                // the same wanted answer catch a detector that alternates.
                DECIDE: begin
                    timer <= {1'b0, duty_wait};
                    state <= SETTLE;
                    dcd_eq <= (equalise != 8'd0);
                    eq_count <= (equalise == 8'd0) ? 8'd0 : equalise - 8'd1;
                    case (step)
                        SEARCH:
                            if (bit_index != 3'd0) begin
                                bit_index <= bit_index - 3'd1;
                                code <= kept | (5'd1 << (bit_index - 3'd1));
                                trim <= kept | (5'd1 << (bit_index - 3'd1));
                            end else begin
                                code <= kept;
                                trim <= kept - 5'd1;
                                step <= BELOW;
                                if (pattern_aa)
                                    code_aa <= kept;
                                else
                                    code_55 <= kept;
                                if (at_end)
                                    end_of_range <= 1'b1;
                            end

                        BELOW: begin
                            step <= AGAIN;
                            if (!up)
                                check_failed <= 1'b1;
                        end

                        AGAIN: begin
                            step <= ABOVE;
                            trim <= (code == 5'd30) ? 5'd31 : code + 5'd2;
                            if (!up)
                                check_failed <= 1'b1;
                        end

                        default:
                            if (up)
                                check_failed <= 1'b1;
                    endcase

                    if (byte_done && !pattern_aa) begin
                        step <= SEARCH;
                        bit_index <= 3'd4;
                        code <= 5'd16;
                        trim <= 5'd16;
                        pattern_aa <= 1'b1;
                    end else if (byte_done) begin
                        state <= IDLE;
                        trim <= sum[5:1];
                        dcd_eq <= 1'b0;
                        eq_count <= 8'd0;
                        done <= 1'b1;
                    end
                end

                default:
                    state <= IDLE;
            endcase
        end

endmodule
