module lane_logic (
    input  logic        ck312,
    input  logic        rst_n,

    input  logic [31:0] word,
    output logic        word_clock,
    output logic [7:0]  d,

    output logic [4:0]  trim,
    output logic [4:0]  post,
    output logic        swing,
    output logic        dcd_en,
    output logic        dcd_clk,
    output logic        dcd_eq,
    input  logic        dcd_out,
    input  logic        bias_ready,

    input  logic [3:0]  bus_address,
    input  logic        bus_write,
    input  logic [15:0] bus_write_data,
    output logic [15:0] bus_read_data,

    output logic        ready,
    output logic        failed
);

    logic        reset_n;
    logic        decision;
    logic        bias_ok;

    logic [7:0]  word_byte;
    logic [7:0]  prbs_byte;

    logic        start;
    logic [1:0]  mode;
    logic [7:0]  settle;
    logic [7:0]  detector_limit;
    logic [7:0]  duty_wait;
    logic [7:0]  equalise;
    logic [7:0]  far_end_limit;
    logic [7:0]  bias_limit;
    logic [4:0]  short_preset, short_first, short_last;
    logic [4:0]  long_first, long_last;
    logic        report;
    logic [7:0]  report_number;
    logic [7:0]  report_count;

    logic        tick;
    logic        duty_start, duty_done, end_of_range, check_failed, detector_timed_out;
    logic        pattern_aa;
    logic [4:0]  code_55, code_aa;

    logic        search_start, search_done, search_timed_out;
    logic [4:0]  search_first, search_last, search_code, search_result;
    logic [7:0]  number, stale;
    logic [7:0]  best_count;

    logic        short_update, long_update;
    logic [2:0]  state;
    logic [1:0]  mode_in_force;
    logic        long_mode;
    logic [3:0]  cause;

    reset_sync reset_sync (
        .clock(ck312), .reset_in_n(rst_n), .reset_n(reset_n)
    );

    bit_sync dcd_sync (
        .clock(ck312), .reset_n(reset_n), .in(dcd_out), .out(decision)
    );

    bit_sync bias_sync (
        .clock(ck312), .reset_n(reset_n), .in(bias_ready), .out(bias_ok)
    );

    word_gearbox word_gearbox (
        .clock(ck312), .reset_n(reset_n), .word(word),
        .word_clock(word_clock), .byte_out(word_byte)
    );

    prbs7_source prbs7_source (
        .clock(ck312), .reset_n(reset_n), .bits(prbs_byte)
    );

    register_block register_block (
        .clock(ck312), .reset_n(reset_n),
        .bus_address(bus_address), .bus_write(bus_write),
        .bus_write_data(bus_write_data), .bus_read_data(bus_read_data),
        .status({1'b0, dcd_en, swing, long_mode, cause, mode_in_force, failed, ready, 1'b0, state}),
        .trim_status({1'b0, code_aa, code_55, trim}),
        .candidate_status({2'd0, swing, post, number}),
        .errors_status({stale, best_count}),
        .short_update(short_update), .long_update(long_update),
        .found_preset(search_result),
        .start(start), .mode(mode), .settle(settle),
        .detector_limit(detector_limit), .duty_wait(duty_wait), .equalise(equalise),
        .far_end_limit(far_end_limit), .bias_limit(bias_limit),
        .short_preset(short_preset), .short_first(short_first), .short_last(short_last),
        .long_first(long_first), .long_last(long_last),
        .report(report), .report_number(report_number), .report_count(report_count)
    );

    duty_loop duty_loop (
        .clock(ck312), .reset_n(reset_n), .start(duty_start),
        .settle(settle), .duty_wait(duty_wait), .equalise(equalise),
        .detector_limit(detector_limit), .decision(decision),
        .trim(trim), .dcd_clk(dcd_clk), .dcd_eq(dcd_eq), .pattern_aa(pattern_aa),
        .done(duty_done), .end_of_range(end_of_range),
        .check_failed(check_failed), .detector_timed_out(detector_timed_out),
        .code_55(code_55), .code_aa(code_aa)
    );

    preset_search preset_search (
        .clock(ck312), .reset_n(reset_n), .start(search_start),
        .first(search_first), .last(search_last), .settle(settle),
        .tick(tick), .limit(far_end_limit),
        .report(report), .report_number(report_number), .report_count(report_count),
        .code(search_code), .number(number), .done(search_done),
        .timed_out(search_timed_out), .result(search_result),
        .best_count(best_count), .stale(stale)
    );

    sequencer sequencer (
        .clock(ck312), .reset_n(reset_n), .start(start), .mode(mode),
        .bias_ready(bias_ok), .bias_limit(bias_limit),
        .duty_done(duty_done), .duty_end_of_range(end_of_range),
        .duty_check_failed(check_failed), .duty_timed_out(detector_timed_out),
        .search_done(search_done), .search_timed_out(search_timed_out),
        .search_best(best_count), .search_code(search_code), .search_result(search_result),
        .short_preset(short_preset), .short_first(short_first), .short_last(short_last),
        .long_first(long_first), .long_last(long_last),
        .tick(tick), .duty_start(duty_start), .search_start(search_start),
        .search_first(search_first), .search_last(search_last),
        .short_update(short_update), .long_update(long_update),
        .post(post), .swing(swing), .dcd_en(dcd_en), .state(state),
        .mode_in_force(mode_in_force), .long_mode(long_mode),
        .ready(ready), .failed(failed), .cause(cause)
    );

    // line data, launched on the CK312 rising edge, D[0] first
    always_ff @(posedge ck312 or negedge reset_n)
        if (!reset_n)
            d <= 8'd0;
        else if (state == 3'd2)
            d <= pattern_aa ? 8'haa : 8'h55;
        else if (state == 3'd3)
            d <= prbs_byte;
        else
            d <= word_byte;

endmodule
