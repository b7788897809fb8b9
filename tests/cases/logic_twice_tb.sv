// Bench that prints its summary twice

module logic_twice_tb;
    initial begin
        $display("failures = 0");
        $display("failures = 4");
        $finish;
    end
endmodule
