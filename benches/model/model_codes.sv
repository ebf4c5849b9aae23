// Model sweep of the model bench: every code once, one a period, after reset and blank.

`timescale 1ns / 1ps

module model_codes #(
    parameter PARAMS = "model.params"
);

    localparam real PERIOD_NS = 500.0;
    localparam int  LEAD_PERIODS = 6;
    localparam int  TAIL_PERIODS = 2;

    logic       clk = 1'b0, rst_n = 1'b1;
    logic [8:0] code = 9'd0;
    logic [4:0] trim;
    logic       heat_on, test_sdo, test_valid;
    int         trim_value;

    tauheat_model #(.PARAMS(PARAMS)) dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .code       (code),
        .trim       (trim),
        .test_en    (1'b0),
        .tclk       (1'b0),
        .heat_on    (heat_on),
        .test_sdo   (test_sdo),
        .test_valid (test_valid)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    initial begin
        if (!$value$plusargs("trim=%d", trim_value) || trim_value < 0 || trim_value > 31)
            $fatal(1, "model_codes: give +trim=N with N from 0 to 31");
        trim = trim_value[4:0];

        // a falling edge of rst_n, since the logic resets on one
        #5 rst_n = 1'b0;
        #10 rst_n = 1'b1;

        // code 0 through reset and blank, then the sweep, each code set between edges
        repeat (LEAD_PERIODS) @(negedge clk);
        for (int value = 0; value < 512; value++) begin
            code = value[8:0];
            @(negedge clk);
        end
        code = 9'd0;
        repeat (TAIL_PERIODS) @(negedge clk);
        $finish;
    end

endmodule
