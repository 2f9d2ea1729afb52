module duty_loop (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       start,
    input  logic [7:0] settle,
    input  logic [7:0] detector_limit,
    input  logic       decision,
    output logic [4:0] trim,
    output logic       dcd_clk,
    output logic       pattern_aa,
    output logic       done,
    output logic       end_of_range,
    output logic       check_failed,
    output logic       detector_timed_out,
    output logic [4:0] code_55,
    output logic [4:0] code_aa
);

    typedef enum logic [1:0] {IDLE, SETTLE, STROBE, DECIDE} state_t;
    typedef enum logic [1:0] {SEARCH, BELOW, AGAIN, ABOVE} step_t;

    state_t      state;
    step_t       step;
    logic [4:0]  code;
    logic [2:0]  bit_index;
    logic [8:0]  timer;
    logic [2:0]  guard;
    logic        previous;
    logic        agreed;
    logic [1:0]  stable;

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
            stable <= 2'd0;
            trim <= 5'd16;
            dcd_clk <= 1'b0;
            pattern_aa <= 1'b0;
            done <= 1'b0;
            end_of_range <= 1'b0;
            check_failed <= 1'b0;
            detector_timed_out <= 1'b0;
            code_55 <= 5'd0;
            code_aa <= 5'd0;
        end else begin
            done <= 1'b0;

            case (state)
                IDLE:
                    if (start) begin
                        state <= SETTLE;
                        step <= SEARCH;
                        code <= 5'd16;
                        trim <= 5'd16;
                        bit_index <= 3'd4;
                        timer <= {1'b0, settle};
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
                        guard <= 3'd4;
                        stable <= 2'd0;
                        dcd_clk <= 1'b1;
                    end else
                        timer <= timer - 9'd1;

                // four samples ignored for the synchroniser, then four that agree
                STROBE: begin
                    timer <= timer - 9'd1;
                    previous <= decision;
                    if (guard != 3'd0) begin
                        guard <= guard - 3'd1;
                        stable <= 2'd0;
                    end else if (decision == previous)
                        stable <= stable + 2'd1;
                    else
                        stable <= 2'd0;

                    if (guard == 3'd0 && stable == 2'd3) begin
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

                // a result inside the range is asked again twice one code below,
                // where the detector must ask for a higher code, and once one code
                // above, where it must ask for a lower one. Two strobes in a row
                // with the same wanted answer catch a detector that alternates.
                DECIDE: begin
                    timer <= {1'b0, settle};
                    state <= SETTLE;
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
                            trim <= code + 5'd1;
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
                        done <= 1'b1;
                    end
                end

                default:
                    state <= IDLE;
            endcase
        end

endmodule
