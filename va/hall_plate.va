// ----------------------------------------------------------------------------
// hall_plate.va   cross-shaped Hall plate, four sides and two diagonals
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module hall_plate(t1, t2, t3, t4, b);
    inout t1, t2, t3, t4;
    input b;
    electrical t1, t2, t3, t4, b;

    // plate
    parameter real rs     = 18e3  from (0:inf);
    parameter real rd     = 8e3   from (0:inf);
    parameter real s_i    = 0.015;
    parameter real dr     = 0.0   from (-rs:inf);
    parameter real tc_r   = 0.0;
    parameter real tc_s   = 0.0;
    parameter real tnom   = 27.0;

    real dt, rside, r23, rdiag, gh, field;

    analog begin
        dt    = $temperature - (tnom + `P_CELSIUS0);
        rside = rs * (1.0 + tc_r * dt);
        rdiag = rd * (1.0 + tc_r * dt);
        r23   = rside + dr;

        // With terminals 1, 2 tied to the bias and 3, 4 held at one potential the
        // output difference I(4) - I(3) is 2 gh B dV, and dV = I_B / (2/rs + 2/rd),
        // so gh = s_i (1/rs + 1/rd) gives S_I exactly in the current mode.
        gh    = s_i * (1.0 + tc_s * dt) * (1.0 / rside + 1.0 / rdiag);
        field = V(b);

        // sides and diagonals
        I(t1, t2) <+ V(t1, t2) / rside;
        I(t2, t3) <+ V(t2, t3) / r23;
        I(t3, t4) <+ V(t3, t4) / rside;
        I(t4, t1) <+ V(t4, t1) / rside;
        I(t1, t3) <+ V(t1, t3) / rdiag;
        I(t2, t4) <+ V(t2, t4) / rdiag;

        // thermal noise
        I(t1, t2) <+ white_noise(4.0 * `P_K * $temperature / rside, "rs12");
        I(t2, t3) <+ white_noise(4.0 * `P_K * $temperature / r23,   "rs23");
        I(t3, t4) <+ white_noise(4.0 * `P_K * $temperature / rside, "rs34");
        I(t4, t1) <+ white_noise(4.0 * `P_K * $temperature / rside, "rs41");
        I(t1, t3) <+ white_noise(4.0 * `P_K * $temperature / rdiag, "rd13");
        I(t2, t4) <+ white_noise(4.0 * `P_K * $temperature / rdiag, "rd24");

        // Hall currents: terminal k receives gh B (V(k+1) - V(k-1))
        I(t3, t1) <+ gh * field * V(t2, t4);
        I(t4, t2) <+ gh * field * V(t3, t1);
    end
endmodule
