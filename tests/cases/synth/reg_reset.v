// Register with asynchronous reset

module reg_reset (
    input wire clk,
    input wire reset_n,
    input wire [7:0] d,
    output reg [7:0] q
);

    always @(posedge clk or negedge reset_n)
        if (!reset_n)
            q <= 8'h00;
        else
            q <= d;

endmodule
