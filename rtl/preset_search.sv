module preset_search (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        start,
    input  logic [4:0]  first,
    input  logic [4:0]  last,
    input  logic [7:0]  settle,
    input  logic        tick,
    input  logic [7:0]  limit,
    input  logic        report,
    input  logic [7:0]  report_number,
    input  logic [7:0]  report_count,
    output logic [4:0]  code,
    output logic [7:0]  number,
    output logic        done,
    output logic        timed_out,
    output logic [4:0]  result,
    output logic [7:0]  best_count,
    output logic [7:0]  stale
);

    typedef enum logic [1:0] {IDLE, SETTLE, WAIT, RANK} state_t;

    state_t      state;
    logic [8:0]  counter;
    logic [4:0]  last_code;
    logic [8:0]  remaining;
    logic [7:0]  count;
    logic        fewer;
    logic        equal;
    logic        have_best;
    logic        run_open;
    logic [4:0]  run_start;
    logic [5:0]  run_length;
    logic [4:0]  long_start;
    logic [5:0]  long_length;

    logic        report_seen;
    logic        report_match;
    logic [7:0]  report_value;
    logic        accept;
    logic [4:0]  extended_start;
    logic [5:0]  extended_length;
    logic [5:0]  middle;

    // the number is compared a cycle after the write, to keep the compare off
    // the enables. The compare also requires WAIT, so a write that lands on
    // the edge that raises the number is never taken for the new candidate.
    assign accept = report_seen && report_match && (state == WAIT);
    assign extended_start = run_open ? run_start : code;
    assign extended_length = run_open ? run_length + 6'd1 : 6'd1;

    // ties go to the middle of the longest run, the lower middle for an even run
    assign middle = {1'b0, long_start} + ((long_length - 6'd1) >> 1);
    assign result = middle[4:0];

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            report_seen <= 1'b0;
            report_match <= 1'b0;
            report_value <= 8'd0;
            counter <= 9'd0;
            last_code <= 5'd0;
            remaining <= 9'd0;
            count <= 8'd0;
            fewer <= 1'b0;
            equal <= 1'b0;
            code <= 5'd0;
            number <= 8'd0;
            done <= 1'b0;
            timed_out <= 1'b0;
            best_count <= 8'd0;
            stale <= 8'd0;
            have_best <= 1'b0;
            run_open <= 1'b0;
            run_start <= 5'd0;
            run_length <= 6'd0;
            long_start <= 5'd0;
            long_length <= 6'd0;
        end else begin
            done <= 1'b0;
            report_seen <= report;
            report_match <= (report_number == number) && (state == WAIT);
            report_value <= report_count;

            if (report_seen && !accept && stale != 8'hff)
                stale <= stale + 8'd1;

            case (state)
                IDLE:
                    if (start) begin
                        state <= SETTLE;
                        code <= first;
                        last_code <= last;
                        counter <= {1'b0, settle};
                        timed_out <= 1'b0;
                        have_best <= 1'b0;
                        run_open <= 1'b0;
                    end

                // timers run down past zero, so a single bit ends each wait
                SETTLE:
                    if (counter[8]) begin
                        state <= WAIT;
                        remaining <= {1'b0, limit};
                        // zero is kept for no candidate since reset
                        number <= (number == 8'hff) ? 8'd1 : number + 8'd1;
                    end else
                        counter <= counter - 9'd1;

                WAIT:
                    if (accept) begin
                        state <= RANK;
                        count <= report_value;
                        fewer <= !have_best || (report_value < best_count);
                        equal <= (report_value == best_count);
                    end else if (tick) begin
                        if (remaining[8]) begin
                            state <= IDLE;
                            timed_out <= 1'b1;
                            done <= 1'b1;
                        end else
                            remaining <= remaining - 9'd1;
                    end

                // compared in WAIT, ranked here to keep the compare off the update
                RANK: begin
                    if (fewer) begin
                        have_best <= 1'b1;
                        best_count <= count;
                        run_open <= 1'b1;
                        run_start <= code;
                        run_length <= 6'd1;
                        long_start <= code;
                        long_length <= 6'd1;
                    end else if (equal) begin
                        run_open <= 1'b1;
                        run_start <= extended_start;
                        run_length <= extended_length;
                        if (extended_length > long_length) begin
                            long_start <= extended_start;
                            long_length <= extended_length;
                        end
                    end else
                        run_open <= 1'b0;

                    if (code >= last_code) begin
                        state <= IDLE;
                        done <= 1'b1;
                    end else begin
                        state <= SETTLE;
                        code <= code + 5'd1;
                        counter <= {1'b0, settle};
                    end
                end

                default:
                    state <= IDLE;
            endcase
        end

endmodule
