// Known counts for the logic script, in the other order

module logic_counts_swapped_tb;
    initial begin
        $display("test  known counts, swapped");
        $display("reset samples = 5");
        $display("failures = 3");
        $display("unknown_outputs = 2");
        $finish;
    end
endmodule
