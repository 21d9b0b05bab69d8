`timescale 1ns / 1ps

module refresh_tb;
    logic clk = 0, rst_n = 0, cs = 0, we = 0, refresh = 0;
    logic [3:0] a = 0;
    logic [1:0] be = 0;
    logic [15:0] din = 0;
    logic go, rd, wr;
    logic [3:0] ra;
    logic [1:0] wm;
    logic [15:0] d;
    int served = 0, failures = 0;
    logic [3:0] rows [$];
    logic go_last;

    sequencer dut (.*);

    always #5 clk = !clk;

    // count served refreshes and their rows
    always @(posedge clk) begin
        #1;
        if (rst_n && go !== go_last && !rd && !wr) begin
            served++;
            rows.push_back(ra);
        end
        go_last = go;
    end

    task automatic cycle(input logic cs_in, input logic refresh_in);
        @(negedge clk);
        cs = cs_in;
        we = 0;
        refresh = refresh_in;
    endtask

    task automatic expect_served(input int count, input string name);
        if (served !== count) begin
            $display("FAIL %s: %0d refreshes served, %0d expected", name, served, count);
            failures++;
        end
        served = 0;
        rows.delete();
    endtask

    initial begin
        go_last = 0;
        #12 rst_n = 1;

        // two requests during accesses, then idle cycles
        cycle(1, 1);
        cycle(1, 1);
        repeat (4) cycle(0, 0);
        expect_served(2, "two owed");

        // a request in an idle cycle while one is owed
        cycle(1, 1);
        cycle(0, 1);
        repeat (3) cycle(0, 0);
        expect_served(2, "owed and new");

        // a 16-request burst with chip select held high
        repeat (16) cycle(1, 1);
        repeat (20) cycle(0, 0);
        expect_served(16, "burst of 16");

        // no refresh without a request
        repeat (5) cycle(0, 0);
        expect_served(0, "idle");

        $display("failures = %0d", failures);
        $finish;
    end
endmodule
