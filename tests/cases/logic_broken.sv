// Sequencer that does not compile

module molrodamp_ctrl (
    input  logic clk,
    output logic dum
);
    always_ff @(posedge clk) dum <= ;
endmodule
