`timescale 1ns / 1ps

// Monte Carlo reads of the model: each draw has its own latch offsets and written levels, writes a checkerboard word
// (every column's neighbours hold the other data), holds it for the datasheet's longest time between refreshes of a
// row and reads it back
module model_mc_tb;

    localparam real PERIOD = 10.0;
    localparam real HOLD = 10000.0;
    localparam int ROWS = 16;
    localparam int FIRST_SEED = 1;

    real         VDD;
    logic        CLK = 0, RST_N = 0, CS = 0, WE = 0, REF = 0;
    logic [3:0]  A = '0;
    logic [1:0]  BE = 2'b11;
    logic [15:0] DIN = '0;
    logic [15:0] DOUT;

    fringe_shield_model dut (.*);

    always #(PERIOD / 2) CLK = !CLK;

    int draws = 1000;
    int read_failures = 0;
    int failed_bits = 0;

    function automatic logic [15:0] pattern(input int draw);
        return draw % 2 ? 16'h5555 : 16'haaaa;
    endfunction

    // each read's DOUT, at the next rising edge of CLK
    int read_draw;
    bit pending = 0;
    int pending_draw;
    logic [3:0] pending_row;

    always @(posedge CLK) begin
        logic [15:0] wrong;
        if (pending) begin
            wrong = DOUT ^ pattern(pending_draw);
            if (wrong !== 16'h0000) begin
                read_failures++;
                failed_bits += $countones(wrong);
                $display("FAIL draw %0d row %0d: read %h, wrote %h", pending_draw, pending_row, DOUT,
                         pattern(pending_draw));
            end
        end
        pending = RST_N && CS && !WE;
        pending_draw = read_draw;
        pending_row = A;
    end

    initial begin
        int count;
        if (!$value$plusargs("vdd=%f", VDD))
            $fatal(1, "model_mc_tb: no +vdd=VOLTS");
        void'($value$plusargs("draws=%d", draws));
        repeat (2) @(negedge CLK);
        if (dut.core.vdd_table != VDD)
            $fatal(1, "model_mc_tb: the parameters were taken at %.3f V, the bench runs at %.3f V",
                   dut.core.vdd_table, VDD);
        RST_N = 1;

        // sixteen draws at a time, one a row
        for (int first = 0; first < draws; first += ROWS) begin
            count = draws - first < ROWS ? draws - first : ROWS;

            // writes, each with its draw's written levels
            for (int row = 0; row < count; row++) begin
                @(negedge CLK);
                dut.core.redraw(FIRST_SEED + first + row);
                CS = 1;
                WE = 1;
                A = row;
                DIN = pattern(first + row);
            end
            @(negedge CLK) CS = 0;

            // each row is read exactly HOLD after its write, with its draw's offsets
            #(HOLD - (count + 1) * PERIOD + PERIOD / 4);
            for (int row = 0; row < count; row++) begin
                @(negedge CLK);
                read_draw = first + row;
                dut.core.redraw(FIRST_SEED + read_draw);
                CS = 1;
                WE = 0;
                A = row;
            end
            @(negedge CLK) CS = 0;
            #(2 * PERIOD);
        end

        $display("read_failures = %0d", read_failures);
        $display("failed_bits = %0d", failed_bits);
        $finish;
    end

endmodule
