// Register with enable

module reg_enable (
    input wire clk,
    input wire enable,
    input wire [7:0] d,
    output reg [7:0] q
);

    always @(posedge clk)
        if (enable)
            q <= d;

endmodule
