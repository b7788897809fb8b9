// Bench with a garbled summary

module logic_garbled_tb;
    initial begin
        $display("reset samples = 5");
        $display("failures = 2x");
        $display("unknown_outputs = 0.5");
        $finish;
    end
endmodule
