//======================================================================
// replica_model.sv    behavioural replica RC and StrongARM comparator
//======================================================================

`timescale 1ns / 1ps

module replica_model
    import sar_values::*;
(
    input  logic [4:0] s,
    input  logic       chg,
    input  logic       dis,
    input  logic       en,
    input  logic       strobe,
    output logic       cmp
);

    real spread = 1.0;     // RC against the nominal cell
    real offset = 0.0;     // comparator input offset, V
    int  decisions = 0;

    task automatic configure(input real new_spread, input real new_offset);
        spread = new_spread;
        offset = new_offset;
    endtask

    function automatic real tau_ns(input logic [4:0] code);
        return spread * CELL_TAU_NS * (FIXED_CELLS + code);
    endfunction

    //------------------------------------------------------------------
    // replica
    //------------------------------------------------------------------
    // VC is kept as a fraction of VDD. It is unknown from power-up until
    // the first discharge, and after any unknown switch level.
    real        vc    = 0.0;
    logic       known = 1'b0;
    real        since = 0.0;
    logic [4:0] held_code;
    logic       held_chg;
    logic       held_dis;

    // VC brought up to now with the switches as they were
    task automatic advance();
        if (held_dis === 1'b1) begin
            vc    = 0.0;
            known = 1'b1;
        end else if (held_chg === 1'b1 && held_dis === 1'b0) begin
            if (^held_code === 1'bx)
                known = 1'b0;
            else
                vc = 1.0 - (1.0 - vc) * $exp(-($realtime - since) / tau_ns(held_code));
        end else if (^{held_chg, held_dis} === 1'bx) begin
            known = 1'b0;
        end
        since = $realtime;
    endtask

    // The discharge nfet empties C_rep well inside a cycle, so dis is
    // taken to clear VC at once.
    always @(s, chg, dis) begin
        advance();
        held_code = s;
        held_chg  = chg;
        held_dis  = dis;
        advance();
    end

    //------------------------------------------------------------------
    // comparator
    //------------------------------------------------------------------
    // The SR latch holds its state from power-up, unknown here, until the
    // first strobe. With en low the divider is open and VTH sits at VDD.
    initial cmp = 1'bx;

    always @(posedge strobe) begin
        advance();
        decisions++;
        if (!known || en === 1'bx || en === 1'bz)
            cmp <= #(DECISION_NS) 1'bx;
        else if (!en)
            cmp <= #(DECISION_NS) 1'b0;
        else
            cmp <= #(DECISION_NS) vc > THRESHOLD + offset / VDD;
    end

endmodule
