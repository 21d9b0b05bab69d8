`timescale 1ns / 1ps

// for co-simulation only: d_cosim takes one input vector and one output vector,
// so the pins are packed here in the order of top/sequencer_cosim.spice
module sequencer_cosim (
    input  logic [26:0] pins_in,
    output logic [24:0] pins_out
);

    logic        clk, rst_n, cs, we, refresh;
    logic [3:0]  a;
    logic [1:0]  be;
    logic [15:0] din;
    logic        go, rd, wr;
    logic [3:0]  ra;
    logic [1:0]  wm;
    logic [15:0] d;

    assign {clk, rst_n, cs, we, refresh, a, be, din} = pins_in;
    assign pins_out = {go, rd, wr, ra, wm, d};

    sequencer core (
        .clk, .rst_n, .cs, .we, .refresh, .a, .be, .din,
        .go, .rd, .wr, .ra, .wm, .d
    );

endmodule
