// DVCC+ conveyor model

`include "constants.vams"
`include "disciplines.vams"

module dvcc_va(y1, y2, x, ref, z, vss);
    inout y1, y2, x, ref, z, vss;
    electrical y1, y2, x, ref, z, vss;

    // internal states: the two voltage gains, the X source and the Z current
    electrical va, vb, xs, iz;

    // voltage gains Y1 to X (alpha) and Y2 to X (beta), from the dvcc bench
    parameter real alpha = 1.0 from (0:inf);
    parameter real beta = 1.0 from (0:inf);
    // equivalent single pole of each gain, from its phase at f0 (alpha_ph_mhz, beta_ph_mhz)
    parameter real alpha_pole = 100e6 from (0:inf);
    parameter real beta_pole = 100e6 from (0:inf);

    // current gain X to Z (gamma) with the zero and pole of its rise near 40 MHz
    parameter real gamma = 1.0 from (0:inf);
    parameter real gamma_zero = 40e6 from (0:inf);
    parameter real gamma_pole = 130e6 from (0:inf);

    // X output resistance (rx_ohm), Z output resistance (rz_mohm)
    parameter real rx = 60.0 from (0:inf);
    parameter real rz = 7e6 from (0:inf);

    // Y input and Z node capacitances to the ground rail (cy1_ff, cy2_ff, cz_ff)
    parameter real cy1 = 14e-15 from [0:inf);
    parameter real cy2 = 14e-15 from [0:inf);
    parameter real cz = 30e-15 from [0:inf);

    real tau_a, tau_b, tau_z, tau_p, ix;

    analog begin
        tau_a = 1.0 / (`M_TWO_PI * alpha_pole);
        tau_b = 1.0 / (`M_TWO_PI * beta_pole);
        tau_z = 1.0 / (`M_TWO_PI * gamma_zero);
        tau_p = 1.0 / (`M_TWO_PI * gamma_pole);

        // va + tau_a dva/dt = alpha (VY1 - VREF), vb likewise for beta
        I(va) <+ V(va) + tau_a * ddt(V(va)) - alpha * V(y1, ref);
        I(vb) <+ V(vb) + tau_b * ddt(V(vb)) - beta * V(y2, ref);

        // X follows REF + va - vb behind rx; ix leaves the X pin
        V(xs, ref) <+ V(va) - V(vb);
        I(xs, x) <+ V(xs, x) / rx;
        ix = V(xs, x) / rx;

        // iz + tau_p diz/dt = gamma (ix + tau_z dix/dt); Z sources iz into its load
        I(iz) <+ V(iz) + tau_p * ddt(V(iz)) - gamma * (ix + tau_z * ddt(ix));
        I(z, ref) <+ -V(iz);
        I(z, ref) <+ V(z, ref) / rz;

        // node capacitances
        I(y1, vss) <+ cy1 * ddt(V(y1, vss));
        I(y2, vss) <+ cy2 * ddt(V(y2, vss));
        I(z, vss) <+ cz * ddt(V(z, vss));
    end
endmodule
