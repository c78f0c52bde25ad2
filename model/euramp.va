//======================================================================
// euramp.va    EURAMP preamplifier, behavioural model for any code
//======================================================================
`include "constants.vams"
`include "disciplines.vams"

module euramp(inp, inn, out, vcm);
    inout inp, inn, out, vcm;
    electrical inp, inn, out, vcm;
    electrical fb, state, en;

    // setting k and C1's trim code
    parameter integer k    = 15 from [0:15];
    parameter integer trim = 16 from [0:31];

    // passives
    parameter real r_u      = 714e3  from (0:inf);
    parameter real r2_units = 9      from (0:inf);
    parameter real c1_fixed = 70e-12 from (0:inf);
    parameter real c1_lsb   = 2.4e-12 from (0:inf);

    // DDA at the lowest bias (1 unit of IREF) and at the top bias (16 units)
    parameter real gbw_low     = 75e3    from (0:inf);
    parameter real gbw_top     = 1.2e6   from (0:inf);
    parameter real a0_low      = 6e3     from (0:inf);
    parameter real a0_top      = 2e4     from (0:inf);
    parameter real white_low   = 1e-13   from (0:inf);
    parameter real white_top   = 1e-14   from (0:inf);
    parameter real flicker_low = 1e-12   from (0:inf);
    parameter real flicker_top = 1e-12   from (0:inf);

    real bias, position, r1, r2, c1, gbw, a0, white, flicker;

    analog begin
        // The bias is k + 1 units of IREF. Each DDA figure follows a power law
        // through its two measured bias levels.
        bias     = k + 1;
        position = ln(bias) / ln(16.0);
        gbw      = gbw_low * pow(gbw_top / gbw_low, position);
        a0       = a0_low * pow(a0_top / a0_low, position);
        white    = white_low * pow(white_top / white_low, position);
        flicker  = flicker_low * pow(flicker_top / flicker_low, position);

        r1 = r_u / bias;
        r2 = r2_units * r_u / bias;
        c1 = c1_fixed + trim * c1_lsb;

        // R2 with C1 across it, and R1 to VCM
        I(out, fb) <+ V(out, fb) / r2 + c1 * ddt(V(out, fb));
        I(out, fb) <+ white_noise(4 * `P_K * $temperature / r2, "r2");
        I(fb, vcm) <+ V(fb, vcm) / r1;
        I(fb, vcm) <+ white_noise(4 * `P_K * $temperature / r1, "r1");

        // DDA input noise, in series with pair 1
        V(en) <+ white_noise(white, "dda_white") + flicker_noise(flicker, 1, "dda_flicker");

        // DDA: gain a0 with one pole, unity at gbw
        I(state) <+ -(V(inp, inn) + V(en) - V(fb, vcm));
        I(state) <+ V(state) / a0 + ddt(V(state)) / (2 * `M_PI * gbw);
        V(out, vcm) <+ V(state);
    end
endmodule
