// Test-mode sequencer testbench

`timescale 1ns / 1ps

// Sequencer with its own stimulus and checks
module molrodamp_ctrl_check #(
    parameter int BREAK_CYCLES = 4,
    parameter int SETTLE_CYCLES = 150,
    parameter int SEED = 1
) (
    input  logic clk,
    output int   failures,
    output logic done
);

    localparam int LATENCY = 3;             // two synchroniser flops, then the state
    localparam int RESET_LATENCY = 5;       // two reset flops, then the same three
    localparam int SEQUENCE = BREAK_CYCLES + SETTLE_CYCLES;
    localparam int NEVER = -1000000;

    logic rst_n = 1'b0;
    logic test_en = 1'b0;
    logic dum, inj, test_ready;

    molrodamp_ctrl #(
        .BREAK_CYCLES(BREAK_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) dut (
        .clk(clk),
        .rst_n(rst_n),
        .test_en(test_en),
        .dum(dum),
        .inj(inj),
        .test_ready(test_ready)
    );

    int cycle = 0;
    int dum_rise = NEVER, dum_fall = NEVER;
    int inj_rise = NEVER, inj_fall = NEVER;
    int ready_rise = NEVER, ready_fall = NEVER;
    int dum_rises = 0, inj_rises = 0, ready_rises = 0;
    int seed = SEED;
    logic dum_last = 1'b0, inj_last = 1'b0, ready_last = 1'b0;

    initial begin
        failures = 0;
        done = 1'b0;
    end

    // Count one failed check
    task automatic fail(input string message);
        failures++;
        $display("FAIL  break %0d settle %0d, cycle %0d: %s", BREAK_CYCLES, SETTLE_CYCLES, cycle, message);
    endtask

    // Check one figure exactly
    task automatic expect_equal(input string what, input int measured, input int expected);
        if (measured != expected)
            fail($sformatf("%s is %0d, expected %0d", what, measured, expected));
    endtask

    // Check the outputs' levels
    task automatic expect_outputs(input string what, input logic dum_level, input logic inj_level,
                                  input logic ready_level);
        if (dum !== dum_level || inj !== inj_level || test_ready !== ready_level)
            fail($sformatf("%s: dum inj test_ready are %b%b%b, expected %b%b%b", what, dum, inj,
                           test_ready, dum_level, inj_level, ready_level));
    endtask

    // Count clock edges
    always @(posedge clk) cycle <= cycle + 1;

    // Watch the orders on every cycle
    //
    // Outputs change on the rising edge, so they are read on the falling edge, where cycle
    // holds the number of the edge that set them.
    always @(negedge clk) begin
        if (!rst_n) begin
            if (dum !== 1'b0 || inj !== 1'b0 || test_ready !== 1'b0)
                fail($sformatf("outputs %b%b%b in reset", dum, inj, test_ready));
        end else begin
            if (inj === 1'b1 && dum !== 1'b1) fail("inj high without dum");
            if (test_ready === 1'b1 && inj !== 1'b1) fail("test_ready high without inj");
            if (dum === 1'b1 && !dum_last) begin
                dum_rise = cycle;
                dum_rises++;
            end
            if (dum === 1'b0 && dum_last) begin
                dum_fall = cycle;
                if (cycle - inj_fall < BREAK_CYCLES)
                    fail($sformatf("dum fell %0d cycles after inj", cycle - inj_fall));
            end
            if (inj === 1'b1 && !inj_last) begin
                inj_rise = cycle;
                inj_rises++;
                if (cycle - dum_rise < BREAK_CYCLES)
                    fail($sformatf("inj rose %0d cycles after dum", cycle - dum_rise));
            end
            if (inj === 1'b0 && inj_last) inj_fall = cycle;
            if (test_ready === 1'b1 && !ready_last) begin
                ready_rise = cycle;
                ready_rises++;
                if (cycle - inj_rise != SETTLE_CYCLES)
                    fail($sformatf("test_ready rose %0d cycles after inj", cycle - inj_rise));
            end
            if (test_ready === 1'b0 && ready_last) begin
                ready_fall = cycle;
                if (inj !== 1'b0) fail("test_ready fell while inj stayed high");
            end
        end
        dum_last = (dum === 1'b1);
        inj_last = (inj === 1'b1);
        ready_last = (test_ready === 1'b1);
    end

    // Wait a number of falling edges
    task automatic wait_cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    // Wait for dum to rise once more, or fail
    task automatic wait_for_rise(input int rises, input int limit);
        int waited = 0;
        while (dum_rises == rises) begin
            if (waited == limit) begin
                fail($sformatf("dum did not rise in %0d cycles", limit));
                return;
            end
            @(negedge clk);
            waited++;
        end
    endtask

    // Wait for the outputs to reach a level, or fail
    task automatic wait_for(input string what, input logic dum_level, input logic inj_level,
                            input logic ready_level, input int limit);
        int waited = 0;
        while (!(dum === dum_level && inj === inj_level && test_ready === ready_level)) begin
            if (waited == limit) begin
                fail($sformatf("%s not reached in %0d cycles", what, limit));
                return;
            end
            @(negedge clk);
            waited++;
        end
    endtask

    // Reset between tests
    task automatic restart();
        @(negedge clk);
        test_en = 1'b0;
        #1 rst_n = 1'b0;
        wait_cycles(3);
        rst_n = 1'b1;
        wait_cycles(RESET_LATENCY + 2);
        expect_outputs("after reset", 0, 0, 0);
    endtask

    // Enter and leave once
    task automatic enter_and_leave();
        int start;
        $display("test  break %0d settle %0d: enter and leave", BREAK_CYCLES, SETTLE_CYCLES);
        restart();
        test_en = 1'b1;
        start = cycle;
        wait_for("test mode", 1, 1, 1, SEQUENCE + 10);
        expect_equal("dum's delay from test_en", dum_rise - start, LATENCY);
        expect_equal("break before inj", inj_rise - dum_rise, BREAK_CYCLES);
        expect_equal("settle count", ready_rise - inj_rise, SETTLE_CYCLES);
        wait_cycles(5);
        expect_outputs("holding test mode", 1, 1, 1);

        test_en = 1'b0;
        start = cycle;
        wait_for("normal mode", 0, 0, 0, BREAK_CYCLES + 10);
        expect_equal("test_ready's delay from test_en", ready_fall - start, LATENCY);
        expect_equal("inj's delay from test_en", inj_fall - start, LATENCY);
        expect_equal("break before dum falls", dum_fall - inj_fall, BREAK_CYCLES);
        wait_cycles(SEQUENCE + 5);
        expect_outputs("holding normal mode", 0, 0, 0);
    endtask

    // Pulse test_en for a number of cycles
    //
    // A pulse of up to BREAK_CYCLES drops test_en during the break, and a longer one during
    // the settle count, or after it once it exceeds SEQUENCE.
    task automatic pulse(input int width);
        int start, inj_before, ready_before, rises;
        restart();
        rises = dum_rises;
        inj_before = inj_rises;
        ready_before = ready_rises;
        test_en = 1'b1;
        start = cycle;
        wait_cycles(width);
        test_en = 1'b0;
        wait_for_rise(rises, LATENCY + 2);
        wait_for("normal mode after a pulse", 0, 0, 0, SEQUENCE + 10);
        expect_equal($sformatf("dum's rise after a %0d-cycle pulse", width), dum_rise - start, LATENCY);
        expect_equal($sformatf("dum's time high after a %0d-cycle pulse", width), dum_fall - dum_rise,
                     width + BREAK_CYCLES);
        expect_equal($sformatf("inj's rises in a %0d-cycle pulse", width), inj_rises - inj_before,
                     (width > BREAK_CYCLES) ? 1 : 0);
        expect_equal($sformatf("test_ready's rises in a %0d-cycle pulse", width),
                     ready_rises - ready_before, (width > SEQUENCE) ? 1 : 0);
        wait_cycles(SEQUENCE + 5);
        expect_outputs($sformatf("after a %0d-cycle pulse", width), 0, 0, 0);
    endtask

    // Pulse test_en between two clock edges
    task automatic glitch();
        int rises;
        $display("test  break %0d settle %0d: glitches", BREAK_CYCLES, SETTLE_CYCLES);
        restart();
        rises = dum_rises;
        #2 test_en = 1'b1;
        #5 test_en = 1'b0;
        wait_cycles(SEQUENCE + 10);
        expect_equal("dum's rises after a glitch between edges", dum_rises - rises, 0);

        // straddle a rising edge, which the synchroniser takes as one cycle
        restart();
        rises = dum_rises;
        #8 test_en = 1'b1;
        #4 test_en = 1'b0;
        wait_for_rise(rises, LATENCY + 2);
        wait_cycles(SEQUENCE + 10);
        expect_outputs("after a glitch across an edge", 0, 0, 0);
    endtask

    // Drop test_en in test mode and raise it again
    //
    // A return within the break keeps dum high and restarts the break before inj.
    task automatic return_in_break(input int gap);
        int start, dum_falls_before;
        restart();
        test_en = 1'b1;
        wait_for("test mode", 1, 1, 1, SEQUENCE + 10);
        @(negedge clk);
        dum_falls_before = dum_fall;
        test_en = 1'b0;
        start = cycle;
        wait_cycles(gap);
        test_en = 1'b1;
        while (inj_fall < start && cycle < start + LATENCY + 2) @(negedge clk);
        wait_for("test mode again", 1, 1, 1, 2 * SEQUENCE + 20);
        expect_equal($sformatf("inj's fall after a %0d-cycle gap", gap), inj_fall - start, LATENCY);
        if (gap <= BREAK_CYCLES) begin
            expect_equal($sformatf("dum's falls in a %0d-cycle gap", gap), dum_fall, dum_falls_before);
            expect_equal($sformatf("inj's return after a %0d-cycle gap", gap), inj_rise - start,
                         gap + LATENCY + BREAK_CYCLES);
        end else begin
            expect_equal($sformatf("dum's fall in a %0d-cycle gap", gap), dum_fall - start,
                         LATENCY + BREAK_CYCLES);
            expect_equal($sformatf("dum's return after a %0d-cycle gap", gap), dum_rise - start,
                         gap + LATENCY);
        end
        expect_equal($sformatf("settle count after a %0d-cycle gap", gap), ready_rise - inj_rise,
                     SETTLE_CYCLES);
    endtask

    // Assert reset in one state of the sequence
    //
    // The state is reached by its outputs, and reset is asserted between clock edges so
    // that only its asynchronous path can clear them.
    typedef enum int {IDLE, BREAK, SETTLE, READY, LEAVING} state_t;

    task automatic reset_in(input state_t state);
        int release_cycle, rises;
        string name;
        name = state.name();
        $display("test  break %0d settle %0d: reset in %s", BREAK_CYCLES, SETTLE_CYCLES, name);
        restart();
        case (state)
            IDLE: test_en = 1'b0;
            BREAK: begin
                test_en = 1'b1;
                wait_for(name, 1, 0, 0, SEQUENCE + 10);
            end
            SETTLE: begin
                test_en = 1'b1;
                wait_for(name, 1, 1, 0, SEQUENCE + 10);
            end
            READY: begin
                test_en = 1'b1;
                wait_for(name, 1, 1, 1, SEQUENCE + 10);
            end
            LEAVING: begin
                test_en = 1'b1;
                wait_for("ready", 1, 1, 1, SEQUENCE + 10);
                test_en = 1'b0;
                wait_for(name, 1, 0, 0, SEQUENCE + 10);
            end
        endcase
        #3 rst_n = 1'b0;
        #1 expect_outputs($sformatf("1 ns into reset in %s", name), 0, 0, 0);
        wait_cycles(2);
        expect_outputs($sformatf("holding reset from %s", name), 0, 0, 0);
        rises = dum_rises;
        rst_n = 1'b1;
        release_cycle = cycle;
        if (test_en) begin
            wait_for("test mode after reset", 1, 1, 1, SEQUENCE + 20);
            expect_equal($sformatf("dum's delay from reset's release in %s", name),
                         dum_rise - release_cycle, RESET_LATENCY);
            expect_equal($sformatf("break after reset in %s", name), inj_rise - dum_rise, BREAK_CYCLES);
            expect_equal($sformatf("settle count after reset in %s", name), ready_rise - inj_rise,
                         SETTLE_CYCLES);
        end else begin
            wait_cycles(SEQUENCE + 10);
            expect_equal($sformatf("dum's rises after reset in %s", name), dum_rises - rises, 0);
            expect_outputs($sformatf("after reset in %s", name), 0, 0, 0);
        end
    endtask

    // Toggle test_en at random and check where each long level ends
    task automatic random_toggles(input int count);
        int length;
        logic level;
        $display("test  break %0d settle %0d: %0d random levels", BREAK_CYCLES, SETTLE_CYCLES, count);
        restart();
        level = 1'b0;
        for (int index = 0; index < count; index++) begin
            level = !level;
            test_en = level;
            if ($urandom(seed) % 4 == 0) begin
                length = SEQUENCE + LATENCY + 2;
                wait_cycles(length);
                expect_outputs($sformatf("level %0d held %0d cycles", index, length), level, level, level);
            end else begin
                length = 1 + $urandom(seed) % (SEQUENCE + 4);
                seed = seed + 1;
                wait_cycles(length);
            end
            seed = seed + 7;
        end
        test_en = 1'b0;
        wait_cycles(SEQUENCE + LATENCY + 2);
        expect_outputs("after the random levels", 0, 0, 0);
    endtask

    initial begin
        enter_and_leave();
        $display("test  break %0d settle %0d: pulses", BREAK_CYCLES, SETTLE_CYCLES);
        for (int width = 1; width <= BREAK_CYCLES + 3; width++) pulse(width);
        pulse(BREAK_CYCLES + SETTLE_CYCLES / 2);
        pulse(SEQUENCE - 1);
        pulse(SEQUENCE);
        pulse(SEQUENCE + 1);
        glitch();
        $display("test  break %0d settle %0d: returns", BREAK_CYCLES, SETTLE_CYCLES);
        for (int gap = 1; gap <= BREAK_CYCLES + 2; gap++) return_in_break(gap);
        reset_in(IDLE);
        reset_in(BREAK);
        reset_in(SETTLE);
        reset_in(READY);
        reset_in(LEAVING);
        random_toggles(60);
        done = 1'b1;
    end

endmodule

// Top: the product's counts and two edge cases of the counter
module molrodamp_ctrl_tb;

    logic clk = 1'b0;
    int failures_product, failures_short, failures_wide;
    logic done_product, done_short, done_wide;

    // Clock at 50 MHz
    always #10 clk = !clk;

    molrodamp_ctrl_check #(.SEED(11)) product (
        .clk(clk), .failures(failures_product), .done(done_product));
    molrodamp_ctrl_check #(.BREAK_CYCLES(1), .SETTLE_CYCLES(1), .SEED(23)) short_counts (
        .clk(clk), .failures(failures_short), .done(done_short));
    molrodamp_ctrl_check #(.BREAK_CYCLES(3), .SETTLE_CYCLES(16), .SEED(37)) wide_counts (
        .clk(clk), .failures(failures_wide), .done(done_wide));

    // Stop a bench that hangs without a summary
    initial begin
        #50ms;
        $fatal(1, "bench did not finish in 50 ms of simulated time");
    end

    initial begin
        wait (done_product && done_short && done_wide);
        $display("failures = %0d", failures_product + failures_short + failures_wide);
        $finish;
    end

endmodule
