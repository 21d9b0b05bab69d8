module reset_tb;
    initial begin
        $display("UNKNOWN 96.0 ns, after power-up: DOUT");
        $finish;
    end
endmodule
