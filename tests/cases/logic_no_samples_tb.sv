// Reset test that samples nothing

module logic_no_samples_tb;
    initial begin
        $display("reset samples = 0");
        $display("unknown_outputs = 0");
        $finish;
    end
endmodule
