// Input register, decoder and switch latches of the 8-bit DAC's 15 unary cells and 4 binary bits.
`timescale 1ns/1ps

module dac8_strip (
    input  [7:0]  D,
    input         CLK,
    output [18:0] SWP,
    output [18:0] SWN
);

    // REGISTER
    reg [7:0] q;

    always @(posedge CLK) q <= D;

    // ROW AND COLUMN CODES
    // row[r] is T[r] = (m div 4 >= r) and column[c] is C[c] = (m mod 4 > c), with m = q[7:4]
    wire [4:0] row;
    wire [3:0] column;

    assign row[0] = 1'b1;
    assign row[1] = q[7:6] >= 2'd1;
    assign row[2] = q[7:6] >= 2'd2;
    assign row[3] = q[7:6] >= 2'd3;
    assign row[4] = 1'b0;

    assign column[0] = q[5:4] > 2'd0;
    assign column[1] = q[5:4] > 2'd1;
    assign column[2] = q[5:4] > 2'd2;
    assign column[3] = 1'b0;

    // CELLS
    wire [18:0] on;

    genvar r, c;
    generate
        for (r = 0; r < 4; r = r + 1) begin : rows
            for (c = 0; c < 4; c = c + 1) begin : columns
                // row 3 column 3 would be a sixteenth unary cell; its index carries q[0]
                if (4 * r + c < 15) begin : unary
                    assign on[4 * r + c] = row[r + 1] | (row[r] & column[c]);
                end
            end
        end
    endgenerate

    assign on[18:15] = q[3:0];

    // LATCHES
    // one latch per index, transparent while CLK is low; its two outputs drive SWP and SWN
    reg [18:0] state;

    always @* begin
        if (!CLK)
            state <= on;
    end

    assign SWP = state;
    assign SWN = ~state;

endmodule
