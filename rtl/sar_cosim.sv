// Search wrapped with one input and one output vector for d_cosim.

`timescale 1ns / 1ps

module sar_cosim (
    input  logic [2:0] inputs,   // clk, rst_n, cmp
    output logic [7:0] outputs   // code[5:0], done, cal_en
);

    sar_search search (
        .clk    (inputs[2]),
        .rst_n  (inputs[1]),
        .cmp    (inputs[0]),
        .code   (outputs[7:2]),
        .done   (outputs[1]),
        .cal_en (outputs[0])
    );

endmodule
