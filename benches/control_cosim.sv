// ----------------------------------------------------------------------------
// control_cosim.sv  kelstack_ctrl as the function bench's d_cosim sees it
// ----------------------------------------------------------------------------
// d_cosim holds every output at 0 until Icarus first runs, which is after the
// operating point. pd, high and trim[3] reset to 1, so they leave here
// inverted, and the kit inverter that drives each pin in the bench turns them
// back. The operating point then holds the reset state (power-down, high
// setting, code 8).

`timescale 1ns/1ps

// d_cosim takes the ports in this order, each vector MSB first
module control_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       mode,
    input  logic       trim_we,
    input  logic       trim_sel,
    input  logic [3:0] trim_d,
    output logic       pd_n,
    output logic       high_n,
    output logic       trim3_n,
    output logic [2:0] trim_low,
    output logic       ready
);
    logic       pd;
    logic       high;
    logic [3:0] trim;

    kelstack_ctrl control (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .mode     (mode),
        .trim_we  (trim_we),
        .trim_sel (trim_sel),
        .trim_d   (trim_d),
        .pd       (pd),
        .high     (high),
        .trim     (trim),
        .ready    (ready)
    );

    assign pd_n     = ~pd;
    assign high_n   = ~high;
    assign trim3_n  = ~trim[3];
    assign trim_low = trim[2:0];
endmodule
