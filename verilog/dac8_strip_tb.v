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

    task check_complement(input [8*24-1:0] after);
        begin
            if (^{SWP, SWN} === 1'bx)
                $display("ERROR after %0s: D %0d, SWP %b SWN %b hold x or z", after, D, SWP, SWN);
            else if (SWN !== ~SWP)
                $display("ERROR after %0s: D %0d, SWN %b is not the complement of SWP %b", after, D, SWN, SWP);
        end
    endtask

    task check_outputs(input integer expected, input [8*24-1:0] after);
        begin
            check_complement(after);
            if (SWP !== recorded[expected])
                $display("ERROR after %0s: D %0d, SWP %b, expected code %0d %b",
                         after, D, SWP, expected, recorded[expected]);
        end
    endtask

    task clock;
        begin
            CLK = 1'b1;
            #1;
            CLK = 1'b0;
            #1;
        end
    endtask

    initial begin
        // TABLE
        CLK = 1'b0;
        for (code = 0; code < 256; code = code + 1) begin
            D = code;
            #1;
            clock;
            recorded[code] = SWP;
            check_complement("falling edge");
            $write("%0d ", code);
            for (index = 0; index < 19; index = index + 1)
                $write("%b", SWP[index]);
            $display;
        end

        // REGISTER AND LATENCY
        // the partner code flips every bit of D, so each pair changes at least the binary bits,
        // and 127 meets 128
        for (code = 0; code < 256; code = code + 1) begin
            other = code ^ 8'hff;

            // partner on the switches
            D = other;
            #1;
            clock;
            check_outputs(other, "falling edge");

            // code captured at rising edge k
            D = code;
            #1;
            check_outputs(other, "D changed with CLK low");
            CLK = 1'b1;
            #1;
            check_outputs(other, "rising edge");
            D = other;
            #1;
            check_outputs(other, "D changed with CLK high");

            // code switched at falling edge k
            CLK = 1'b0;
            #1;
            check_outputs(code, "falling edge");
            // D already differs from the code, so it moves to the code and away again
            D = code;
            #1;
            D = other;
            #1;
            check_outputs(code, "D changed with CLK low");

            // partner captured at rising edge k + 1
            CLK = 1'b1;
            #1;
            check_outputs(code, "rising edge");
            CLK = 1'b0;
            #1;
            check_outputs(other, "falling edge");
        end

        // $finish(0) leaves out the simulator's closing note, so that every line is the table's
        $finish(0);
    end

endmodule
