// Logic of tauheat: period control on clk and the test counter on tclk.

`timescale 1ns / 1ps

module tauheat_digital (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [8:0] code,
    input  logic       tclk,
    input  logic       test_en,
    input  logic       heat_on,
    output logic [7:0] cap_en,
    output logic       invert,
    output logic       blank,
    output logic       phase,
    output logic       test_sdo,
    output logic       test_valid
);

    tauheat_ctrl ctrl (
        .clk    (clk),
        .rst_n  (rst_n),
        .code   (code),
        .cap_en (cap_en),
        .invert (invert),
        .blank  (blank),
        .phase  (phase)
    );

    tauheat_count counter (
        .tclk       (tclk),
        .rst_n      (rst_n),
        .test_en    (test_en),
        .heat_on    (heat_on),
        .test_sdo   (test_sdo),
        .test_valid (test_valid)
    );

endmodule
