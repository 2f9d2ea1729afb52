module sequencer (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        start,
    input  logic [1:0]  mode,
    input  logic        bias_ready,
    input  logic [7:0]  bias_limit,

    input  logic        duty_done,
    input  logic        duty_end_of_range,
    input  logic        duty_check_failed,
    input  logic        duty_timed_out,

    input  logic        search_done,
    input  logic        search_timed_out,
    input  logic [7:0]  search_best,
    input  logic [4:0]  search_code,
    input  logic [4:0]  search_result,

    input  logic [4:0]  short_preset,
    input  logic [4:0]  short_first,
    input  logic [4:0]  short_last,
    input  logic [4:0]  long_first,
    input  logic [4:0]  long_last,

    output logic        tick,
    output logic        duty_start,
    output logic        search_start,
    output logic [4:0]  search_first,
    output logic [4:0]  search_last,
    output logic        short_update,
    output logic        long_update,
    output logic [4:0]  post,
    output logic        swing,
    output logic        dcd_en,
    output logic [2:0]  state,
    output logic [1:0]  mode_in_force,
    output logic        long_mode,
    output logic        ready,
    output logic        failed,
    output logic [3:0]  cause
);

    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] BIAS    = 3'd1;
    localparam logic [2:0] DUTY    = 3'd2;
    localparam logic [2:0] PRESET  = 3'd3;
    localparam logic [2:0] MISSION = 3'd4;
    localparam logic [2:0] FAIL    = 3'd5;

    localparam logic [1:0] MODE_SHORT = 2'd0;
    localparam logic [1:0] MODE_LONG  = 2'd1;

    localparam logic [3:0] CAUSE_BIAS      = 4'd1;
    localparam logic [3:0] CAUSE_RANGE     = 4'd2;
    localparam logic [3:0] CAUSE_DETECTOR  = 4'd3;
    localparam logic [3:0] CAUSE_FAR_END   = 4'd4;
    localparam logic [3:0] CAUSE_CHECK     = 4'd5;
    localparam logic [3:0] CAUSE_SATURATED = 4'd6;

    // the far end's count saturates here
    localparam logic [7:0] DEAD_COUNT = 8'hff;

    logic [7:0] prescale;
    logic [8:0] remaining;
    logic       trial;

    assign ready = (state == MISSION);
    assign failed = (state == FAIL);

    // time-out tick every 256 cycles
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            prescale <= 8'd0;
            tick <= 1'b0;
        end else begin
            prescale <= prescale + 8'd1;
            tick <= (prescale == 8'hff);
        end

    // MODE is read once, at START, and every later step uses mode_in_force.
    // POST and SWING change only in training, and each search is started on
    // the edge that sets its swing, so its first candidate waits a full SETTLE
    // after the swing step.
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            remaining <= 9'd0;
            trial <= 1'b0;
            mode_in_force <= MODE_SHORT;
            long_mode <= 1'b0;
            cause <= 4'd0;
            post <= 5'd0;
            swing <= 1'b0;
            dcd_en <= 1'b0;
            duty_start <= 1'b0;
            search_start <= 1'b0;
            search_first <= 5'd0;
            search_last <= 5'd0;
            short_update <= 1'b0;
            long_update <= 1'b0;
        end else begin
            duty_start <= 1'b0;
            search_start <= 1'b0;
            short_update <= 1'b0;
            long_update <= 1'b0;

            case (state)
                IDLE, MISSION, FAIL:
                    if (start) begin
                        state <= BIAS;
                        remaining <= {1'b0, bias_limit};
                        cause <= 4'd0;
                        trial <= 1'b0;
                        mode_in_force <= mode;
                        long_mode <= (mode == MODE_LONG);
                        post <= 5'd0;
                        swing <= 1'b0;
                    end

                BIAS:
                    if (bias_ready) begin
                        state <= DUTY;
                        duty_start <= 1'b1;
                        dcd_en <= 1'b1;
                    end else if (tick) begin
                        remaining <= remaining - 9'd1;
                        if (remaining[8]) begin
                            state <= FAIL;
                            cause <= CAUSE_BIAS;
                        end
                    end

                // full swing for the duty loop; short mode and the auto trial
                // then drop to half swing
                DUTY:
                    if (duty_done) begin
                        dcd_en <= 1'b0;
                        if (duty_timed_out) begin
                            state <= FAIL;
                            cause <= CAUSE_DETECTOR;
                        end else if (duty_end_of_range) begin
                            state <= FAIL;
                            cause <= CAUSE_RANGE;
                        end else if (duty_check_failed) begin
                            state <= FAIL;
                            cause <= CAUSE_CHECK;
                        end else begin
                            state <= PRESET;
                            search_start <= 1'b1;
                            if (mode_in_force == MODE_SHORT) begin
                                swing <= 1'b1;
                                {search_first, search_last} <= {short_first, short_last};
                            end else if (mode_in_force == MODE_LONG) begin
                                swing <= 1'b0;
                                {search_first, search_last} <= {long_first, long_last};
                            end else begin
                                trial <= 1'b1;
                                swing <= 1'b1;
                                {search_first, search_last} <= {short_preset, short_preset};
                            end
                        end
                    end

                // a saturated trial moves auto mode to the long search; a
                // saturated search never enters mission mode
                PRESET:
                    if (search_done) begin
                        if (search_timed_out) begin
                            state <= FAIL;
                            cause <= CAUSE_FAR_END;
                        end else if (trial) begin
                            trial <= 1'b0;
                            if (search_best == 8'd0) begin
                                state <= MISSION;
                                post <= search_result;
                            end else begin
                                long_mode <= 1'b1;
                                swing <= 1'b0;
                                search_start <= 1'b1;
                                {search_first, search_last} <= {long_first, long_last};
                            end
                        end else if (search_best == DEAD_COUNT) begin
                            state <= FAIL;
                            cause <= CAUSE_SATURATED;
                        end else begin
                            state <= MISSION;
                            post <= search_result;
                            short_update <= !long_mode;
                            long_update <= long_mode;
                        end
                    end else
                        post <= search_code;

                default:
                    state <= IDLE;
            endcase
        end

endmodule
