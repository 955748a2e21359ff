// ----------------------------------------------------------------------------
// hall_plate.va   cross-shaped Hall plate, eight-resistor model
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module hall_plate(t1, t2, t3, t4, b);
    inout t1, t2, t3, t4;
    input b;
    electrical t1, t2, t3, t4, b;
    electrical c;

    // plate
    parameter real rs     = 18e3    from (0:inf);
    parameter real rd     = 8e3     from (0:inf);
    parameter real s_i    = 0.015;
    parameter real dr     = 0.0     from (-rs:inf);
    parameter real tc_r   = 0.0;
    parameter real tc_s   = 0.0;
    parameter real tnom   = 27.0;

    // N-well to substrate junction, whole plate
    // A cross of two 40 um x 16 um bars (1024 um2, 160 um of edge) with the
    // kit's N-well to substrate junction (ddnwpsub, doutcaparea_mod: cj 70.13
    // aF/um2, cjsw 471.3 aF/um) gives 147 fF at 0 V. vwell and mwell fit the
    // sum of its area and edge laws within 0.2 % from 0 to 3.3 V.
    parameter real cwell  = 147e-15 from [0:inf);
    parameter real vwell  = 0.41    from (0:inf);
    parameter real mwell  = 0.316   from [0:1);
    parameter real fwell  = 0.5     from (0:1);

    real dt, rside, r23, rarm, gh, field;

    // Depletion charge against reverse voltage, continued with a linear
    // capacitance beyond fwell * vwell of forward bias as in SPICE diodes.
    analog function real qwell;
        input v, c0, vj, m, fc;
        real v, c0, vj, m, fc, vb, d;
        begin
            vb = -fc * vj;
            if (v >= vb) begin
                qwell = c0 * vj / (1.0 - m) * (pow(1.0 + v / vj, 1.0 - m) - 1.0);
            end else begin
                d = v - vb;
                qwell = c0 * vj / (1.0 - m) * (pow(1.0 - fc, 1.0 - m) - 1.0)
                      + c0 * pow(1.0 - fc, -m) * d
                      - 0.5 * c0 * m / vj * pow(1.0 - fc, -m - 1.0) * d * d;
            end
        end
    endfunction

    analog begin
        dt    = $temperature - (tnom + `P_CELSIUS0);
        rside = rs * (1.0 + tc_r * dt);
        rarm  = rd * (1.0 + tc_r * dt);
        r23   = rside + dr;

        // In the current mode (1, 2 biased together, 3, 4 at one potential) the
        // port conductance is 2/rs + 1/rd and I(4) - I(3) = 2 gh B V(1, 3),
        // so gh = s_i (1/rs + 1/(2 rd)) gives S_I exactly.
        gh    = s_i * (1.0 + tc_s * dt) * (1.0 / rside + 0.5 / rarm);
        field = V(b);

        // sides
        I(t1, t2) <+ V(t1, t2) / rside;
        I(t2, t3) <+ V(t2, t3) / r23;
        I(t3, t4) <+ V(t3, t4) / rside;
        I(t4, t1) <+ V(t4, t1) / rside;

        // arms
        I(t1, c) <+ V(t1, c) / rarm;
        I(t2, c) <+ V(t2, c) / rarm;
        I(t3, c) <+ V(t3, c) / rarm;
        I(t4, c) <+ V(t4, c) / rarm;

        // thermal noise
        I(t1, t2) <+ white_noise(4.0 * `P_K * $temperature / rside, "rs12");
        I(t2, t3) <+ white_noise(4.0 * `P_K * $temperature / r23,   "rs23");
        I(t3, t4) <+ white_noise(4.0 * `P_K * $temperature / rside, "rs34");
        I(t4, t1) <+ white_noise(4.0 * `P_K * $temperature / rside, "rs41");
        I(t1, c)  <+ white_noise(4.0 * `P_K * $temperature / rarm,  "rd1");
        I(t2, c)  <+ white_noise(4.0 * `P_K * $temperature / rarm,  "rd2");
        I(t3, c)  <+ white_noise(4.0 * `P_K * $temperature / rarm,  "rd3");
        I(t4, c)  <+ white_noise(4.0 * `P_K * $temperature / rarm,  "rd4");

        // Hall currents: terminal k receives gh B (V(k+1) - V(k-1))
        I(t3, t1) <+ gh * field * V(t2, t4);
        I(t4, t2) <+ gh * field * V(t3, t1);

        // well junction, a quarter at each terminal
        I(t1) <+ ddt(qwell(V(t1), 0.25 * cwell, vwell, mwell, fwell));
        I(t2) <+ ddt(qwell(V(t2), 0.25 * cwell, vwell, mwell, fwell));
        I(t3) <+ ddt(qwell(V(t3), 0.25 * cwell, vwell, mwell, fwell));
        I(t4) <+ ddt(qwell(V(t4), 0.25 * cwell, vwell, mwell, fwell));
    end
endmodule
