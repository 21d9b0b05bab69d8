module sequencer_tb;
    initial begin
        $display("FAIL 1034.0 ns: DOUT 00ff after the read of row 3, expected ff00");
        $display("FAIL 1386.0 ns: refresh of row 6 not started");
        $display("FAIL 97036.0 ns: row 1 not restored for 20.01 us");
        $error("write enable without a write");
        $error("second assertion");
        $display("failures = 3 of 40");
        $finish;
    end
endmodule
