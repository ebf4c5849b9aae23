// Reset test of the logic around the real-number model: unknown outputs after resets at random points

`timescale 1ns / 1ps

module tauheat_reset_tb;

    parameter string PARAMS = "model/nominal.params";
    parameter int    TRIALS = 16;
    parameter int    SEED = 20261222;

    localparam real PERIOD = 500.0;
    localparam real TCLK_PERIOD = 5.0;
    localparam real ARM_AFTER = 3300.0;

    // sample points after each release, through the synchroniser edges, blank, live periods and
    // a counter frame
    localparam int POINTS = 18;
    real sample_after [POINTS] = '{0.5, 3.0, 20.0, 100.0, 400.0, 800.0, 1200.0, 1700.0,
                                   2200.0, 2700.0, 3200.0, 3350.0, 3500.0, 3700.0, 3900.0,
                                   4200.0, 4600.0, 5000.0};

    logic       clk = 1'b0;
    logic       tclk = 1'b0;
    logic       rst_n = 1'bx;
    logic [8:0] code = 'x;
    logic [4:0] trim = 'x;
    logic       test_en = 1'bx;
    wire        heat_on, test_sdo, test_valid;

    tauheat_model #(.PARAMS(PARAMS)) dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .code       (code),
        .trim       (trim),
        .test_en    (test_en),
        .tclk       (tclk),
        .heat_on    (heat_on),
        .test_sdo   (test_sdo),
        .test_valid (test_valid)
    );

    // clocks, with tclk at an odd offset so that neither is tied to the other
    always #(PERIOD / 2) clk = ~clk;

    initial begin
        #1.7;
        forever #(TCLK_PERIOD / 2) tclk = ~tclk;
    end

    // fixed-seed random times
    int seed = SEED;

    function automatic real random_ns(input real low, input real high);
        int unsigned draw;
        draw = $random(seed);
        return low + (high - low) * (draw % 1000000) / 1.0e6;
    endfunction

    // unknown outputs
    int samples = 0;
    int unknowns = 0;

    task automatic sample(input int trial, input real after_ns);
        logic [13:0] outputs;
        outputs = {dut.cap_en, dut.invert, dut.blank, dut.phase, test_sdo, test_valid, heat_on};
        samples++;
        for (int bit_index = 0; bit_index < 14; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknowns++;
        if ($isunknown(outputs))
            $display("UNKNOWN trial %0d at %.1f ns after the release: cap_en %b invert %b blank %b phase %b test_sdo %b test_valid %b heat_on %b",
                     trial, after_ns, dut.cap_en, dut.invert, dut.blank, dut.phase, test_sdo,
                     test_valid, heat_on);
    endtask

    // trials
    // Each trial drives every input unknown with both clocks running, asserts the reset at a
    // random point, drives the inputs to random known values during the reset and releases it
    // at a random point. The first trial starts from the unknown state of time 0.
    initial begin
        realtime release_time;

        for (int trial = 0; trial < TRIALS; trial++) begin
            rst_n = 1'bx;
            code = 'x;
            trim = 'x;
            test_en = 1'bx;
            #(random_ns(300.0, 1500.0));

            rst_n = 1'b0;
            #(random_ns(1.0, 300.0));
            code = $random(seed);
            trim = $random(seed);
            test_en = 1'b0;
            #(random_ns(10.0, 900.0));

            rst_n = 1'b1;
            release_time = $realtime;
            fork
                begin
                    #(ARM_AFTER);
                    test_en = 1'b1;
                    #20 test_en = 1'b0;
                end
                for (int point = 0; point < POINTS; point++) begin
                    #(release_time + sample_after[point] - $realtime);
                    sample(trial, sample_after[point]);
                end
            join
        end

        $display("result samples %0d", samples);
        $display("result reset_unknowns %0d", unknowns);
        $display("result end");
        $finish;
    end

    initial begin
        #(TRIALS * 10_000.0);
        $fatal(1, "reset test did not finish");
    end

endmodule
