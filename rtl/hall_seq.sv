// ----------------------------------------------------------------------------
// hall_seq.sv   phase sequencer of the Hall front end
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module hall_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic spin_dir,
    input  logic test_en,
    output logic ph1,
    output logic ph2,
    output logic ph3,
    output logic ph4,
    output logic rst,
    output logic hold,
    output logic chop,
    output logic test_sel,
    output logic test_pol,
    output logic valid
);

    localparam int unsigned FRAME_CYCLES = 68;
    localparam int unsigned RESET_FIRST  = 1;
    localparam int unsigned RESET_LAST   = 3;
    localparam int unsigned WINDOW_FIRST = 4;
    localparam int unsigned POLARITY_SET = 2;

    // Reset synchronizer
    logic [1:0] reset_sync;
    logic       reset_released;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_released = reset_sync[1];

    // Cycle count
    logic [6:0] cycle;
    logic [6:0] cycle_next;
    logic       frame_start;

    assign cycle_next  = (cycle == 7'(FRAME_CYCLES - 1)) ? 7'd0 : cycle + 7'd1;
    assign frame_start = (cycle_next == 7'd0);

    // Held in the last cycle during reset, so the first frame starts at cycle 0.
    always_ff @(posedge clk or negedge reset_released)
        if (!reset_released) cycle <= 7'(FRAME_CYCLES - 1);
        else                 cycle <= cycle_next;

    // First frame under way. The cycle count waits in the last cycle during
    // reset, where valid must not rise.
    logic started;

    always_ff @(posedge clk or negedge reset_released)
        if (!reset_released)  started <= 1'b0;
        else if (frame_start) started <= 1'b1;

    // Frame settings
    logic direction;
    logic test_frame;
    logic test_previous;

    always_ff @(posedge clk or negedge reset_released)
        if (!reset_released) begin
            direction     <= 1'b0;
            test_frame    <= 1'b0;
            test_previous <= 1'b0;
        end else if (frame_start) begin
            direction     <= spin_dir;
            test_frame    <= test_en;
            test_previous <= test_frame;
        end

    // Hold in cycle 0, reset in cycles 1 to 3, window in cycles 4 to 67.
    // hold stays high through the reset, where it keeps the plate-bias trim
    // held, and the front end opens the junctions only while rst is low. The
    // power-on reset asserts rst alone, so the trim settles freely there.
    always_ff @(posedge clk or negedge reset_released)
        if (!reset_released) begin
            rst      <= 1'b1;
            hold     <= 1'b0;
            test_sel <= 1'b0;
        end else begin
            rst      <= (cycle_next >= 7'(RESET_FIRST)) && (cycle_next <= 7'(RESET_LAST));
            hold     <= (cycle_next <= 7'(RESET_LAST));
            test_sel <= test_frame && (cycle_next >= 7'(WINDOW_FIRST));
        end

    // Test polarity changes inside the reset, away from every other edge.
    always_ff @(posedge clk or negedge reset_released)
        if (!reset_released)
            test_pol <= 1'b0;
        else if (cycle_next == 7'(POLARITY_SET))
            test_pol <= test_frame && test_previous && !test_pol;

    // Spin phase, one cycle ahead. The spin runs in the frame's direction
    // while the chopper is in state A and against it in state B. The charge
    // that a spin edge leaves on INP and INN integrates with the same sign in
    // both chopper states, and the part of it whose sign follows the
    // direction of the step cancels because the window holds 32 forward and
    // 32 reverse edges (counting its first, each between neighbouring
    // phases).
    logic [3:0] phase_next;
    logic       reverse_next;

    assign reverse_next = direction ^ cycle_next[3];

    always_ff @(posedge clk or negedge reset_released)
        if (!reset_released) phase_next <= 4'b0001;
        else case (cycle_next[1:0])
            2'd0:    phase_next <= 4'b0001;
            2'd1:    phase_next <= reverse_next ? 4'b1000 : 4'b0010;
            2'd2:    phase_next <= 4'b0100;
            default: phase_next <= reverse_next ? 4'b0010 : 4'b1000;
        endcase

    // Spin phase, chopper and valid on the falling edge
    // The chopper turns at a spin edge, half a cycle after rst and hold have
    // moved, and valid falls in the middle of the hold cycle, where the
    // result is read from a flat output.
    logic [3:0] phase;

    always_ff @(negedge clk or negedge reset_released)
        if (!reset_released) begin
            phase <= 4'b0001;
            chop  <= 1'b0;
            valid <= 1'b0;
        end else begin
            phase <= phase_next;
            chop  <= cycle[3];
            valid <= started && (cycle == 7'(FRAME_CYCLES - 1));
        end

    assign {ph4, ph3, ph2, ph1} = phase;

endmodule
