// ============================================================================
// fcount_cosim.sv  counter wrapper for ngspice d_cosim
// ============================================================================
// One input and one output vector, because Verilator's vlnggen reorders
// separate ports. d_cosim lists a vector's nodes from the MSB down.
`timescale 1ns / 1ps

module fcount_cosim #(
    parameter int SETTLE = 8,
    parameter int WINDOW = 128
) (
    input  logic [7:0]  inputs,
    output logic [11:0] outputs
);

    // ------------------------------------------------------------ bit map
    // inputs  = {refclk, rst_n, test, ccode[3:0], fdiv}
    // outputs = {tdo, valid, code[9:0]}
    fcount #(
        .SETTLE (SETTLE),
        .WINDOW (WINDOW)
    ) counter (
        .refclk (inputs[7]),
        .rst_n  (inputs[6]),
        .test   (inputs[5]),
        .ccode  (inputs[4:1]),
        .fdiv   (inputs[0]),
        .code   (outputs[9:0]),
        .valid  (outputs[10]),
        .tdo    (outputs[11])
    );

endmodule
