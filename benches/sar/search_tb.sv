//======================================================================
// search_tb.sv    self-checking trim search over the whole code range
//======================================================================

`timescale 1ns / 1ps

module search_tb;
    import sar_values::*;

    // Targets run 0.1 LSB apart from 2.95 LSB below code 0 to 2.95 above
    // code 31. None sits on a half code, where rounding is a tie.
    localparam real FIRST_TARGET = -2.95;
    localparam real TARGET_STEP  = 0.1;
    localparam int  TARGETS      = 370;
    localparam int  HOLD_CYCLES  = 20;
    localparam int  REPORTED     = 20;

    real offsets [3] = '{0.0, OFFSET_LIMIT, -OFFSET_LIMIT};

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp;
    logic [4:0] s;
    logic       chg;
    logic       dis;
    logic       en;
    logic       strobe;
    logic [4:0] trim;
    logic       done;

    trim_sar      dut   (.*);
    replica_model model (.*);

    always #(PERIOD_NS / 2.0) clk = !clk;

    //------------------------------------------------------------------
    // failure count
    //------------------------------------------------------------------
    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORTED)
            $display("FAIL at %0.1f us: %s", $realtime / 1.0e3, message);
    endtask

    //------------------------------------------------------------------
    // monitors
    //------------------------------------------------------------------
    // TRIM is watched from the first falling edge after CAL_DONE, since
    // TRIM and CAL_DONE are loaded on the same rising edge.
    logic holding = 1'b0;
    real  done_at = 0.0;

    always @(posedge done)
        done_at = $realtime;

    always @(negedge clk)
        if (rst_n === 1'b1 && done === 1'b1)
            holding <= 1'b1;

    always @(trim)
        if (holding)
            fail($sformatf("TRIM moved to %b after CAL_DONE", trim));

    always @(negedge clk)
        if (rst_n === 1'b1) begin
            if (^{s, chg, dis, en, strobe, trim, done} === 1'bx)
                fail("unknown output during the search");
            else begin
                if (chg && dis)
                    fail("charge and discharge on together");
                if (!done && trim !== RESET_CODE)
                    fail($sformatf("TRIM at %b before CAL_DONE", trim));
                if (holding && !done)
                    fail("CAL_DONE fell with no reset");
            end
        end

    //------------------------------------------------------------------
    // one search
    //------------------------------------------------------------------
    int  searches = 0;
    real longest  = 0.0;
    real closest  = 1.0;

    task automatic search(input real target, input real offset);
        int  expected;
        int  decisions;
        real released;

        expected = rounded_code(target, offset);
        if (rounding_margin(target, offset) < 1.0e-6)
            fail($sformatf("target %0.2f at offset %0.1f mV sits on a rounding point", target,
                offset * 1.0e3));
        if (rounding_margin(target, offset) < closest)
            closest = rounding_margin(target, offset);

        // new part, held in reset from 1 us after a falling edge
        #(PERIOD_NS / 10.0);
        holding = 1'b0;
        rst_n   = 1'b0;
        model.configure(spread_for(target), offset);
        decisions = model.decisions;
        repeat (2) @(negedge clk);

        // released 1 us after a falling edge, clear of the rising ones
        #(PERIOD_NS / 10.0) rst_n = 1'b1;
        released = $realtime;

        repeat ($rtoi(DONE_LIMIT_NS / PERIOD_NS) + 1) begin
            @(negedge clk);
            if (done === 1'b1)
                break;
        end
        if (done !== 1'b1)
            fail($sformatf("target %0.2f: no CAL_DONE within 1.5 ms", target));
        else if (done_at - released > DONE_LIMIT_NS)
            fail($sformatf("target %0.2f: CAL_DONE %0.3f ms after release", target,
                (done_at - released) / 1.0e6));
        if (done_at - released > longest)
            longest = done_at - released;

        // clock runs on with TRIM held
        repeat (HOLD_CYCLES) @(negedge clk);
        if (trim !== expected)
            fail($sformatf("target %0.2f at offset %0.1f mV: TRIM %0d, expected %0d", target,
                offset * 1.0e3, trim, expected));
        if (model.decisions - decisions != DECISIONS)
            fail($sformatf("target %0.2f: %0d decisions, expected %0d", target,
                model.decisions - decisions, DECISIONS));
        searches++;
    endtask

    //------------------------------------------------------------------
    // sweep
    //------------------------------------------------------------------
    initial begin
        foreach (offsets[index])
            for (int step = 0; step < TARGETS; step++)
                search(FIRST_TARGET + step * TARGET_STEP, offsets[index]);

        $display("search_tb: %0d searches, CAL_DONE at most %0.4f ms after release", searches,
            longest / 1.0e6);
        $display("search_tb: closest target %0.4f LSB from a rounding point", closest);
        $display("searches = %0d", searches);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
