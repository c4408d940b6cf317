// ----------------------------------------------------------------
// slice_model_warning_bench.v   a bench that compiles with a warning
// ----------------------------------------------------------------
`timescale 1ns/1ps

module slice_model_warning_bench;
    wire [1:0] wide;

    hustl_slice dut (.CDB(wide));
endmodule
