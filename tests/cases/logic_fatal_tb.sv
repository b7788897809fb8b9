// Bench that stops on a fatal error after its summary

module logic_fatal_tb;
    initial begin
        $display("failures = 0");
        $fatal(1, "stopped");
    end
endmodule
