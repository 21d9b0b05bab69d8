`timescale 1ns / 1ps

// the macro's REF pin is named refresh here, because ref is a SystemVerilog keyword
module sequencer #(
    parameter int OWED_BITS = 5
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cs,
    input  logic        we,
    input  logic        refresh,
    input  logic [3:0]  a,
    input  logic [1:0]  be,
    input  logic [15:0] din,
    output logic        go,
    output logic        rd,
    output logic        wr,
    output logic [3:0]  ra,
    output logic [1:0]  wm,
    output logic [15:0] d
);

    logic [3:0]           refresh_row;
    logic [OWED_BITS-1:0] owed;

    // The toggle runs in go_n, the complement of go, and go is written from it in every cycle.
    // No logic of the block reads go, so its register drives the pin alone.
    logic                 go_n;

    localparam logic [OWED_BITS-1:0] OWED_FULL = '1;

    wire serve = !cs && (refresh || owed != '0);
    wire advance = cs || serve;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            go          <= 1'b0;
            go_n        <= 1'b1;
            rd          <= 1'b0;
            wr          <= 1'b0;
            ra          <= 4'd0;
            wm          <= 2'b00;
            d           <= 16'd0;
            refresh_row <= 4'd0;
            owed        <= '0;
        end else begin
            // go toggles on every access and every refresh
            go_n <= go_n ^ advance;
            go   <= go_n ~^ advance;

            // access
            if (cs) begin
                rd <= !we;
                wr <= we;
                ra <= a;
                wm <= we ? be : 2'b00;
                if (we)
                    d <= din;
                if (refresh && owed != OWED_FULL)
                    owed <= owed + 1'b1;

            // refresh, one a cycle
            end else if (serve) begin
                rd          <= 1'b0;
                wr          <= 1'b0;
                ra          <= refresh_row;
                wm          <= 2'b00;
                refresh_row <= refresh_row + 1'b1;
                // a request met in this cycle is served now and leaves the count
                if (!refresh)
                    owed <= owed - 1'b1;
            end
        end
    end

endmodule
