module prbs7_source (
    input  logic       clock,
    input  logic       reset_n,
    output logic [7:0] bits
);

    // history[0] is the oldest of the last seven bits, y[n] = y[n-7] ^ y[n-6]
    logic [6:0] history;

    function automatic logic [14:0] advance(input logic [6:0] window);
        logic [7:0] out;
        for (int k = 0; k < 8; k++) begin
            out[k] = window[0] ^ window[1];
            window = {out[k], window[6:1]};
        end
        return {window, out};
    endfunction

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            history <= 7'h7f;
            bits <= 8'd0;
        end else
            {history, bits} <= advance(history);

endmodule
