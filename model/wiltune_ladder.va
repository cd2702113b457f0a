// Third-order elliptic Gm-C ladder of wiltune in differential-mode quantities
`include "disciplines.vams"
`include "constants.vams"

module wiltune_ladder(inp, inn, outp, outn, cm);
    inout inp, inn, outp, outn, cm;
    electrical inp, inn, outp, outn, cm;
    electrical n1, n2;   // a node's difference voltage; currents are half the difference of the two sides'

    // TRANSCONDUCTOR
    // One pair gives i = gm v + gm3 v^3 + gm5 v^5 + gm7 v^7. The two pairs of a cell share
    // their tail and drains, so a cell adds a b m (gx3 + gx5 m^2 + gx7 m^4), with m = (a + b) / 2.
    parameter real gm = 130e-6 from (0:inf);     // S, at the match frequency
    parameter real gm3 = 0.0;                    // A/V^3
    parameter real gm5 = 0.0;                    // A/V^5
    parameter real gm7 = 0.0;                    // A/V^7
    parameter real gx3 = 0.0;                    // A/V^3
    parameter real gx5 = 0.0;                    // A/V^5
    parameter real gx7 = 0.0;                    // A/V^7
    parameter real tau = 0.0;                    // s, excess phase, positive for a lag
    parameter real go = 1e-6 from [0:inf);       // S, cell output conductance
    parameter real noise_white = 0.0 from [0:inf);   // V^2/Hz, input-referred
    parameter real noise_flicker = 0.0 from [0:inf); // V^2, input-referred, density noise_flicker / f

    // LADDER NODES
    parameter real c_in = 0.0 from [0:inf);      // F
    parameter real c_1 = 7e-12 from (0:inf);     // F
    parameter real c_2 = 7e-12 from (0:inf);     // F
    parameter real c_3 = 7e-12 from (0:inf);     // F, across the output pins
    parameter real c_13 = 0.2e-12 from [0:inf);  // F, C2 between node 1 and the output
    parameter real g_1 = 0.0 from [0:inf);       // S, loads on node 1 besides the cell outputs
    parameter real g_2 = 0.0 from [0:inf);       // S
    parameter real g_3 = 0.0 from [0:inf);       // S
    parameter real g_cm = 1e-3 from (0:inf);     // S, output common mode only

    real vin, v1, v2, v3, i_in, i_1, i_2, i_3;

    analog function real pair;
        input v, gm, gm3, gm5, gm7;
        real v, gm, gm3, gm5, gm7, v2;
        begin
            v2 = v * v;
            pair = v * (gm + v2 * (gm3 + v2 * (gm5 + v2 * gm7)));
        end
    endfunction

    analog function real two_pairs;
        input a, b, gm, gm3, gm5, gm7, gx3, gx5, gx7;
        real a, b, gm, gm3, gm5, gm7, gx3, gx5, gx7, m2;
        begin
            m2 = (a + b) * (a + b) / 4;
            two_pairs = pair(a, gm, gm3, gm5, gm7) + pair(b, gm, gm3, gm5, gm7)
                   + a * b * (a + b) / 2 * (gx3 + m2 * (gx5 + m2 * gx7));
        end
    endfunction

    analog begin
        vin = V(inp, inn);
        v1 = V(n1);
        v2 = V(n2);
        v3 = V(outp, outn);

        // INTEGRATOR CURRENTS
        // Each cell sums two pairs. The excess phase acts on the linear part.
        i_in = two_pairs(vin, vin, gm, gm3, gm5, gm7, gx3, gx5, gx7) - gm * tau * ddt(2 * vin);
        i_1 = two_pairs(-v1, -v2, gm, gm3, gm5, gm7, gx3, gx5, gx7) - gm * tau * ddt(-v1 - v2);
        i_2 = two_pairs(v1, -v3, gm, gm3, gm5, gm7, gx3, gx5, gx7) - gm * tau * ddt(v1 - v3);
        i_3 = two_pairs(v2, -v3, gm, gm3, gm5, gm7, gx3, gx5, gx7) - gm * tau * ddt(v2 - v3);

        // INPUT
        I(inp, inn) <+ c_in * ddt(vin);

        // NODE 1, ota_in and ota_1
        I(n1) <+ -(i_in + i_1) + (2 * go + g_1) * v1 + c_1 * ddt(v1) + c_13 * ddt(v1 - v3);
        I(n1) <+ white_noise(gm * gm * noise_white, "ota_in");
        I(n1) <+ flicker_noise(gm * gm * noise_flicker, 1.0, "ota_in");
        I(n1) <+ white_noise(gm * gm * noise_white, "ota_1");
        I(n1) <+ flicker_noise(gm * gm * noise_flicker, 1.0, "ota_1");

        // NODE 2, ota_2
        I(n2) <+ -i_2 + (go + g_2) * v2 + c_2 * ddt(v2);
        I(n2) <+ white_noise(gm * gm * noise_white, "ota_2");
        I(n2) <+ flicker_noise(gm * gm * noise_flicker, 1.0, "ota_2");

        // OUTPUT, ota_3
        I(outp, outn) <+ -i_3 + (go + g_3) * v3 + c_3 * ddt(v3) + c_13 * ddt(v3 - v1);
        I(outp, outn) <+ white_noise(gm * gm * noise_white, "ota_3");
        I(outp, outn) <+ flicker_noise(gm * gm * noise_flicker, 1.0, "ota_3");
        I(outp, cm) <+ g_cm * (V(outp, cm) + V(outn, cm)) / 2;
        I(outn, cm) <+ g_cm * (V(outp, cm) + V(outn, cm)) / 2;
    end
endmodule
