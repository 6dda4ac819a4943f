// This 8-to-1 divider of CLK32K gives the injection window INJ and the reference clock CLK4K.
// A 3-bit binary counter advances on every falling edge of CLK32K, and its top bit is CLK4K.
// INJ has its own flip-flop, loaded on the same edge with the decode of count 7, so it is high exactly while the
// count is 0 and never glitches. RSTB low clears the count and sets INJ, so the first falling edge after release
// ends INJ and the eighth brings it back.
`timescale 1ns / 1ps

module xo_divider (
    input  wire CLK32K,
    input  wire RSTB,
    output wire CLK4K,
    output reg  INJ
);

    reg [2:0] count;

    always @(negedge CLK32K or negedge RSTB) begin
        if (!RSTB) begin
            count <= 3'd0;
            INJ   <= 1'b1;
        end else begin
            count <= count + 3'd1;
            INJ   <= &count;
        end
    end

    assign CLK4K = count[2];

endmodule
