module bit_sync (
    input  logic clock,
    input  logic reset_n,
    input  logic in,
    output logic out
);

    logic stage;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            {out, stage} <= 2'b00;
        else
            {out, stage} <= {stage, in};

endmodule
