// The tauheat macro in the model: the logic's top as it is, around the real-number analog blocks.

`timescale 1ns / 1ps

module tauheat_model #(
    parameter PARAMS = "model/nominal.params"
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [8:0] code,
    input  logic [4:0] trim,
    input  logic       test_en,
    input  logic       tclk,
    output logic       heat_on,
    output logic       test_sdo,
    output logic       test_valid
);

    logic [7:0] cap_en;
    logic       invert, blank, phase;

    tauheat_digital digital (
        .clk        (clk),
        .rst_n      (rst_n),
        .code       (code),
        .tclk       (tclk),
        .test_en    (test_en),
        .heat_on    (heat_on),
        .cap_en     (cap_en),
        .invert     (invert),
        .blank      (blank),
        .phase      (phase),
        .test_sdo   (test_sdo),
        .test_valid (test_valid)
    );

    tauheat_analog #(.PARAMS(PARAMS)) analog (
        .clk     (clk),
        .rst_n   (rst_n),
        .cap_en  (cap_en),
        .invert  (invert),
        .blank   (blank),
        .trim    (trim),
        .heat_on (heat_on)
    );

endmodule
