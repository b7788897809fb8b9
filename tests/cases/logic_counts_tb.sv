// Known counts for the logic script

module logic_counts_tb;
    initial begin
        $display("test  known counts");
        $display("reset samples = 5");
        $display("failures = 2");
        $display("unknown_outputs = 3");
        $finish;
    end
endmodule
