// ----------------------------------------------------------------
// slice_model_pins.vh   pin macros of the slice model testbenches
// ----------------------------------------------------------------
`define PAIR(e, k) .S``e``_``k(S[e][k]), .SB``e``_``k(SB[e][k])
`define PAIRS3(e) `PAIR(e, 0), `PAIR(e, 1), `PAIR(e, 2)
`define PAIRS4(e) `PAIRS3(e), `PAIR(e, 3)
`define PAIRS5(e) `PAIRS4(e), `PAIR(e, 4)
`define ELEMENT(e) .T``e(T[e]), .TB``e(TB[e]), .GATE_N``e(GATE_N[e])
