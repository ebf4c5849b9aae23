// Period control of tauheat.
// The duty code is registered at each rising clock edge and drives the ramp that this edge
// releases. Codes 256 to 511 invert the low eight bits, so the pulse runs from the crossing to
// the next onset tap instead. phase toggles every period to swap the two reference capacitors,
// and blank keeps the heater off from reset until three full periods have passed. The first
// threshold is valid only after one whole integration, and the comparators must then store their
// offsets at it for a period before the first live ramp.

`timescale 1ns / 1ps

module tauheat_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [8:0] code,
    output logic [7:0] cap_en,
    output logic       invert,
    output logic       blank,
    output logic       phase
);

    // reset synchroniser: asserted at once, released on a clock edge
    logic [1:0] rst_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end

    wire run_n = rst_sync[1];

    // code register
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            cap_en <= 8'd0;
            invert <= 1'b0;
        end else begin
            cap_en <= code[8] ? ~code[7:0] : code[7:0];
            invert <= code[8];
        end
    end

    // reference swap
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) phase <= 1'b0;
        else        phase <= ~phase;
    end

    // blank for three full periods
    logic [1:0] periods;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            periods <= 2'd0;
            blank   <= 1'b1;
        end else begin
            if (periods != 2'd3) periods <= periods + 2'd1;
            blank <= (periods < 2'd3);
        end
    end

endmodule
