// The logic's top behind one input and one output vector, for ngspice's d_cosim.
// d_cosim connects the first node of its list to the leftmost bit, so the vectors are declared
// in ascending order and index k is the k-th node of the deck's list.
`timescale 1ns / 1ps

module tauheat_logic (
    input  logic [0:13] in,
    output logic [0:12] out
);

    logic [7:0] cap_en;
    logic       invert, blank, phase, test_sdo, test_valid;

    tauheat_digital digital (
        .clk        (in[0]),
        .rst_n      (in[1]),
        .code       ({in[10], in[9], in[8], in[7], in[6], in[5], in[4], in[3], in[2]}),
        .tclk       (in[11]),
        .test_en    (in[12]),
        .heat_on    (in[13]),
        .cap_en     (cap_en),
        .invert     (invert),
        .blank      (blank),
        .phase      (phase),
        .test_sdo   (test_sdo),
        .test_valid (test_valid)
    );

    // cap_en[0] first
    assign out = {cap_en[0], cap_en[1], cap_en[2], cap_en[3], cap_en[4], cap_en[5], cap_en[6],
                  cap_en[7], invert, blank, phase, test_sdo, test_valid};

endmodule
