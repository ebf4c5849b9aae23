// Real-number model of the analog blocks of tauheat.
// Each rising clock edge releases the main ramp and the onset replica at the end of settle. The
// threshold is what I_ref put on a reference capacitor over the previous clock period, so the main
// ramp crosses it after (C(code) / C_ref) (I_ref / I_ramp) T plus the comparator's lag at the
// ramp's slope. The pulse former's flags, the inversion of the upper half and the output chain's
// rise and fall delays then give the heater pulse, and each period's width is reported.

`timescale 1ns / 1ps

module tauheat_analog #(
    parameter PARAMS = "model/nominal.params"
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] cap_en,
    input  logic       invert,
    input  logic       blank,
    input  logic [4:0] trim,
    output logic       heat_on
);

    localparam int MAX_LAG_POINTS = 16;

    // parameters, from PARAMS
    real t_settle_ns, t_release_ns;
    real c_zero_ff, c_ref_ff, c_onset_ff;
    real c_bit_ff [8];
    real i_ref_ua, i_onset_ua;
    real i_ramp_ua [32];
    int  lag_points;
    real lag_slope_mv_ns [MAX_LAG_POINTS];
    real lag_ns [MAX_LAG_POINTS];
    real t_onset_rise_ns, t_onset_fall_ns, t_cross_rise_ns, t_cross_fall_ns;
    real t_heat_on_ns, t_heat_off_ns;

    // results of the latest finished period
    int   done_period;
    int   done_code;
    real  done_width_ns;
    real  done_duty_pct;
    event period_done;

    // parameter file: one "name value" pair a line, # for comments
    function automatic real parameter_value(input string name);
        int    fd, n, line_number, found;
        string line, key;
        real   number, value;

        fd = $fopen(PARAMS, "r");
        if (fd == 0) $fatal(1, "model: cannot open parameter file %s", PARAMS);
        line_number = 0;
        found = 0;
        while (!$feof(fd)) begin
            line = "";
            n = $fgets(line, fd);
            line_number++;
            if (n == 0 || line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            if ($sscanf(line, "%s %f", key, number) != 2)
                $fatal(1, "model: %s line %0d cannot be read: %s", PARAMS, line_number, line);
            if (key == name) begin
                if (found) $fatal(1, "model: %s sets %s twice", PARAMS, name);
                value = number;
                found = 1;
            end
        end
        $fclose(fd);
        if (!found) $fatal(1, "model: %s has no %s", PARAMS, name);
        return value;
    endfunction

    function automatic real positive(input string name);
        real value;
        value = parameter_value(name);
        if (!(value > 0.0)) $fatal(1, "model: %s = %g must be positive", name, value);
        return value;
    endfunction

    initial begin
        t_settle_ns     = positive("t_settle_ns");
        t_release_ns    = positive("t_release_ns");
        c_zero_ff       = positive("c_zero_ff");
        c_ref_ff        = positive("c_ref_ff");
        c_onset_ff      = positive("c_onset_ff");
        i_ref_ua        = positive("i_ref_ua");
        i_onset_ua      = positive("i_onset_ua");
        t_onset_rise_ns = parameter_value("t_onset_rise_ns");
        t_onset_fall_ns = parameter_value("t_onset_fall_ns");
        t_cross_rise_ns = parameter_value("t_cross_rise_ns");
        t_cross_fall_ns = parameter_value("t_cross_fall_ns");
        t_heat_on_ns    = positive("t_heat_on_ns");
        t_heat_off_ns   = positive("t_heat_off_ns");
        if (t_release_ns <= t_settle_ns) $fatal(1, "model: the ramp is released before settle rises");

        for (int bit_index = 0; bit_index < 8; bit_index++)
            c_bit_ff[bit_index] = positive($sformatf("c_bit%0d_ff", bit_index));
        for (int code = 0; code < 32; code++)
            i_ramp_ua[code] = positive($sformatf("i_ramp%0d_ua", code));

        // comparator lag against the ramp's slope, slopes rising
        lag_points = int'(parameter_value("lag_points"));
        if (lag_points < 2 || lag_points > MAX_LAG_POINTS)
            $fatal(1, "model: lag_points = %0d is outside 2 to %0d", lag_points, MAX_LAG_POINTS);
        for (int point = 0; point < lag_points; point++) begin
            lag_slope_mv_ns[point] = positive($sformatf("lag_slope%0d_mv_ns", point));
            lag_ns[point]          = parameter_value($sformatf("lag%0d_ns", point));
            if (point > 0 && lag_slope_mv_ns[point] <= lag_slope_mv_ns[point - 1])
                $fatal(1, "model: lag slopes must rise");
        end
    end

    // lag at a slope, linear in log(slope) between points and flat beyond the ends
    function automatic real lag(input real slope_mv_ns);
        real share;
        if (slope_mv_ns <= lag_slope_mv_ns[0]) return lag_ns[0];
        if (slope_mv_ns >= lag_slope_mv_ns[lag_points - 1]) return lag_ns[lag_points - 1];
        for (int point = 1; point < lag_points; point++)
            if (slope_mv_ns <= lag_slope_mv_ns[point]) begin
                share = $ln(slope_mv_ns / lag_slope_mv_ns[point - 1])
                      / $ln(lag_slope_mv_ns[point] / lag_slope_mv_ns[point - 1]);
                return lag_ns[point - 1] + share * (lag_ns[point] - lag_ns[point - 1]);
            end
        return lag_ns[lag_points - 1];
    endfunction

    // ramp delays of one period
    // threshold: vth = I_ref T / C_ref (uA ns / fF = V)
    // main ramp: C(code) vth / I_ramp(trim) plus the lag at I_ramp / C(code)
    function automatic real ramp_capacitance(input logic [7:0] enables);
        real capacitance = c_zero_ff;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (enables[bit_index]) capacitance += c_bit_ff[bit_index];
        return capacitance;
    endfunction

    function automatic real crossing_delay(input real window_ns, input logic [7:0] enables,
                                           input logic [4:0] trim_code);
        real vth, capacitance, current;
        vth = i_ref_ua * window_ns / c_ref_ff;
        capacitance = ramp_capacitance(enables);
        current = i_ramp_ua[trim_code];
        return t_release_ns + capacitance * vth / current + lag(1000.0 * current / capacitance);
    endfunction

    function automatic real onset_delay(input real window_ns);
        real vth;
        vth = i_ref_ua * window_ns / c_ref_ff;
        return t_release_ns + c_onset_ff * vth / i_onset_ua + lag(1000.0 * i_onset_ua / c_onset_ff);
    endfunction

    // pulse former state
    // Events carry the reset epoch and their period, so a reset drops every event in flight and
    // a crossing that comes after the next settle (the ramp has been reset) is lost.
    int   epoch = 0;
    int   period = 0;
    real  last_edge_ns = -1.0;
    real  clock_period_ns = 0.0;
    logic crossed = 0, led = 0, invert_held = 0, blank_held = 1, blank_settled = 1;
    logic pwm;

    // the period whose pulse is open, and the start of that pulse at the heater
    int   open_period = -1;
    int   open_code = 0;
    real  open_start_ns = 0.0;
    logic [8:0] period_code [0:3];

    assign pwm = (invert_held ^ (led & ~crossed)) & ~blank & ~blank_held & rst_n;

    task automatic finish_period(input int owner, input int code, input real width_ns);
        done_period   = owner;
        done_code     = code;
        done_width_ns = width_ns < 0.0 ? 0.0 : width_ns;
        done_duty_pct = clock_period_ns > 0.0 ? 100.0 * done_width_ns / clock_period_ns : 0.0;
        if ($test$plusargs("model_trace"))
            $display("model period %0d code %0d width %.3f ns duty %.4f %%", done_period, done_code,
                     done_width_ns, done_duty_pct);
        -> period_done;
    endtask

    task automatic open_pulse(input int owner, input int code, input real start_ns);
        open_period   = owner;
        open_code     = code;
        open_start_ns = start_ns;
    endtask

    task automatic close_pulse(input real end_ns);
        if (open_period >= 0) finish_period(open_period, open_code, end_ns - open_start_ns);
        open_period = -1;
    endtask

    // onset and crossing, timed where they reach the pulse latch's output
    // path_ns is the pulse former's delay that the event already carries, so the heater's edges
    // are taken from the comparator's edge plus the delay of the way the output moves.
    task automatic onset_event(input int event_epoch, input int owner, input real delay_ns,
                               input real path_ns, input logic [8:0] code);
        real comparator_ns;
        #(delay_ns);
        if (event_epoch != epoch || owner != period || !rst_n) return;
        comparator_ns = $realtime - path_ns;

        // an upper-half pulse ends here, whatever follows
        if (invert_held && !blank_held)
            close_pulse(comparator_ns + t_onset_fall_ns + t_heat_off_ns);

        led         = 1'b1;
        invert_held = code[8];
        blank_held  = blank;
        if (blank_held) return;

        // a lower-half pulse starts here unless its crossing came first
        if (!code[8]) begin
            if (crossed) finish_period(owner, code, 0.0);
            else         open_pulse(owner, code, comparator_ns + t_onset_rise_ns + t_heat_on_ns);
        end else if (crossed) begin
            // upper half crossed ahead of the onset: the heater stays on for the whole period
            open_pulse(owner, code, comparator_ns + t_onset_fall_ns + t_heat_off_ns);
        end
    endtask

    task automatic crossing_event(input int event_epoch, input int owner, input real delay_ns,
                                  input real path_ns, input logic [8:0] code);
        real comparator_ns;
        #(delay_ns);
        if (event_epoch != epoch || owner != period || !rst_n) return;
        comparator_ns = $realtime - path_ns;
        crossed = 1'b1;
        if (!led || blank_held) return;
        if (!invert_held) close_pulse(comparator_ns + t_cross_fall_ns + t_heat_off_ns);
        else              open_pulse(owner, code, comparator_ns + t_cross_rise_ns + t_heat_on_ns);
    endtask

    // one period
    // The logic's outputs of this edge have settled when settle rises. A lower-half pulse whose
    // crossing never came ends there, because settle clears the onset flag.
    always @(posedge clk) begin : clock_edge
        real now_ns, window_ns, onset_ns, cross_ns, onset_path, cross_path;
        int  edge_epoch;
        logic [8:0] code;

        now_ns = $realtime;
        window_ns = last_edge_ns < 0.0 ? 0.0 : now_ns - last_edge_ns;
        if (last_edge_ns >= 0.0) clock_period_ns = window_ns;
        last_edge_ns = now_ns;
        edge_epoch = epoch;

        if (rst_n) begin
            #(t_settle_ns);
            if (edge_epoch == epoch && rst_n) begin
                period = period + 1;
                if (open_period >= 0 && !invert_held && led && !crossed)
                    close_pulse($realtime + t_onset_fall_ns + t_heat_off_ns);
                crossed       = 1'b0;
                led           = 1'b0;
                blank_settled = blank;

                if (!blank_settled && window_ns > 0.0) begin
                    code = invert ? {1'b1, ~cap_en} : {1'b0, cap_en};
                    onset_ns = onset_delay(window_ns) - t_settle_ns;
                    cross_ns = crossing_delay(window_ns, cap_en, trim) - t_settle_ns;
                    onset_path = code[8] ? t_onset_fall_ns : t_onset_rise_ns;
                    cross_path = code[8] ? t_cross_rise_ns : t_cross_fall_ns;
                    fork
                        onset_event(epoch, period, onset_ns + onset_path, onset_path, code);
                        crossing_event(epoch, period, cross_ns + cross_path, cross_path, code);
                    join_none
                end
            end
        end
    end

    // reset: flags held, every event dropped, an open pulse ends
    always @(negedge rst_n) begin
        epoch         = epoch + 1;
        blank_settled = 1'b1;
        blank_held    = 1'b1;
        invert_held   = 1'b0;
        last_edge_ns  = -1.0;
        close_pulse($realtime + t_heat_off_ns);
    end

    // output chain, inertial: a pulse shorter than the delay does not reach the heater
    int output_event = 0;

    task automatic drive_heater(input int token, input logic level);
        #(level ? t_heat_on_ns : t_heat_off_ns);
        if (token == output_event) heat_on = level;
    endtask

    initial heat_on = 1'b0;

    always @(pwm) begin
        output_event = output_event + 1;
        fork drive_heater(output_event, pwm); join_none
    end

endmodule
