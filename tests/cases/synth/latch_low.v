// Latch transparent while gate_n is low

module latch_low (
    input wire gate_n,
    input wire [7:0] d,
    output reg [7:0] q
);

    always @*
        if (!gate_n)
            q = d;

endmodule
