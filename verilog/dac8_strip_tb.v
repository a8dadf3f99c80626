`timescale 1ns/1ps

module dac8_strip_tb;

    reg  [7:0]  D;
    reg         CLK;
    wire [18:0] SWP;
    wire [18:0] SWN;

    reg  [18:0] recorded [0:255];
    integer     code;
    integer     other;
    integer     index;

    dac8_strip strip (.D(D), .CLK(CLK), .SWP(SWP), .SWN(SWN));

    task check_complement(input [8*12-1:0] when);
        begin
            if (^{SWP, SWN} === 1'bx)
                $display("ERROR %0s code %0d: SWP %b SWN %b hold x or z", when, D, SWP, SWN);
            else if (SWN !== ~SWP)
                $display("ERROR %0s code %0d: SWN %b is not the complement of SWP %b", when, D, SWN, SWP);
        end
    endtask

    task check_outputs(input [18:0] expected, input [8*12-1:0] when);
        begin
            check_complement(when);
            if (SWP !== expected)
                $display("ERROR %0s code %0d: SWP %b, expected %b", when, D, SWP, expected);
        end
    endtask

    initial begin
        // TABLE
        CLK = 1'b0;
        for (code = 0; code < 256; code = code + 1) begin
            D = code;
            #1;
            recorded[code] = SWP;
            check_complement("at");
            $write("%0d ", code);
            for (index = 0; index < 19; index = index + 1)
                $write("%b", SWP[index]);
            $display;
        end

        // HOLD
        // the partner code flips every bit of D, so each pair changes at least the binary bits,
        // and 127 meets 128
        for (code = 0; code < 256; code = code + 1) begin
            other = code ^ 8'hff;
            D = code;
            #1;
            CLK = 1'b1;
            #1;
            D = other;
            #1;
            check_outputs(recorded[code], "held at");
            CLK = 1'b0;
            #1;
            check_outputs(recorded[other], "released at");
        end

        // $finish(0) leaves out the simulator's closing note, so that every line is the table's
        $finish(0);
    end

endmodule
