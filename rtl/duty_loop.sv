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
    output logic       detector_timed_out,
    output logic [4:0] code_55,
    output logic [4:0] code_aa
);

    typedef enum logic [1:0] {IDLE, SETTLE, STROBE, DECIDE} state_t;

    state_t      state;
    logic [4:0]  code;
    logic [2:0]  bit_index;
    logic [8:0]  timer;
    logic [2:0]  guard;
    logic        previous;
    logic        agreed;
    logic [1:0]  stable;

    logic        up;
    logic [4:0]  kept;
    logic [5:0]  sum;

    assign up = pattern_aa ? agreed : !agreed;
    assign kept = up ? code : (code & ~(5'd1 << bit_index));
    assign sum = {1'b0, code_55} + {1'b0, kept} + 6'd1;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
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
            detector_timed_out <= 1'b0;
            code_55 <= 5'd0;
            code_aa <= 5'd0;
        end else begin
            done <= 1'b0;

            case (state)
                IDLE:
                    if (start) begin
                        state <= SETTLE;
                        code <= 5'd16;
                        trim <= 5'd16;
                        bit_index <= 3'd4;
                        timer <= {1'b0, settle};
                        pattern_aa <= 1'b0;
                        end_of_range <= 1'b0;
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

                DECIDE: begin
                    timer <= {1'b0, settle};
                    if (bit_index != 3'd0) begin
                        state <= SETTLE;
                        bit_index <= bit_index - 3'd1;
                        code <= kept | (5'd1 << (bit_index - 3'd1));
                        trim <= kept | (5'd1 << (bit_index - 3'd1));
                    end else if (!pattern_aa) begin
                        state <= SETTLE;
                        code_55 <= kept;
                        pattern_aa <= 1'b1;
                        bit_index <= 3'd4;
                        code <= 5'd16;
                        trim <= 5'd16;
                    end else begin
                        state <= IDLE;
                        code_aa <= kept;
                        trim <= sum[5:1];
                        done <= 1'b1;
                        end_of_range <= (code_55 == 5'd0) || (code_55 == 5'd31)
                                     || (kept == 5'd0) || (kept == 5'd31);
                    end
                end

                default:
                    state <= IDLE;
            endcase
        end

endmodule
