module duty_loop (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       start,
    input  logic [9:0] settle,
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

    // samples taken after the strobe rises before the synchronised decision is trusted
    localparam logic [9:0] GUARD = 10'd4;

    typedef enum logic [1:0] {IDLE, SETTLE, STROBE} state_t;

    state_t     state;
    logic [4:0] code;
    logic [2:0] bit_index;
    logic [9:0] counter;
    logic       previous;
    logic [1:0] stable;

    logic       up;
    logic [4:0] kept;
    logic [5:0] sum;

    assign up = pattern_aa ? decision : !decision;
    assign kept = up ? code : (code & ~(5'd1 << bit_index));
    assign sum = {1'b0, code_55} + {1'b0, kept} + 6'd1;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            code <= 5'd16;
            bit_index <= 3'd4;
            counter <= 10'd0;
            previous <= 1'b0;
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
                        counter <= 10'd0;
                        pattern_aa <= 1'b0;
                        end_of_range <= 1'b0;
                        detector_timed_out <= 1'b0;
                    end

                // gate bias and detector settle on the code under trial
                SETTLE: begin
                    counter <= counter + 10'd1;
                    if (counter >= settle) begin
                        state <= STROBE;
                        counter <= 10'd0;
                        stable <= 2'd0;
                        dcd_clk <= 1'b1;
                    end
                end

                // the decision is taken once four synchronised samples agree
                STROBE: begin
                    counter <= counter + 10'd1;
                    previous <= decision;
                    if (counter < GUARD)
                        stable <= 2'd0;
                    else if (decision == previous)
                        stable <= stable + 2'd1;
                    else
                        stable <= 2'd0;

                    if (counter >= GUARD && stable == 2'd3) begin
                        dcd_clk <= 1'b0;
                        counter <= 10'd0;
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
                    end else if (counter >= {2'b00, detector_limit}) begin
                        state <= IDLE;
                        dcd_clk <= 1'b0;
                        detector_timed_out <= 1'b1;
                        done <= 1'b1;
                    end
                end

                default:
                    state <= IDLE;
            endcase
        end

endmodule
