//======================================================================
// sar_values.sv    replica, comparator and timing values for the benches
//======================================================================

`timescale 1ns / 1ps

package sar_values;

    //------------------------------------------------------------------
    // replica RC
    //------------------------------------------------------------------
    // Cell counts, R_rep and r are those of cells/replica.spice, the unit
    // cell is that of cells/c1trim.spice, and R_u is given in EURAMP
    // architecture, section 6.1. C_rep is 24 cells plus weights of 1 to 16.
    localparam real FIXED_CELLS = 24.0;           // 16 fixed and 8 VC port cells
    localparam real R_REP       = 9.0 * 714.0e3;  // one R2 leg of 9 units
    localparam real C_CELL      = 0.295e-12;      // 12 um MIM unit cell at tt
    localparam real CELL_TAU_NS = R_REP * C_CELL * 1.0e9;
    localparam real THRESHOLD   = 121.0 / 181.0;  // divider ratio r
    localparam real VDD         = 1.8;            // cancels but for the offset

    //------------------------------------------------------------------
    // comparator and search timing
    //------------------------------------------------------------------
    // The offset limit is the 3-sigma bound of EURAMP architecture,
    // section 6.3. CLK, the charge time and the 1.5 ms limit come from its
    // sections 3 and 5.
    localparam real        OFFSET_LIMIT  = 6.6e-3;
    localparam real        DECISION_NS   = 20.0;         // 18 ns near the trip point at ss_cold
    localparam real        PERIOD_NS     = 10.0e3;       // 100 kHz
    localparam real        CHARGE_NS     = 8.0 * PERIOD_NS;
    localparam real        DONE_LIMIT_NS = 1.5e6;        // reset release to CAL_DONE
    localparam int         DECISIONS     = 5;
    localparam logic [4:0] RESET_CODE    = 5'b10000;
    localparam int         TOP_CODE      = 31;

    //------------------------------------------------------------------
    // expected search result
    //------------------------------------------------------------------
    // tau_rep at which V_c(T) meets the threshold plus an input offset (V)
    function automatic real crossing_tau_ns(input real offset);
        return CHARGE_NS / $ln(1.0 / (1.0 - THRESHOLD - offset / VDD));
    endfunction

    // Half an LSB is folded into tau_rep's target (EURAMP architecture,
    // section 5), so the replica of a part whose ideal code is TARGET meets
    // the threshold at TARGET + 1/2 and the truncating search rounds.
    function automatic real spread_for(input real target);
        return crossing_tau_ns(0.0) / (CELL_TAU_NS * (FIXED_CELLS + target + 0.5));
    endfunction

    // Code the offset moves the crossing by, in LSB
    function automatic real offset_shift(input real target, input real offset);
        return (FIXED_CELLS + target + 0.5) * (crossing_tau_ns(offset) / crossing_tau_ns(0.0) - 1.0);
    endfunction

    function automatic int rounded_code(input real target, input real offset);
        int code;
        code = $rtoi($floor(target + offset_shift(target, offset) + 0.5));
        if (code < 0)
            code = 0;
        if (code > TOP_CODE)
            code = TOP_CODE;
        return code;
    endfunction

    // Distance in LSB from the nearest point where the rounded code steps
    function automatic real rounding_margin(input real target, input real offset);
        real fraction;
        fraction = target + offset_shift(target, offset) + 0.5;
        fraction = fraction - $floor(fraction);
        return (fraction < 0.5) ? fraction : 1.0 - fraction;
    endfunction

endpackage
