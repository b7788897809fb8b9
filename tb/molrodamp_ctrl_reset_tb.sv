// Test-mode sequencer reset test

`timescale 1ns / 1ps

module molrodamp_ctrl_reset_tb;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic test_en = 1'bx;
    logic dum, inj, test_ready;
    logic armed = 1'b0;
    int unknown_outputs = 0;
    int samples = 0;

    molrodamp_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .test_en(test_en),
        .dum(dum),
        .inj(inj),
        .test_ready(test_ready)
    );

    // Clock at 50 MHz
    always #10 clk = !clk;

    // Count unknown outputs
    task automatic sample(input string where);
        int unknown;
        unknown = $isunknown(dum) + $isunknown(inj) + $isunknown(test_ready);
        samples++;
        if (unknown > 0) begin
            unknown_outputs += unknown;
            $display("UNKNOWN  %0.0f ns, %s: dum inj test_ready are %b%b%b", $realtime, where, dum, inj,
                     test_ready);
        end
    endtask

    // Sample on both clock edges once reset has been asserted
    always @(posedge clk) if (armed) #1 sample("after a rising edge");
    always @(negedge clk) if (armed) sample("at a falling edge");

    // Wait a number of cycles
    task automatic wait_cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    initial begin
        // start with every register unknown, and reset before the first clock edge
        $display("test  reset from power-up with test_en unknown");
        #3 rst_n = 1'b0;
        #1 armed = 1'b1;
        sample("1 ns into reset");
        wait_cycles(4);
        test_en = 1'b0;
        wait_cycles(2);
        rst_n = 1'b1;
        wait_cycles(10);

        // run the whole sequence once
        $display("test  enter and leave test mode");
        test_en = 1'b1;
        wait_cycles(200);
        test_en = 1'b0;
        wait_cycles(20);

        // reset in test mode, with test_en unknown while reset is held
        $display("test  reset in test mode");
        test_en = 1'b1;
        wait_cycles(200);
        #7 rst_n = 1'b0;
        #1 sample("1 ns into reset in test mode");
        test_en = 1'bx;
        wait_cycles(3);
        test_en = 1'b1;
        wait_cycles(2);
        rst_n = 1'b1;
        wait_cycles(200);
        test_en = 1'b0;
        wait_cycles(20);

        // reset at a rising edge
        $display("test  reset at a rising edge");
        test_en = 1'b1;
        wait_cycles(3);
        @(posedge clk) rst_n = 1'b0;
        wait_cycles(2);
        @(posedge clk) rst_n = 1'b1;
        wait_cycles(200);

        $display("reset samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
