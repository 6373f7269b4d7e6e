// ----------------------------------------------------------------------------
// kelstack_ctrl.sv  power-down sequencing and trim register
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module kelstack_ctrl #(
    parameter int unsigned SETTLE_CYCLES = 64,
    parameter logic [3:0]  TRIM_RESET    = 4'd8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       mode,
    input  logic       trim_we,
    input  logic       trim_sel,
    input  logic [3:0] trim_d,
    output logic       pd,
    output logic       high,
    output logic [3:0] trim,
    output logic       ready
);

    localparam int                    COUNT_BITS = $clog2(SETTLE_CYCLES);
    localparam logic [COUNT_BITS-1:0] LAST_COUNT = SETTLE_CYCLES - 1;

    // en low or rst_n low clears the sequencer through the asynchronous
    // clear, because the radio may stop clk right after dropping en. Only the
    // release waits for clk.
    logic run_n;
    assign run_n = rst_n & en;

    // ------------------------------------------------------------------------
    // Enable synchroniser
    // ------------------------------------------------------------------------
    // A reset synchroniser: its first stage takes a constant 1, so only the
    // release of run_n can meet a clk edge. pd is the second stage itself.

    logic en_meta;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            en_meta <= 1'b0;
            pd      <= 1'b1;
        end else begin
            en_meta <= 1'b1;
            pd      <= ~en_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Mode synchroniser
    // ------------------------------------------------------------------------
    // The stages run on clk whatever en is and only rst_n sets them, so high
    // moves only at a clk edge, follows mode while disabled, and the amplifier
    // powers up in the requested setting. high is a third stage so that the
    // count sees a change on the edge that makes it. A change landing after
    // the pd release clears ready and restarts the count with pd held low;
    // one made with clk stopped before en rises lands one edge after the
    // release.

    logic mode_meta;
    logic mode_sync;
    logic mode_change;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode_meta <= 1'b1;
            mode_sync <= 1'b1;
            high      <= 1'b1;
        end else begin
            mode_meta <= mode;
            mode_sync <= mode_meta;
            high      <= mode_sync;
        end
    end

    assign mode_change = mode_sync ^ high;

    // ------------------------------------------------------------------------
    // Bias settle count
    // ------------------------------------------------------------------------
    // 64 cycles of the 32 MHz clock (2.0 us) from the pd release or from a
    // change of high.

    logic [COUNT_BITS-1:0] count;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            count <= '0;
            ready <= 1'b0;
        end else if (mode_change) begin
            count <= '0;
            ready <= 1'b0;
        end else if (!pd && !ready) begin
            count <= count + 1'b1;
            if (count == LAST_COUNT)
                ready <= 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Trim registers
    // ------------------------------------------------------------------------
    // Clocked by trim_we so that a code written with clk stopped still lands.
    // trim is selected by the high register, so it moves only at a clk edge
    // or at the write of the active code.

    logic [3:0] trim_high;
    logic [3:0] trim_low;

    always_ff @(posedge trim_we or negedge rst_n) begin
        if (!rst_n) begin
            trim_high <= TRIM_RESET;
            trim_low  <= TRIM_RESET;
        end else if (trim_sel) begin
            trim_high <= trim_d;
        end else begin
            trim_low  <= trim_d;
        end
    end

    assign trim = high ? trim_high : trim_low;

endmodule
