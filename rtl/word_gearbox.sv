module word_gearbox (
    input  logic        clock,
    input  logic        reset_n,
    input  logic [31:0] word,
    output logic        word_clock,
    output logic [7:0]  byte_out
);

    logic [1:0]  phase;
    logic [23:0] rest;

    // word clock high in phases 0 and 1, so it rises on the edge that enters phase 0
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            phase <= 2'd0;
            word_clock <= 1'b0;
        end else begin
            phase <= phase + 2'd1;
            word_clock <= (phase == 2'd3) || (phase == 2'd0);
        end

    // the word is taken two CK312 periods after the word clock rises and two
    // before it changes, so its input path is a two-cycle path both ways
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            byte_out <= 8'd0;
            rest <= 24'd0;
        end else if (phase == 2'd1) begin
            byte_out <= word[7:0];
            rest <= word[31:8];
        end else begin
            byte_out <= rest[7:0];
            rest <= {8'd0, rest[23:8]};
        end

endmodule
