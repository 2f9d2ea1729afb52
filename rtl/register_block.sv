module register_block (
    input  logic        clock,
    input  logic        reset_n,

    input  logic [3:0]  bus_address,
    input  logic        bus_write,
    input  logic [15:0] bus_write_data,
    output logic [15:0] bus_read_data,

    input  logic [15:0] status,
    input  logic [15:0] trim_status,
    input  logic [15:0] candidate_status,
    input  logic [15:0] errors_status,
    input  logic        short_update,
    input  logic        long_update,
    input  logic [4:0]  found_preset,

    output logic        start,
    output logic [1:0]  mode,
    output logic [7:0]  settle,
    output logic [7:0]  detector_limit,
    output logic [7:0]  duty_wait,
    output logic [7:0]  equalise,
    output logic [7:0]  far_end_limit,
    output logic [7:0]  bias_limit,
    output logic [4:0]  short_preset,
    output logic [4:0]  short_first,
    output logic [4:0]  short_last,
    output logic [4:0]  long_first,
    output logic [4:0]  long_last,
    output logic        report,
    output logic [7:0]  report_number,
    output logic [7:0]  report_count
);

    localparam logic [3:0] CONTROL   = 4'd0;
    localparam logic [3:0] STATUS    = 4'd1;
    localparam logic [3:0] TRIM      = 4'd2;
    localparam logic [3:0] WAITS     = 4'd3;
    localparam logic [3:0] TIMEOUT   = 4'd4;
    localparam logic [3:0] SHORT     = 4'd5;
    localparam logic [3:0] LONG      = 4'd6;
    localparam logic [3:0] CANDIDATE = 4'd7;
    localparam logic [3:0] ERRORS    = 4'd8;
    localparam logic [3:0] DUTY      = 4'd9;

    // a POST or SWING step takes about 130 ns to settle at the pads, so
    // SETTLE never holds less than 48 cycles
    localparam logic [7:0] SETTLE_FLOOR = 8'd48;

    // duty loop timing from the TRIM step, set by the transistor detector's runs
    localparam logic [7:0] DUTY_WAIT_RESET = 8'd14;
    localparam logic [7:0] EQUALISE_RESET  = 8'd7;

    logic [4:0] long_preset;
    logic [7:0] written_settle;

    assign written_settle = bus_write_data[7:0];

    // writes
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            start <= 1'b0;
            mode <= 2'd0;
            settle <= 8'd64;
            detector_limit <= 8'd64;
            duty_wait <= DUTY_WAIT_RESET;
            equalise <= EQUALISE_RESET;
            far_end_limit <= 8'd255;
            bias_limit <= 8'd16;
            short_preset <= 5'd0;
            short_first <= 5'd0;
            short_last <= 5'd7;
            long_preset <= 5'd0;
            long_first <= 5'd0;
            long_last <= 5'd31;
            report <= 1'b0;
            report_number <= 8'd0;
            report_count <= 8'd0;
        end else begin
            start <= bus_write && bus_address == CONTROL && bus_write_data[4];
            report <= bus_write && bus_address == ERRORS;

            if (bus_write)
                case (bus_address)
                    CONTROL: mode <= bus_write_data[1:0];
                    WAITS: begin
                        detector_limit <= bus_write_data[15:8];
                        settle <= (written_settle < SETTLE_FLOOR) ? SETTLE_FLOOR : written_settle;
                    end
                    TIMEOUT: {bias_limit, far_end_limit} <= bus_write_data;
                    SHORT:   {short_last, short_first, short_preset} <= bus_write_data[14:0];
                    LONG:    {long_last, long_first, long_preset} <= bus_write_data[14:0];
                    ERRORS:  {report_number, report_count} <= bus_write_data;
                    DUTY:    {equalise, duty_wait} <= bus_write_data;
                    default: ;
                endcase

            if (short_update)
                short_preset <= found_preset;
            if (long_update)
                long_preset <= found_preset;
        end

    // reads, one cycle after the address
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            bus_read_data <= 16'd0;
        else
            case (bus_address)
                CONTROL:   bus_read_data <= {14'd0, mode};
                STATUS:    bus_read_data <= status;
                TRIM:      bus_read_data <= trim_status;
                WAITS:     bus_read_data <= {detector_limit, settle};
                TIMEOUT:   bus_read_data <= {bias_limit, far_end_limit};
                SHORT:     bus_read_data <= {1'b0, short_last, short_first, short_preset};
                LONG:      bus_read_data <= {1'b0, long_last, long_first, long_preset};
                CANDIDATE: bus_read_data <= candidate_status;
                ERRORS:    bus_read_data <= errors_status;
                DUTY:      bus_read_data <= {equalise, duty_wait};
                default:   bus_read_data <= 16'd0;
            endcase

endmodule
