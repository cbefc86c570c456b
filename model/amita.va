// AMITA front end: multipath amplifier in its consolidated form, feedback network and replica reference

`include "constants.vams"
`include "disciplines.vams"

module amita_model(in, out, ref, vss);
    inout in, out, ref, vss;
    electrical in, out, ref, vss;
    electrical x3, xf, x2, x1, e3, e2, e1, er;

    // stages: gain and pole, Hz
    parameter real a1 = 15 from (0:inf);
    parameter real a2 = 8 from (0:inf);
    parameter real a3 = 24 from (0:inf);
    parameter real p11 = 50e6 from (0:inf);
    parameter real p22 = 4e6 from (0:inf);
    parameter real p33 = 0.2e6 from (0:inf);

    // fast-feed diode node, and the right-half-plane zero of the feedthrough to OUT
    parameter real pfd = 1e9 from (0:inf);
    parameter real zrhp = 1e10 from (0:inf);

    // quiescent input, and input capacitance with its share to OUT
    parameter real vq = 0.4;
    parameter real cin = 0.1e-12 from [0:inf);
    parameter real cm = 0.01e-12 from [0:inf);

    // feedback network
    parameter real rf = 10e3 from (0:inf);
    parameter real cf = 0.2e-12 from [0:inf);
    parameter real cfin = 0 from [0:inf);

    // replica reference
    parameter real vref = 0.4;
    parameter real rref = 10e3 from (0:inf);
    parameter real cref = 5e-12 from [0:inf);

    // noise at each path's input, V^2/Hz, and stage 3's flicker as V^2 at 1 Hz
    parameter real s1 = 0 from [0:inf);
    parameter real s2 = 0 from [0:inf);
    parameter real s3 = 0 from [0:inf);
    parameter real k3 = 0 from [0:inf);
    parameter real sref = 0 from [0:inf);

    real u;

    analog begin
        u = V(in, vss) - vq;

        // noise sources as voltages across 1 ohm
        I(e1) <+ V(e1);
        I(e1) <+ white_noise(s1, "stage1");
        I(e2) <+ V(e2);
        I(e2) <+ white_noise(s2, "stage2");
        I(e3) <+ V(e3);
        I(e3) <+ white_noise(s3, "stage3");
        I(e3) <+ flicker_noise(k3, 1, "stage3_flicker");
        I(er) <+ V(er);
        I(er) <+ white_noise(sref, "replica");

        // x3 = a3 u / (1 + s/p33)
        I(x3) <+ V(x3) - a3 * (u + V(e3)) + ddt(V(x3)) / (2 * `M_PI * p33);

        // fast feed through the diode node
        I(xf) <+ V(xf) - (u + V(e2)) + ddt(V(xf)) / (2 * `M_PI * pfd);

        // x2 = a2 (feed + x3) / (1 + s/p22)
        I(x2) <+ V(x2) - a2 * (V(xf) + V(x3)) + ddt(V(x2)) / (2 * `M_PI * p22);

        // x1 = a1 (u + x2) / (1 + s/p11)
        I(x1) <+ V(x1) - a1 * (u + V(e1) + V(x2)) + ddt(V(x1)) / (2 * `M_PI * p11);

        // inverted output
        V(out, vss) <+ vq - V(x1) + ddt(V(x1)) / (2 * `M_PI * zrhp);

        // input capacitance
        I(in, vss) <+ (cin + cfin) * ddt(V(in, vss));
        I(in, out) <+ cm * ddt(V(in, out));

        // feedback network
        I(out, in) <+ V(out, in) / rf + cf * ddt(V(out, in));
        I(out, in) <+ white_noise(4 * `P_K * $temperature / rf, "rf");

        // replica reference
        I(ref, vss) <+ (V(ref, vss) - vref - V(er)) / rref + cref * ddt(V(ref, vss));
    end
endmodule
