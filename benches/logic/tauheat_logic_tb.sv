// Self-checking testbench of the logic around the real-number model

`timescale 1ns / 1ps

module tauheat_logic_tb;

    parameter string PARAMS = "model/nominal.params";

    localparam real PERIOD = 500.0;
    localparam real TCLK_PERIOD = 5.0;
    // The specification's 2 counts. Against the model's clean edges the counter should be within
    // one count (tester-cycle quantisation), so the worst error is printed too.
    localparam int  COUNT_TOLERANCE = 2;

    // The model's design values put the crossing at code 0 only 0.7 ns after the onset at mid
    // trim, less than the output chain's 2 ns, so heat_on shows no pulse at codes 0 and 1 and no
    // gap at 510 and 511 there. Trim 0 slows the main ramp until the pulse at code 0 is 3.3 ns
    // and the gap at 511 is 2.3 ns, the short pulse and gap that the counter must catch.
    localparam logic [4:0] TRIM_CODES = 5'd16;
    localparam logic [4:0] TRIM_COUNTS = 5'd0;

    logic       clk = 1'b0;
    logic       tclk = 1'b1;
    logic       rst_n = 1'bx;
    logic [8:0] code = 9'd0;
    logic [4:0] trim = TRIM_CODES;
    logic       test_en = 1'b0;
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

    // clocks
    // Both clocks rise together at first, on every period clock edge. A slip stretches one low
    // phase of tclk by half a tester cycle, which moves its edges half a cycle later.
    logic tclk_slip = 1'b0;
    logic tclk_shifted = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    always begin
        #(TCLK_PERIOD / 2) tclk = ~tclk;
        if (!tclk && tclk_slip) begin
            tclk_slip = 1'b0;
            tclk_shifted = ~tclk_shifted;
            #(TCLK_PERIOD / 2);
        end
    end

    task automatic set_tclk_phase(input logic shifted);
        if (tclk_shifted != shifted) begin
            tclk_slip = 1'b1;
            wait (!tclk_slip);
            @(posedge tclk);
        end
    endtask

    // check bookkeeping
    int  checks = 0;
    int  failures = 0;
    real worst_error = 0.0;
    wire blank = dut.blank;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // model periods
    int  last_done_code;
    real last_done_width;
    int  done_count = 0;

    always @(dut.analog.period_done) begin
        last_done_code  = dut.analog.done_code;
        last_done_width = dut.analog.done_width_ns;
        done_count++;
    end

    // heat_on stuck high from the release while vhv is still off
    logic vhv_off = 1'b0;

    always @(vhv_off) begin
        if (vhv_off) force dut.digital.counter.heat_on = 1'b1;
        else         release dut.digital.counter.heat_on;
    end

    // reset and blank
    // Two edges clear the reset synchroniser and the next three start blank periods, so blank
    // must fall at the sixth edge after the release and not before.
    task automatic reset_and_release(input string label);
        @(negedge clk);
        #(PERIOD / 10);
        rst_n = 1'b0;
        #0.1;
        check(blank === 1'b1, $sformatf("%s: blank %b just after rst_n fell", label, blank));
        check(dut.cap_en === 8'd0 && dut.invert === 1'b0 && dut.phase === 1'b0,
              $sformatf("%s: cap_en %h invert %b phase %b in reset", label, dut.cap_en, dut.invert,
                        dut.phase));
        repeat (2) @(posedge clk);
        #(PERIOD / 5);
        rst_n = 1'b1;
        #1;
        check(blank === 1'b1, $sformatf("%s: blank %b at the release", label, blank));

        for (int edge_number = 1; edge_number <= 7; edge_number++) begin
            logic phase_before;
            phase_before = dut.phase;
            @(posedge clk);
            #1;
            check(blank === (edge_number < 6),
                  $sformatf("%s: blank %b after edge %0d of the release", label, blank, edge_number));
            if (edge_number <= 2)
                check(dut.phase === 1'b0,
                      $sformatf("%s: phase %b at synchroniser edge %0d", label, dut.phase,
                                edge_number));
            else
                check(dut.phase === ~phase_before,
                      $sformatf("%s: phase did not toggle at edge %0d", label, edge_number));
            if (edge_number >= 3)
                check(dut.cap_en === expected_cap_en(code) && dut.invert === code[8],
                      $sformatf("%s: code %0d gave cap_en %h invert %b at edge %0d", label, code,
                                dut.cap_en, dut.invert, edge_number));
        end
    endtask

    function automatic logic [7:0] expected_cap_en(input logic [8:0] value);
        return value[8] ? ~value[7:0] : value[7:0];
    endfunction

    // every code, one a period
    task automatic code_sweep();
        logic [7:0] cap_before;
        logic       invert_before, phase_before;

        for (int value = 0; value < 512; value++) begin
            @(negedge clk);
            cap_before = dut.cap_en;
            invert_before = dut.invert;
            code = value[8:0];
            #(PERIOD / 2 - 1);
            check(dut.cap_en === cap_before && dut.invert === invert_before,
                  $sformatf("code %0d reached cap_en or invert ahead of its edge", value));
            phase_before = dut.phase;
            @(posedge clk);
            #1;
            check(dut.cap_en === expected_cap_en(value[8:0]) && dut.invert === value[8],
                  $sformatf("code %0d gave cap_en %h invert %b", value, dut.cap_en, dut.invert));
            check(dut.phase === ~phase_before, $sformatf("phase did not toggle at code %0d", value));
            check(blank === 1'b0, $sformatf("blank %b at code %0d", blank, value));
        end
    endtask

    // one count against the model's pulse
    // The code is taken at edge E and the counter is armed 30 ns ahead of edge E + 1, so it
    // measures the pulse that rises first after arming. That is the pulse of period E + 1, or for
    // an upper-half code the one that starts at that period's crossing. Its width is that of the
    // first period the model finishes after the rise. The frame is watched from the arming on,
    // because a counter that takes the wrong edge can send it before the pulse ends.
    task automatic measure(input int value, input string label);
        realtime arm_time, rise_time;
        int      done_before, bits, count;
        real     width, error;
        bit      rose, framed;
        string   clock_label;

        clock_label = tclk_shifted ? "half a cycle late" : "on the clock edges";
        @(negedge clk);
        code = value[8:0];
        @(posedge clk);
        #(PERIOD - 30.0);
        arm_time = $realtime;
        test_en = 1'b1;
        rose = 0;
        framed = 0;
        bits = 0;
        count = 0;
        width = -1.0;

        fork
            #20 test_en = 1'b0;

            // the pulse and its width
            begin
                fork
                    begin
                        @(posedge heat_on);
                        rose = 1;
                    end
                    #(3 * PERIOD);
                join_any
                disable fork;
                rise_time = $realtime;
                if (rose) begin
                    done_before = done_count;
                    wait (done_count > done_before);
                    width = last_done_width;
                end
            end

            // the frame, sampled mid-bit while test_valid is high
            begin
                fork
                    begin
                        @(posedge test_valid);
                        framed = 1;
                    end
                    #(4 * PERIOD);
                join_any
                disable fork;
                while (framed && bits < 16) begin
                    @(negedge tclk);
                    if (test_valid !== 1'b1) break;
                    check(test_sdo === 1'b0 || test_sdo === 1'b1,
                          $sformatf("%s code %0d: test_sdo %b in the frame", label, value, test_sdo));
                    count = 2 * count + (test_sdo === 1'b1);
                    bits++;
                end
            end
        join

        check(rose, $sformatf("%s code %0d: no heater pulse after arming", label, value));
        check(framed, $sformatf("%s code %0d: no frame", label, value));
        if (!rose || !framed) return;
        check(rise_time - arm_time >= 4 * TCLK_PERIOD,
              $sformatf("%s code %0d: heater rose %.1f ns after arming, too close to tell the pulse",
                        label, value, rise_time - arm_time));
        check(last_done_code == value,
              $sformatf("%s code %0d: the model finished a period at code %0d", label, value,
                        last_done_code));
        check(bits == 8, $sformatf("%s code %0d: frame of %0d bits", label, value, bits));

        error = count - width / TCLK_PERIOD;
        if (error < 0) error = -error;
        $display("counter %s code %0d tclk %s width %.3f ns count %0d error %.2f", label, value,
                 clock_label, width, count, error);
        check(error <= COUNT_TOLERANCE,
              $sformatf("%s code %0d: count %0d against %.3f ns (%.2f tester cycles)", label, value,
                        count, width, width / TCLK_PERIOD));
        worst_error = error > worst_error ? error : worst_error;
    endtask

    int  count_codes[8] = '{0, 1, 128, 255, 256, 384, 510, 511};
    int  vdd_first_codes[3] = '{0, 384, 511};

    // sequence
    initial begin
        #(PERIOD / 5);
        reset_and_release("power-up");
        code_sweep();

        // reset in a live period with the heater on
        @(negedge clk);
        code = 9'd448;
        repeat (2) @(posedge clk);
        #100;
        check(heat_on === 1'b1, "heater not on at code 448 ahead of the reset");
        reset_and_release("reset at code 448");

        // counts at both tester clock phases
        trim = TRIM_COUNTS;
        foreach (count_codes[i]) measure(count_codes[i], "after reset");
        set_tclk_phase(1'b1);
        foreach (count_codes[i]) measure(count_codes[i], "after reset");

        // vdd first: heat_on is high through the release and falls when vhv comes up
        set_tclk_phase(1'b0);
        @(negedge clk);
        rst_n = 1'b0;
        vhv_off = 1'b1;
        repeat (2) @(posedge clk);
        #(PERIOD / 5);
        rst_n = 1'b1;
        #1000;
        check(dut.digital.counter.heat_on === 1'b1, "heat_on not high while vhv is off");
        vhv_off = 1'b0;
        #1;
        check(dut.digital.counter.heat_on === 1'b0, "heat_on still high after vhv came up in blank");
        repeat (6) @(posedge clk);
        foreach (vdd_first_codes[i]) measure(vdd_first_codes[i], "vdd first");
        set_tclk_phase(1'b1);
        foreach (vdd_first_codes[i]) measure(vdd_first_codes[i], "vdd first");

        $display("result checks %0d", checks);
        $display("result count_error %.3f", worst_error);
        $display("result failures %0d", failures);
        $display("result end");
        $finish;
    end

    // Every step above waits a bounded time, so a run past this point is a fault of the bench.
    initial begin
        #2_000_000;
        $fatal(1, "logic bench did not finish");
    end

endmodule
