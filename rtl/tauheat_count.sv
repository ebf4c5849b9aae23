// Production test counter of tauheat.
// After test_en rises, the first complete heater pulse (heat_on high) is measured in cycles of
// the 200 MHz tester clock tclk and the 8-bit count is shifted out MSB first on test_sdo while
// test_valid is high. Each heat_on edge flips a toggle flip-flop ahead of the synchronisers, so
// a pulse or gap shorter than one tclk period is still seen, and the heater level has a
// synchroniser of its own, so it is right even when heat_on is already high as reset ends. The
// count saturates at 255, and a heater that stays on or off for 255 cycles after arming reads
// 255 or 0, so the frame always comes.

`timescale 1ns / 1ps

module tauheat_count (
    input  logic tclk,
    input  logic rst_n,
    input  logic test_en,
    input  logic heat_on,
    output logic test_sdo,
    output logic test_valid
);

    // edge toggles in the heat_on domain
    logic rise_toggle, fall_toggle;

    always_ff @(posedge heat_on or negedge rst_n) begin
        if (!rst_n) rise_toggle <= 1'b0;
        else        rise_toggle <= ~rise_toggle;
    end

    always_ff @(negedge heat_on or negedge rst_n) begin
        if (!rst_n) fall_toggle <= 1'b0;
        else        fall_toggle <= ~fall_toggle;
    end

    // two-flop synchronisers and edge detection
    // The level is not the parity of the toggles. Reset clears both toggles, so a heat_on that
    // is high at the release (vdd up before vhv leaves the heater node at 0 V) would invert the
    // parity until the next reset.
    logic [2:0] rise_sync, fall_sync;
    logic [1:0] level_sync;
    logic [1:0] enable_sync;

    always_ff @(posedge tclk or negedge rst_n) begin
        if (!rst_n) begin
            rise_sync   <= 3'b000;
            fall_sync   <= 3'b000;
            level_sync  <= 2'b00;
            enable_sync <= 2'b00;
        end else begin
            rise_sync   <= {rise_sync[1:0], rise_toggle};
            fall_sync   <= {fall_sync[1:0], fall_toggle};
            level_sync  <= {level_sync[0], heat_on};
            enable_sync <= {enable_sync[0], test_en};
        end
    end

    wire rose     = rise_sync[2] ^ rise_sync[1];
    wire fell     = fall_sync[2] ^ fall_sync[1];
    wire level_on = level_sync[1];
    wire enabled  = enable_sync[1];

    // measurement sequence
    typedef enum logic [2:0] {IDLE, ARMED, COUNTING, SHIFTING, FINISHED} state_t;

    state_t     state;
    logic [7:0] count;
    logic [7:0] shift;
    logic [2:0] bit_index;

    always_ff @(posedge tclk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            count      <= 8'd0;
            shift      <= 8'd0;
            bit_index  <= 3'd0;
            test_sdo   <= 1'b0;
            test_valid <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    count <= 8'd0;
                    if (enabled) state <= ARMED;
                end

                // Both edges in one cycle are a pulse shorter than a cycle when the heater is off
                // after them, and a gap shorter than a cycle when it is on. After a gap the next
                // pulse has begun (the gap before code 511 at ss_cold is under 3 ns). The level
                // before the edges would not do, because the level flop sees an edge one toggle
                // clock-to-output delay ahead of the toggle's synchroniser.
                ARMED: begin
                    if (rose && fell && !level_on) begin
                        shift <= 8'd0;
                        state <= SHIFTING;
                    end else if (rose) begin
                        count <= 8'd1;
                        state <= COUNTING;
                    end else if (count == 8'd255) begin
                        shift <= level_on ? 8'd255 : 8'd0;
                        state <= SHIFTING;
                    end else begin
                        count <= count + 8'd1;
                    end
                end

                COUNTING: begin
                    if (fell || count == 8'd255) begin
                        shift <= count;
                        state <= SHIFTING;
                    end else begin
                        count <= count + 8'd1;
                    end
                end

                SHIFTING: begin
                    test_valid <= 1'b1;
                    test_sdo   <= shift[7];
                    shift      <= {shift[6:0], 1'b0};
                    bit_index  <= bit_index + 3'd1;
                    if (bit_index == 3'd7) state <= FINISHED;
                end

                FINISHED: begin
                    test_valid <= 1'b0;
                    test_sdo   <= 1'b0;
                    bit_index  <= 3'd0;
                    if (!enabled) state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
