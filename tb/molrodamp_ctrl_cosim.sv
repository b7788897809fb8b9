// Sequencer for ngspice's d_cosim

`timescale 1ns / 1ps

// Carry the ports as one input and one output vector
//
// d_cosim's Verilator route reorders separate ports, so both routes get two vectors. The
// first node of each vector in the SPICE instance is the vector's top bit.
module molrodamp_ctrl_cosim (
    input  wire [2:0] in,
    output wire [2:0] out
);

    molrodamp_ctrl ctrl (
        .clk(in[0]),
        .rst_n(in[1]),
        .test_en(in[2]),
        .dum(out[0]),
        .inj(out[1]),
        .test_ready(out[2])
    );

endmodule
