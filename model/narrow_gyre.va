`include "constants.vams"
`include "disciplines.vams"

module narrow_gyre(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical xp, xn, yp, yn;

    // Every value is for one side of the differential half circuit.

    // INPUT STAGE
    parameter real gin  = 1.0e-3 from [0:inf);     // input conductance
    parameter real cin  = 0.2e-12 from [0:inf);    // input capacitance
    parameter real gmi  = 5.0e-3;                  // source pins to X, differential in
    parameter real imi  = 0.5e-3 from (0:inf);     // current limit of the input pair

    // GYRATOR
    parameter real gm1  = 8.0e-3;                  // M1, Y to X, output conductance of M2 folded in
    parameter real ib1  = 0.3e-3 from (0:inf);
    parameter real gm2  = 8.0e-3;                  // M2, X to Y and the loss at X
    parameter real ib2  = 0.3e-3 from (0:inf);

    // NODES
    parameter real cx   = 0.5e-12 from [0:inf);
    parameter real cy   = 0.1e-12 from [0:inf);
    parameter real c12  = 0.0;                     // transcapacitance, Y to X
    parameter real c21  = 0.0;                     // transcapacitance, X to Y
    parameter real gx   = 1.0e-3;
    parameter real gy   = 0.2e-3;

    // Q CELL
    parameter real g1   = 5.0e-3;                  // negative conductance at X
    parameter real il1  = 0.2e-3 from (0:inf);     // its limit, half the tail
    parameter real g2   = 0.2e-3;                  // negative conductance at Y
    parameter real il2  = 0.05e-3 from (0:inf);

    // BUFFER
    parameter real abuf = 0.8;

    // NOISE
    parameter real gamma = 1.0 from [0:inf);
    parameter real gmp  = 3.0e-3 from [0:inf);     // Ib source

    real vxp, vxn, vyp, vyn, vin;
    real iin, i1p, i1n, i2p, i2n, iq1, iq2;
    real fourkt;

    analog begin
        fourkt = 4.0 * `P_K * $temperature;

        vxp = V(xp);
        vxn = V(xn);
        vyp = V(yp);
        vyn = V(yn);
        vin = V(inp, inn);

        // INPUT STAGE
        I(inp) <+ gin * V(inp) + ddt(cin * V(inp));
        I(inn) <+ gin * V(inn) + ddt(cin * V(inn));
        iin = imi * tanh(gmi * 0.5 * vin / imi);
        I(xp) <+ -iin;
        I(xn) <+ iin;

        // GYRATOR
        // Each device carries Ib, so its signal current saturates near Ib.
        i1p = ib1 * tanh(gm1 * vyp / ib1);
        i1n = ib1 * tanh(gm1 * vyn / ib1);
        I(xp) <+ i1p;
        I(xn) <+ i1n;
        i2p = ib2 * tanh(gm2 * vxp / ib2);
        i2n = ib2 * tanh(gm2 * vxn / ib2);
        I(xp, yp) <+ i2p;
        I(xn, yn) <+ i2n;

        // NODE LOADS
        I(xp) <+ gx * vxp + ddt(cx * vxp + c12 * vyp);
        I(xn) <+ gx * vxn + ddt(cx * vxn + c12 * vyn);
        I(yp) <+ gy * vyp + ddt(cy * vyp + c21 * vxp);
        I(yn) <+ gy * vyn + ddt(cy * vyn + c21 * vxn);

        // Q CELL
        // Cross-coupled pairs see the differential voltage and steer at most their tail.
        iq1 = il1 * tanh(g1 * 0.5 * V(xp, xn) / il1);
        I(xp) <+ -iq1;
        I(xn) <+ iq1;
        iq2 = il2 * tanh(g2 * 0.5 * V(yp, yn) / il2);
        I(yp) <+ -iq2;
        I(yn) <+ iq2;

        // BUFFER
        V(outp) <+ abuf * vxp;
        V(outn) <+ abuf * vxn;

        // NOISE
        I(inp) <+ white_noise(fourkt * gin, "input_bias");
        I(inn) <+ white_noise(fourkt * gin, "input_bias");
        I(xp) <+ white_noise(fourkt * gamma * abs(gmi), "input_pair");
        I(xn) <+ white_noise(fourkt * gamma * abs(gmi), "input_pair");
        I(xp) <+ white_noise(fourkt * gamma * abs(gm1), "m1");
        I(xn) <+ white_noise(fourkt * gamma * abs(gm1), "m1");
        I(xp, yp) <+ white_noise(fourkt * gamma * abs(gm2), "m2");
        I(xn, yn) <+ white_noise(fourkt * gamma * abs(gm2), "m2");
        I(yp) <+ white_noise(fourkt * gamma * gmp, "ib_source");
        I(yn) <+ white_noise(fourkt * gamma * gmp, "ib_source");
        I(xp) <+ white_noise(fourkt * gamma * abs(g1), "g1");
        I(xn) <+ white_noise(fourkt * gamma * abs(g1), "g1");
        I(yp) <+ white_noise(fourkt * gamma * abs(g2), "g2");
        I(yn) <+ white_noise(fourkt * gamma * abs(g2), "g2");
        I(xp) <+ white_noise(fourkt * max(gx, 0.0), "loss_x");
        I(xn) <+ white_noise(fourkt * max(gx, 0.0), "loss_x");
        I(yp) <+ white_noise(fourkt * max(gy, 0.0), "loss_y");
        I(yn) <+ white_noise(fourkt * max(gy, 0.0), "loss_y");
    end
endmodule
