// molrodamp loop model

`include "constants.vams"
`include "disciplines.vams"

module molrodamp_model(IN, OUT, AOUT, FB, VSS);
    inout IN, OUT, AOUT, FB, VSS;
    electrical IN, OUT, AOUT, FB, VSS;
    electrical x, lag, y;

    // input stage
    parameter real cin = 0.12e-12 from [0:inf);
    parameter real gm1 = 52e-3 from (0:inf);
    parameter real gm1_2 = 0.0;
    parameter real gm1_3 = 0.0;

    // node x
    parameter real a1 = 4.2 from (0:inf);
    parameter real fx = 1.2e9 from (0:inf);
    parameter real gx_2 = 0.0;      // x's current, square term (A/V^2)
    parameter real gx_3 = 0.0;      // x's current, cubic term (A/V^3)

    // excess phase
    parameter real kex = 1.0 from (0:inf);
    parameter real tpole = 0.0 from [0:inf);
    parameter real tzero = 0.0;

    // second stage
    parameter real gm2 = 12e-3 from (0:inf);
    parameter real gm2_2 = 0.0;     // current into AOUT, square term in v(x) (A/V^2)
    parameter real gm2_3 = 0.0;     // current into AOUT, cubic term in v(x) (A/V^3)
    parameter real rout = 10e3 from (0:inf);
    parameter real cout = 0.5e-12 from [0:inf);

    // feedback and output
    parameter real cf = 0.21e-12 from (0:inf);
    parameter real rf = 300e3 from (0:inf);
    parameter real rz = 200.0 from (0:inf);
    parameter real cwire = 0.0 from [0:inf);

    real vin, vx, gx, cx;

    analog begin
        vin = V(IN, VSS);
        vx = V(x, VSS);
        gx = gm1 / a1;
        cx = gx / (2.0 * `M_PI * fx);

        // input capacitance
        I(IN, VSS) <+ cin * ddt(V(IN, VSS));

        // input stage current into x, with its second- and third-order terms
        I(x, VSS) <+ gm1 * vin + gm1_2 * vin * vin + gm1_3 * vin * vin * vin;

        // load at x, gain a1 and pole fx, with the load's second- and third-order terms
        I(x, VSS) <+ gx * vx + gx_2 * vx * vx + gx_3 * vx * vx * vx + cx * ddt(V(x, VSS));

        // excess phase as a pole and a zero on unit-conductance nodes
        // A positive tzero is a right-half-plane zero, which adds lag without loss.
        // Drive it with the second stage's second- and third-order terms over gm2, so that
        // AOUT gets gm2 kex vx + gm2_2 vx^2 + gm2_3 vx^3 at low frequency.
        I(lag, VSS) <+ V(lag, VSS) - kex * vx - (gm2_2 * vx * vx + gm2_3 * vx * vx * vx) / gm2
            + tpole * ddt(V(lag, VSS));
        I(y, VSS) <+ V(y, VSS) - V(lag, VSS) + tzero * ddt(V(lag, VSS));

        // second stage into AOUT
        I(AOUT, VSS) <+ -gm2 * V(y, VSS) + V(AOUT, VSS) / rout + cout * ddt(V(AOUT, VSS));

        // feedback from FB to IN
        I(FB, IN) <+ V(FB, IN) / rf + cf * ddt(V(FB, IN));

        // phantom-zero resistor and wiring at OUT
        I(AOUT, OUT) <+ V(AOUT, OUT) / rz;
        I(OUT, VSS) <+ cwire * ddt(V(OUT, VSS));
    end
endmodule
