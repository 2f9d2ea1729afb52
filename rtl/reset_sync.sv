module reset_sync (
    input  logic clock,
    input  logic reset_in_n,
    output logic reset_n
);

    // asserted at once, released on the second clock edge, so the logic
    // stays in reset until its own clock runs
    logic stage;

    always_ff @(posedge clock or negedge reset_in_n)
        if (!reset_in_n)
            {reset_n, stage} <= 2'b00;
        else
            {reset_n, stage} <= {stage, 1'b1};

endmodule
