// Register with scan chain

module reg_scan (
    input wire clk,
    input wire scan_enable,
    input wire scan_in,
    input wire [7:0] d,
    output reg [7:0] q,
    output wire scan_out
);

    // Shift towards q[7] while scan_enable is asserted
    always @(posedge clk)
        q <= scan_enable ? {q[6:0], scan_in} : d;

    assign scan_out = q[7];

endmodule
