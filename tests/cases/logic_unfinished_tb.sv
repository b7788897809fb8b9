// Bench that stops before its summary

module logic_unfinished_tb;
    initial begin
        $display("test  stopping early");
        $finish;
    end
endmodule
