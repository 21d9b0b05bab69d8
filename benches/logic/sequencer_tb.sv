`timescale 1ns / 1ps

`ifndef SEQUENCER
`define SEQUENCER dut.sequencer
`endif

module sequencer_tb;

    localparam real PERIOD = 10.0;
    localparam int OWED_LIMIT = 31;
    localparam int LONGEST_BURST = 980;

    // the specification's retention, which the datasheet's refresh schedule keeps every row inside
    localparam real WINDOW = 20000.0;

    typedef enum {NONE, READ, WRITE, REFRESH} operation_t;

    real         VDD = 1.8;
    logic        CLK = 0, RST_N = 0, CS = 0, WE = 0, REF = 0;
    logic [3:0]  A = '0;
    logic [1:0]  BE = '0;
    logic [15:0] DIN = '0;
    logic [15:0] DOUT;

    fringe_shield_model dut (.*);

    always #(PERIOD / 2) CLK = !CLK;

    int failures = 0;
    int seed = 1;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %t: %s", $realtime, message);
    endtask

    // reference of the contents and of the refresh protocol
    logic [15:0] memory [16];
    logic [15:0] dout_expected;
    logic [3:0]  dout_row;
    bit          dout_known = 0, dout_reported = 0;
    int          owed = 0;
    int          next_refresh_row = 0;
    realtime     restored [16];
    bit          tracked [16], late [16];
    bit          cycle_reads = 0;
    int          count [4];
    realtime     longest = 0;

    initial
        for (int row = 0; row < 16; row++) begin
            memory[row] = 'x;
            tracked[row] = 0;
            late[row] = 0;
        end

    always @(negedge RST_N) begin
        owed = 0;
        next_refresh_row = 0;
        dout_known = 0;
    end

    function automatic string describe(operation_t kind, logic [3:0] row);
        case (kind)
            READ:    return $sformatf("read of row %0d", row);
            WRITE:   return $sformatf("write of row %0d", row);
            REFRESH: return $sformatf("refresh of row %0d", row);
            default: return "no operation";
        endcase
    endfunction

    // each command against the sequencer's outputs and the reference
    always @(posedge CLK) begin : command_check
        logic        active, select, write, request;
        logic [3:0]  address;
        logic [1:0]  enables;
        logic [15:0] data, mask;
        logic        go_before, toggled;
        operation_t  kind;

        active    = RST_N === 1'b1;
        select    = CS;
        write     = WE;
        request   = REF;
        address   = A;
        enables   = BE;
        data      = DIN;
        go_before = `SEQUENCER.go;
        cycle_reads = active && select === 1'b1 && write === 1'b0;
        if (active && ^{select, write, request, address, enables, data} === 1'bx)
            fail("bench drove an unknown command");

        #1;
        if (active) begin
            if (select) begin
                if (write)
                    kind = WRITE;
                else
                    kind = READ;
                if (request && owed < OWED_LIMIT)
                    owed++;
            end else if (request || owed > 0) begin
                kind = REFRESH;
                if (!request)
                    owed--;
            end else
                kind = NONE;
            count[int'(kind)]++;

            if (^{`SEQUENCER.go, `SEQUENCER.rd, `SEQUENCER.wr, `SEQUENCER.ra, `SEQUENCER.wm, `SEQUENCER.d} === 1'bx)
                fail("unknown sequencer output");
            toggled = `SEQUENCER.go !== go_before;
            mask = {{8{enables[1]}}, {8{enables[0]}}};

            if (kind == NONE) begin
                if (toggled)
                    fail($sformatf("operation on row %0d in a cycle with nothing to do", `SEQUENCER.ra));
            end else if (!toggled)
                fail($sformatf("%s not started", describe(kind, kind == REFRESH ? 4'(next_refresh_row) : address)));
            else case (kind)
                READ:
                    if (`SEQUENCER.rd !== 1'b1 || `SEQUENCER.wr !== 1'b0 || `SEQUENCER.ra !== address)
                        fail($sformatf("%s launched as rd %b wr %b row %0d", describe(kind, address),
                                       `SEQUENCER.rd, `SEQUENCER.wr, `SEQUENCER.ra));
                WRITE:
                    if (`SEQUENCER.rd !== 1'b0 || `SEQUENCER.wr !== 1'b1 || `SEQUENCER.ra !== address ||
                        `SEQUENCER.wm !== enables || (`SEQUENCER.d & mask) !== (data & mask))
                        fail($sformatf("%s with BE %b and DIN %h launched as rd %b wr %b row %0d wm %b d %h",
                                       describe(kind, address), enables, data, `SEQUENCER.rd, `SEQUENCER.wr,
                                       `SEQUENCER.ra, `SEQUENCER.wm, `SEQUENCER.d));
                REFRESH: begin
                    if (`SEQUENCER.rd !== 1'b0 || `SEQUENCER.wr !== 1'b0)
                        fail($sformatf("refresh launched as rd %b wr %b", `SEQUENCER.rd, `SEQUENCER.wr));
                    if (`SEQUENCER.ra !== 4'(next_refresh_row))
                        fail($sformatf("refresh of row %0d where row %0d was next", `SEQUENCER.ra, next_refresh_row));
                end
            endcase

            if (toggled && kind == REFRESH)
                next_refresh_row = (`SEQUENCER.ra + 1) % 16;

            // contents
            if (kind == WRITE) begin
                memory[address] = (memory[address] & ~mask) | (data & mask);
                if (!tracked[address]) begin
                    tracked[address] = 1;
                    restored[address] = $realtime;
                end
            end
            if (kind == READ) begin
                dout_expected = memory[address];
                dout_row = address;
                dout_known = 1;
                dout_reported = 0;
            end

            // every row restored within the window
            if (toggled) begin
                if (tracked[`SEQUENCER.ra] && $realtime - restored[`SEQUENCER.ra] > longest)
                    longest = $realtime - restored[`SEQUENCER.ra];
                restored[`SEQUENCER.ra] = $realtime;
                late[`SEQUENCER.ra] = 0;
            end
            for (int row = 0; row < 16; row++)
                if (tracked[row] && !late[row] && $realtime - restored[row] > WINDOW) begin
                    late[row] = 1;
                    fail($sformatf("row %0d not restored for %.2f us", row, ($realtime - restored[row]) / 1000.0));
                end
        end
    end

    // DOUT just before the next edge: the last read's word, held through writes and refreshes
    always @(posedge CLK) begin
        #(PERIOD - 1.0);
        if (RST_N === 1'b1 && dout_known && !dout_reported && DOUT !== dout_expected) begin
            dout_reported = 1;
            fail($sformatf("DOUT %h after the read of row %0d, expected %h", DOUT, dout_row, dout_expected));
        end
    end

    always @(DOUT)
        if (RST_N === 1'b1 && dout_known && !cycle_reads)
            fail($sformatf("DOUT changed to %h in a cycle without a read", DOUT));

    // stimulus
    int cycle = 0;
    bit schedule = 0;
    int phase = 0;

    // one request every 625 ns: cycles alternately 63 and 62 apart
    function automatic bit scheduled(int number);
        return schedule && (2 * (number - phase)) % 125 < 2 && number >= phase;
    endfunction

    function automatic logic [15:0] draw();
        return 16'($random(seed));
    endfunction

    task automatic step(input logic select, input logic write, input logic [3:0] address,
                        input logic [1:0] enables, input logic [15:0] data, input logic request = 0);
        @(negedge CLK);
        CS  = select;
        WE  = write;
        A   = address;
        BE  = enables;
        DIN = data;
        REF = request || scheduled(cycle);
        cycle++;
    endtask

    task automatic read(input logic [3:0] address, input logic request = 0);
        step(1, 0, address, 2'(draw()), draw(), request);
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] data,
                         input logic [1:0] enables = 2'b11, input logic request = 0);
        step(1, 1, address, enables, data, request);
    endtask

    // idle cycles carry noise on the pins that CS low makes don't-care
    task automatic idle(input int cycles = 1, input logic request = 0);
        repeat (cycles) step(0, draw() % 2, 4'(draw()), 2'(draw()), draw(), request);
    endtask

    task automatic read_all();
        for (int index = 0; index < 8; index++) begin
            read(4'(index));
            read(4'(index + 8));
        end
    endtask

    task automatic refresh_all();
        idle(16, 1);
    endtask

    task automatic wait_for_request();
        while (!scheduled(cycle))
            idle();
    endtask

    // CS held high throughout. On one row, the one refreshed last, every other row waits for the
    // refreshes owed after the burst.
    task automatic burst(input int cycles, input bit one_row);
        logic [3:0] row;
        row = 4'((next_refresh_row + 15) % 16);
        repeat (cycles) begin
            if (!one_row)
                row = 4'(draw());
            if (draw() % 2)
                write(row, draw(), 2'(draw()));
            else
                read(row);
        end
    endtask

    task automatic random_traffic(input int cycles);
        repeat (cycles) begin
            if (draw() % 100 < 55) begin
                if (draw() % 2)
                    write(4'(draw()), draw(), 2'(draw()), draw() % 50 == 0);
                else
                    read(4'(draw()), draw() % 50 == 0);
            end else
                idle(1, draw() % 50 == 0);
        end
    endtask

    // RST_N falls and rises between clock edges, with the command pins still moving
    task automatic reset_in_traffic(input int cycles);
        fork
            random_traffic(cycles + 2);
            begin
                @(negedge CLK);
                #2 RST_N = 0;
                repeat (cycles) @(negedge CLK);
                #2 RST_N = 1;
            end
        join
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up reset
        repeat (2) @(negedge CLK);
        #2 RST_N = 1;

        // fill and read back, alternating mats
        for (int row = 0; row < 16; row++)
            write(4'(row), row % 2 ? 16'h5555 : 16'haaaa);
        read_all();
        for (int row = 0; row < 16; row++)
            write(4'(row), row % 2 ? 16'haaaa : 16'h5555);
        read_all();
        for (int row = 0; row < 16; row++)
            write(4'(row), draw());
        read_all();

        // byte enables
        for (int side = 0; side < 2; side++) begin
            logic [3:0] row;
            row = side ? 4'd12 : 4'd3;
            write(row, 16'hffff);
            read(row);
            write(row, 16'h0000, 2'b01);
            read(row);
            write(row, 16'h1234, 2'b10);
            read(row);
            write(row, 16'h5555, 2'b00);
            read(row);
            write(row, 16'hc3c3, 2'b11);
            read(row);
        end

        // back to back across mats, reads after idle cycles, DOUT held
        write(4'd3, 16'h0f0f);
        read(4'd12);
        read(4'd3);
        idle(1);
        read(4'd11);
        write(4'd11, 16'h9669);
        idle(3, 1);
        read(4'd11);
        read(4'd11);

        // refresh requests in busy and idle cycles
        read(4'd1, 1);
        read(4'd9, 1);
        idle(4);
        write(4'd2, draw(), 2'b11, 1);
        idle(1, 1);
        idle(3);
        read(4'd5, 1);
        write(4'd6, draw(), 2'b01, 1);
        idle(1, 1);
        read(4'd7);
        idle(4);

        // the owed count saturates at 31
        for (int index = 0; index < 40; index++)
            if (index % 2)
                read(4'(index % 16), 1);
            else
                write(4'(index % 16), draw(), 2'(index / 2), 1);
        idle(40);
        read_all();

        // bursts under the datasheet's schedule, the longest starting on a request
        schedule = 1;
        phase = cycle;
        idle(1000);
        for (int length = 100; length <= LONGEST_BURST; length += 440) begin
            wait_for_request();
            burst(length, 1);
            idle(200);
        end
        idle(1000);
        wait_for_request();
        burst(LONGEST_BURST, 1);
        idle(1100);
        wait_for_request();
        burst(LONGEST_BURST, 0);
        idle(100);
        read_all();

        // reads of one row between refreshes
        for (int index = 0; index < 40; index++) begin
            wait_for_request();
            idle();
            read(4'd4);
        end
        idle(100);

        // fixed-seed traffic, with a reset in the middle of it
        random_traffic(3000);
        reset_in_traffic(3);
        refresh_all();
        read_all();
        random_traffic(2000);

        // reset during a burst with refreshes owed: they are dropped
        schedule = 0;
        idle(20);
        for (int index = 0; index < 10; index++)
            read(4'(draw()), 1);
        fork
            burst(10, 0);
            begin
                @(negedge CLK);
                #3 RST_N = 0;
                @(negedge CLK);
                #3 RST_N = 1;
            end
        join
        idle(20);
        refresh_all();
        schedule = 1;
        phase = cycle;
        random_traffic(2000);
        idle(20);
        read_all();
        idle(2);

        $display("%0d reads, %0d writes, %0d refreshes, %0d idle cycles, %0d cycles",
                 count[int'(READ)], count[int'(WRITE)], count[int'(REFRESH)], count[int'(NONE)], cycle);
        $display("longest a row went unrestored: %.2f us", longest / 1000.0);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
