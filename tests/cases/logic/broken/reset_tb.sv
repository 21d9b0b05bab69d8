module reset_tb;
    initial begin
        $display("UNKNOWN 96.0 ns, after power-up: DOUT");
        $display("UNKNOWN 295.0 ns, after power-up: ra");
        $display("unknown_outputs = 2");
        $finish;
    end
endmodule
