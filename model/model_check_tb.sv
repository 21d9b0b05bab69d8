`timescale 1ns / 1ps

// a 1 and a 0 written into column 7, held and read at the transistor compare deck's cycle timing; then the levels
// given as +levelCOLUMN=VOLTS placed in row 2 and read
module model_check_tb;

    localparam real PERIOD = 10.0;
    localparam int COLUMN = 7;
    localparam int COLUMNS_ALL = 16;
    localparam logic [3:0] LEVEL_ROW = 4'd2;

    real         VDD;
    logic        CLK = 0, RST_N = 0, CS = 0, WE = 0, REF = 0;
    logic [3:0]  A = '0;
    logic [1:0]  BE = 2'b11;
    logic [15:0] DIN = '0;
    logic [15:0] DOUT;

    fringe_shield_model dut (.*);

    always #(PERIOD / 2) CLK = !CLK;

    task automatic operation(input logic write, input logic [3:0] row, input logic [15:0] data);
        @(negedge CLK);
        CS = 1;
        WE = write;
        A = row;
        DIN = data;
    endtask

    // DOUT has settled a nanosecond before the next edge
    task automatic show(input int data);
        #(PERIOD - 1.0);
        $display("model_check data=%0d level_v=%.6f dv_mv=%.4f ideal_mv=%.4f dout=%b", data,
                 dut.core.last_level[COLUMN], 1.0e3 * dut.core.last_signal[COLUMN],
                 1.0e3 * dut.core.last_ideal[COLUMN], DOUT[COLUMN]);
    endtask

    real level[COLUMNS_ALL];
    bit  placed[COLUMNS_ALL];

    task automatic show_levels();
        #(PERIOD - 1.0);
        for (int column = 0; column < COLUMNS_ALL; column++)
            if (placed[column])
                $display("model_level column=%0d level_v=%.6f dv_mv=%.4f", column, dut.core.last_level[column],
                         1.0e3 * dut.core.last_signal[column]);
    endtask

    initial begin
        for (int column = 0; column < COLUMNS_ALL; column++) begin
            real value;
            placed[column] = $value$plusargs($sformatf("level%0d=%%f", column), value);
            level[column] = value;
        end
        if (!$value$plusargs("vdd=%f", VDD))
            $fatal(1, "model_check_tb: no +vdd=VOLTS");
        repeat (2) @(negedge CLK);
        if (dut.core.vdd_table != VDD)
            $fatal(1, "model_check_tb: the parameters were taken at %.3f V, the bench runs at %.3f V",
                   dut.core.vdd_table, VDD);
        RST_N = 1;

        // the margin sequence's writes and signal reads
        operation(1'b1, 4'd0, 16'haaaa);
        operation(1'b1, 4'd1, 16'h5555);
        operation(1'b0, 4'd0, 16'h0000);
        @(posedge CLK) fork show(1); join_none
        operation(1'b0, 4'd1, 16'h0000);
        @(posedge CLK) fork show(0); join_none

        // the placed levels, read as the transistor check read reads them
        for (int column = 0; column < COLUMNS_ALL; column++)
            if (placed[column])
                dut.core.place(LEVEL_ROW, column, level[column]);
        operation(1'b0, LEVEL_ROW, 16'h0000);
        @(posedge CLK) fork show_levels(); join_none
        @(negedge CLK) CS = 0;
        #(2 * PERIOD) $finish;
    end

endmodule
