`timescale 1ns / 1ps

`ifndef SEQUENCER
`define SEQUENCER dut.sequencer
`endif

module reset_tb;

    localparam real PERIOD = 10.0;
    localparam int CHECKED_CYCLES = 200;

    real         VDD = 1.8;
    logic        CLK = 'x, RST_N = 0, CS = 'x, WE = 'x, REF = 'x;
    logic [3:0]  A = 'x;
    logic [1:0]  BE = 'x;
    logic [15:0] DIN = 'x;
    logic [15:0] DOUT;

    fringe_shield_model dut (.*);

    bit clock_running = 0;
    always #(PERIOD / 2)
        if (clock_running)
            CLK = CLK === 1'b1 ? 1'b0 : 1'b1;

    int unknown_outputs = 0;
    int seed = 3;
    string episode;
    bit checking = 0;
    bit seen [7];

    task automatic check(input int index, input string name, input logic value);
        if (checking && value === 1'bx && !seen[index]) begin
            seen[index] = 1;
            unknown_outputs++;
            $display("UNKNOWN %t, %s: %s", $realtime, episode, name);
        end
    endtask

    task automatic check_all();
        check(0, "DOUT", ^DOUT);
        check(1, "go", ^`SEQUENCER.go);
        check(2, "rd", ^`SEQUENCER.rd);
        check(3, "wr", ^`SEQUENCER.wr);
        check(4, "ra", ^`SEQUENCER.ra);
        check(5, "wm", ^`SEQUENCER.wm);
        check(6, "d", ^`SEQUENCER.d);
    endtask

    // at every edge, and whenever an output moves
    always @(CLK) begin
        #1 check_all();
    end
    always @(DOUT or `SEQUENCER.go or `SEQUENCER.rd or `SEQUENCER.wr or `SEQUENCER.ra
             or `SEQUENCER.wm or `SEQUENCER.d)
        check_all();

    function automatic logic [15:0] draw();
        return 16'($random(seed));
    endfunction

    task automatic command(input logic select, input logic write, input logic [3:0] address,
                           input logic [1:0] enables, input logic [15:0] data, input logic request);
        @(negedge CLK);
        {CS, WE, REF, A, BE, DIN} = {select, write, request, address, enables, data};
    endtask

    task automatic traffic(input int cycles);
        repeat (cycles) begin
            logic [15:0] pick;
            pick = draw();
            command(pick[3:0] < 9, pick[4], 4'(draw()), 2'(draw()), draw(), pick[7:5] == 0);
        end
    endtask

    task automatic write_all();
        for (int row = 0; row < 16; row++)
            command(1, 1, 4'(row), 2'b11, draw(), 0);
    endtask

    // RST_N rises 2 ns after the inputs are driven, and the outputs are checked over the cycles
    // after it. Every row is written before the traffic reads any, so that no unwritten cell
    // stands in for a reset fault.
    task automatic release_and_check(input string name);
        command(0, 0, '0, '0, '0, 0);
        #2 RST_N = 1;
        foreach (seen[index])
            seen[index] = 0;
        episode = name;
        checking = 1;
        write_all();
        traffic(CHECKED_CYCLES);
        checking = 0;
    endtask

    // every input but RST_N moves at random, CLK among them
    task automatic toggle_inputs(input int steps);
        clock_running = 0;
        repeat (steps) begin
            #(1 + $unsigned($random(seed)) % 3);
            {CLK, CS, WE, REF} = 4'(draw());
            {A, BE} = 6'(draw());
            DIN = draw();
        end
        CLK = 0;
        clock_running = 1;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up: every input unknown, then floating, under reset
        #23;
        clock_running = 1;
        #40;
        {CS, WE, REF, A, BE, DIN} = 'z;
        #20;
        release_and_check("after power-up with unknown and floating inputs");

        // toggling inputs and clock under reset, asserted in the middle of traffic
        @(negedge CLK);
        #3 RST_N = 0;
        toggle_inputs(40);
        release_and_check("after reset with toggling inputs");

        // a short reset with unknown inputs
        @(negedge CLK);
        #2 RST_N = 0;
        {CS, WE, REF, A, BE, DIN} = 'x;
        #3;
        release_and_check("after a short reset with unknown inputs");

        // a reset that falls at a clock edge with refreshes owed
        repeat (8) command(1, 0, 4'(draw()), 2'b11, draw(), 1);
        @(posedge CLK);
        RST_N = 0;
        {CS, WE, REF, A, BE, DIN} = 'x;
        repeat (3) @(negedge CLK);
        release_and_check("after reset at a clock edge with refreshes owed");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
