//======================================================================
// reset_tb.sv    trim search outputs through reset at power-up and after
//======================================================================

`timescale 1ns / 1ps

module reset_tb;
    import sar_values::*;

    localparam real TARGET   = 13.2;
    localparam int  REPORTED = 20;

    // RST_N and CLK are low before time zero, as d_cosim sets its inputs,
    // so the logic sees no edge on either.
    logic       clk      = 1'b0;
    logic       rst_n    = 1'b0;
    logic       clock_on = 1'b0;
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

    // A stopped clock finishes its high phase and stays low
    always #(PERIOD_NS / 2.0) clk = clock_on ? !clk : 1'b0;

    //------------------------------------------------------------------
    // unknown outputs
    //------------------------------------------------------------------
    // Every output bit is sampled each microsecond from 1 ns after time
    // zero, off the clock edges (multiples of 5 us).
    string names [15] = '{"s[4]", "s[3]", "s[2]", "s[1]", "s[0]", "chg", "dis", "en", "strobe",
        "trim[4]", "trim[3]", "trim[2]", "trim[1]", "trim[0]", "done"};
    int samples  = 0;
    int unknowns = 0;

    initial begin
        #1;
        forever begin
            logic [14:0] outputs;
            outputs = {s, chg, dis, en, strobe, trim, done};
            for (int index = 0; index < 15; index++)
                if (outputs[14 - index] !== 1'b0 && outputs[14 - index] !== 1'b1) begin
                    unknowns++;
                    if (unknowns <= REPORTED)
                        $display("UNKNOWN at %0.3f us: %s is %b", $realtime / 1.0e3, names[index],
                            outputs[14 - index]);
                end
            samples++;
            #(PERIOD_NS / 10.0);
        end
    end

    //------------------------------------------------------------------
    // wrong known values
    //------------------------------------------------------------------
    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORTED)
            $display("FAIL at %0.3f us: %s", $realtime / 1.0e3, message);
    endtask

    // Idle outputs under reset. TRIM is checked only where no search has
    // ended yet, since its value after a completed search is the design's
    // choice.
    task automatic expect_reset(input string where, input logic check_trim);
        if (s !== RESET_CODE || chg !== 1'b0 || dis !== 1'b0 || en !== 1'b0 || strobe !== 1'b0
            || done !== 1'b0)
            fail($sformatf("%s: s %b, chg %b, dis %b, en %b, strobe %b, done %b", where, s, chg,
                dis, en, strobe, done));
        if (check_trim && trim !== RESET_CODE)
            fail($sformatf("%s: TRIM %b, not the reset code", where, trim));
    endtask

    task automatic expect_done(input string where);
        int limit;
        limit = $rtoi(DONE_LIMIT_NS / PERIOD_NS) + 1;
        while (done !== 1'b1 && limit > 0) begin
            @(negedge clk);
            limit--;
        end
        if (done !== 1'b1)
            fail($sformatf("%s: no CAL_DONE within 1.5 ms", where));
        else if (trim !== rounded_code(TARGET, 0.0))
            fail($sformatf("%s: TRIM %0d, expected %0d", where, trim, rounded_code(TARGET, 0.0)));
    endtask

    // Waits for N falling edges, then 1 us or 6 us more (clock low or high)
    task automatic cycles(input int count, input logic high);
        repeat (count) @(negedge clk);
        #(high ? 0.6 * PERIOD_NS : 0.1 * PERIOD_NS);
    endtask

    //------------------------------------------------------------------
    // sequence
    //------------------------------------------------------------------
    initial begin
        model.configure(spread_for(TARGET), 0.0);

        // power-up with no clock, started off the 5 us grid of the clock
        #(5.1 * PERIOD_NS);
        expect_reset("low from time zero, no clock", 1'b1);

        // clock under reset, then released
        clock_on = 1'b1;
        cycles(5, 1'b0);
        expect_reset("clock under reset", 1'b1);
        rst_n = 1'b1;

        // asserted mid-search, while the clock is high
        cycles(25, 1'b1);
        if (en !== 1'b1)
            fail("search not running 25 cycles after release");
        rst_n = 1'b0;
        #1 expect_reset("asserted mid-search", 1'b1);
        cycles(3, 1'b0);
        rst_n = 1'b1;
        expect_done("released after a mid-search reset");

        // asserted after CAL_DONE
        cycles(5, 1'b0);
        rst_n = 1'b0;
        #1 expect_reset("asserted after CAL_DONE", 1'b0);

        // released with the clock stopped, then the clock restarts
        clock_on = 1'b0;
        #(3.0 * PERIOD_NS);
        rst_n = 1'b1;
        #(5.0 * PERIOD_NS);
        expect_reset("released with no clock", 1'b0);
        clock_on = 1'b1;
        expect_done("clock started after release");

        // 2 us pulse between edges
        cycles(5, 1'b0);
        rst_n = 1'b0;
        #1 expect_reset("short pulse", 1'b0);
        #(0.2 * PERIOD_NS - 1.0);
        rst_n = 1'b1;
        expect_done("released after a short pulse");
        cycles(10, 1'b0);

        $display("reset_tb: %0d samples of 15 outputs", samples);
        $display("samples = %0d", samples);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
