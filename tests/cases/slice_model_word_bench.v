// ----------------------------------------------------------------
// slice_model_word_bench.v   one bit's writes into hustl_slice_x3
// ----------------------------------------------------------------
// Every element of every bit is cleared through CDB. Then the bit named
// by +bit gets MF, DN and CDB high, the others low, and three single
// writes follow: +mfelement takes MF through +mfselect, +dnelement takes
// DN through +dnselect, and +cdbelement takes CDB through its tag MUX2.
// Q0, Q6 and Q7 of each bit are printed.

`timescale 1ns/1ps

`include "slice_model_pins.vh"
`define BIT(b) .B``b``_CDB(CDB[b]), .B``b``_DN(DN[b]), .B``b``_MF(MF[b]), \
    .B``b``_Q0(Q0[b]), .B``b``_Q6(Q6[b]), .B``b``_Q7(Q7[b])

module slice_model_word_bench;
    reg [4:0] S [0:7];
    reg [4:0] SB [0:7];
    reg [7:0] T, TB, GATE_N;
    reg [2:0] CDB, DN, MF;
    wire [2:0] Q0, Q6, Q7;
    wire VPWR = 1'b1;
    wire VGND = 1'b0;

    integer chosen, mfElement, mfSelect, dnElement, dnSelect, cdbElement, element, position;

    hustl_slice_x3 dut (`PAIRS3(0), `PAIRS3(1), `PAIRS3(2), `PAIRS3(3),
        `PAIRS5(4), `PAIRS4(5), `PAIRS4(6), `PAIRS5(7),
        `ELEMENT(0), `ELEMENT(1), `ELEMENT(2), `ELEMENT(3),
        `ELEMENT(4), `ELEMENT(5), `ELEMENT(6), `ELEMENT(7),
        `BIT(0), `BIT(1), `BIT(2), .VPWR(VPWR), .VGND(VGND));

    task choose(input integer target, input integer select);
        begin
            S[target] = 5'b1 << select;
            SB[target] = ~(5'b1 << select);
        end
    endtask

    task pulse(input integer target);
        begin
            #0.5 GATE_N[target] = 1'b0;
            #1   GATE_N[target] = 1'b1;
            #1;
        end
    endtask

    initial begin
        if (!$value$plusargs("bit=%d", chosen)
            || !$value$plusargs("mfelement=%d", mfElement)
            || !$value$plusargs("mfselect=%d", mfSelect)
            || !$value$plusargs("dnelement=%d", dnElement)
            || !$value$plusargs("dnselect=%d", dnSelect)
            || !$value$plusargs("cdbelement=%d", cdbElement)) begin
            $display("ERROR bit, mfelement, mfselect, dnelement, dnselect and cdbelement are required");
            $finish;
        end

        // idle: input 0 of every element, latches closed
        for (element = 0; element < 8; element = element + 1)
            choose(element, 0);
        T = 8'h00;
        TB = 8'hff;
        GATE_N = 8'hff;
        {CDB, DN, MF} = 9'b0;
        #1;

        // clear every element of every bit
        T = 8'hff;
        TB = 8'h00;
        for (element = 0; element < 8; element = element + 1)
            pulse(element);
        T = 8'h00;
        TB = 8'hff;

        // one bit's data high
        CDB = 3'b001 << chosen;
        DN = 3'b001 << chosen;
        MF = 3'b001 << chosen;
        choose(mfElement, mfSelect);
        pulse(mfElement);
        choose(dnElement, dnSelect);
        pulse(dnElement);
        T[cdbElement] = 1'b1;
        TB[cdbElement] = 1'b0;
        pulse(cdbElement);
        #2;
        for (position = 0; position < 3; position = position + 1)
            $display("BIT %0d %b%b%b", position, Q0[position], Q6[position], Q7[position]);
        $finish;
    end
endmodule
