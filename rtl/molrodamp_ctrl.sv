// Test-mode sequencer

module molrodamp_ctrl #(
    parameter int BREAK_CYCLES = 4,     // 80 ns at 50 MHz, far above the switch drivers' edges
    parameter int SETTLE_CYCLES = 150   // 3 us at 50 MHz, see below
) (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    output logic dum,
    output logic inj,
    output logic test_ready
);

    // Settle for 3 us at 50 MHz, because raising DUM after power-up drives OUT to about 1.4 V
    // and the mode bench saw OUT back within 1 mV at most 1.7 us after INJ (ff_hot_high),
    // which leaves 1.3 us of margin. A slower clock only lengthens the wait.
    localparam int LONGEST = (BREAK_CYCLES > SETTLE_CYCLES) ? BREAK_CYCLES : SETTLE_CYCLES;
    localparam int WIDTH = $clog2(LONGEST + 1);

    typedef enum logic [2:0] {
        IDLE,
        ENTER_BREAK,
        SETTLE,
        READY,
        LEAVE_BREAK
    } state_t;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] enable_sync;
    logic       enable;
    state_t     state, state_next;
    logic [WIDTH-1:0] count, count_next;

    // Release reset on a clock edge
    //
    // rst_n asserts at once and releases through two flops, so that no register leaves
    // reset on a different edge from the others.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // Synchronise test_en
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) enable_sync <= '0;
        else          enable_sync <= {enable_sync[0], test_en};
    end
    assign enable = enable_sync[1];

    // Choose the next state
    //
    // Every exit from a state with dum high passes through LEAVE_BREAK, and every entry
    // passes through ENTER_BREAK, so inj never rises or falls within a break of dum.
    always_comb begin
        state_next = state;
        count_next = (count == '0) ? '0 : count - 1'b1;
        case (state)
            IDLE: begin
                if (enable) begin
                    state_next = ENTER_BREAK;
                    count_next = WIDTH'(BREAK_CYCLES - 1);
                end
            end
            ENTER_BREAK: begin
                if (!enable) begin
                    state_next = LEAVE_BREAK;
                    count_next = WIDTH'(BREAK_CYCLES - 1);
                end else if (count == '0) begin
                    state_next = SETTLE;
                    count_next = WIDTH'(SETTLE_CYCLES - 1);
                end
            end
            SETTLE: begin
                if (!enable) begin
                    state_next = LEAVE_BREAK;
                    count_next = WIDTH'(BREAK_CYCLES - 1);
                end else if (count == '0) begin
                    state_next = READY;
                end
            end
            READY: begin
                if (!enable) begin
                    state_next = LEAVE_BREAK;
                    count_next = WIDTH'(BREAK_CYCLES - 1);
                end
            end
            LEAVE_BREAK: begin
                if (enable) begin
                    state_next = ENTER_BREAK;
                    count_next = WIDTH'(BREAK_CYCLES - 1);
                end else if (count == '0) begin
                    state_next = IDLE;
                end
            end
            default: begin
                state_next = LEAVE_BREAK;
                count_next = WIDTH'(BREAK_CYCLES - 1);
            end
        endcase
    end

    // Register the state and the outputs
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= IDLE;
            count      <= '0;
            dum        <= 1'b0;
            inj        <= 1'b0;
            test_ready <= 1'b0;
        end else begin
            state      <= state_next;
            count      <= count_next;
            dum        <= (state_next != IDLE);
            inj        <= (state_next == SETTLE) || (state_next == READY);
            test_ready <= (state_next == READY);
        end
    end

endmodule
