// ----------------------------------------------------------------
// slice_model_bench.v   one write into the hustl_slice model
// ----------------------------------------------------------------
// Plusargs: +preload=BITS (element 7 first), +mf, +dn, +cdb, +first=E
// +firstselect=K, +second=E +secondselect=K (both GATE_N pulses at once),
// +tag (the first element takes CDB), +pulse=NS, +late=E +skew=NS (the
// pulse of element E starts and ends that much later). Q0 to Q7 are
// printed in that order after the preload and after the write. Define
// LATCH_DELAY to override the model's delay.

`timescale 1ns/1ps

`include "slice_model_pins.vh"

module slice_model_bench;
    reg [4:0] S [0:7];
    reg [4:0] SB [0:7];
    reg [7:0] T, TB, GATE_N;
    reg CDB, DN, MF;
    wire Q0, Q6, Q7;
    wire VPWR = 1'b1;
    wire VGND = 1'b0;

    reg [7:0] preload;
    integer first, firstSelect, second, secondSelect, late, element, value;
    real pulse, skew;

    hustl_slice dut (`PAIRS3(0), `PAIRS3(1), `PAIRS3(2), `PAIRS3(3),
        `PAIRS5(4), `PAIRS4(5), `PAIRS4(6), `PAIRS5(7),
        `ELEMENT(0), `ELEMENT(1), `ELEMENT(2), `ELEMENT(3),
        `ELEMENT(4), `ELEMENT(5), `ELEMENT(6), `ELEMENT(7),
        .CDB(CDB), .DN(DN), .MF(MF), .Q0(Q0), .Q6(Q6), .Q7(Q7),
        .VPWR(VPWR), .VGND(VGND));

`ifdef LATCH_DELAY
    defparam dut.LATCH_DELAY = `LATCH_DELAY;
`endif

    task choose(input integer target, input integer select);
        begin
            S[target] = 5'b1 << select;
            SB[target] = ~(5'b1 << select);
        end
    endtask

    task show(input [8*8-1:0] label);
        $display("%0s %b%b%b%b%b%b%b%b", label, dut.Q0, dut.Q1, dut.Q2, dut.Q3,
                 dut.Q4, dut.Q5, dut.Q6, dut.Q7);
    endtask

    initial begin
        if (!$value$plusargs("preload=%b", preload)
            || !$value$plusargs("first=%d", first)
            || !$value$plusargs("firstselect=%d", firstSelect)
            || !$value$plusargs("pulse=%f", pulse)) begin
            $display("ERROR preload, first, firstselect and pulse are required");
            $finish;
        end
        if (!$value$plusargs("second=%d", second)) second = -1;
        if (!$value$plusargs("secondselect=%d", secondSelect)) secondSelect = 0;
        if (!$value$plusargs("late=%d", late)) late = -1;
        if (!$value$plusargs("skew=%f", skew)) skew = 0.0;

        // idle: input 0 of every element, latches closed
        for (element = 0; element < 8; element = element + 1)
            choose(element, 0);
        T = 8'h00;
        TB = 8'hff;
        GATE_N = 8'hff;
        {CDB, DN, MF} = 3'b000;
        #1;

        // preload through CDB, one latch at a time
        for (element = 0; element < 8; element = element + 1) begin
            CDB = preload[element];
            T[element] = 1'b1;
            TB[element] = 1'b0;
            #0.5 GATE_N[element] = 1'b0;
            #1   GATE_N[element] = 1'b1;
            #0.5 T[element] = 1'b0;
            TB[element] = 1'b1;
        end
        #2 show("LOADED");

        // the write
        if (!$value$plusargs("cdb=%d", value)) value = 0;
        CDB = value;
        if (!$value$plusargs("dn=%d", value)) value = 0;
        DN = value;
        if (!$value$plusargs("mf=%d", value)) value = 0;
        MF = value;
        choose(first, firstSelect);
        if ($test$plusargs("tag")) begin
            T[first] = 1'b1;
            TB[first] = 1'b0;
        end
        if (second >= 0)
            choose(second, secondSelect);
        #2;
        fork
            begin
                if (late == first) #(skew);
                GATE_N[first] = 1'b0;
                #(pulse) GATE_N[first] = 1'b1;
            end
            if (second >= 0) begin
                if (late == second) #(skew);
                GATE_N[second] = 1'b0;
                #(pulse) GATE_N[second] = 1'b1;
            end
        join
        #3 show("WRITTEN");
        $finish;
    end
endmodule
