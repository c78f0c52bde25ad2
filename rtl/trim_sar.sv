//======================================================================
// trim_sar.sv    C1 trim search by successive approximation
//======================================================================

// Icarus under d_cosim takes its tick from the time unit.
`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] s,
    output logic       chg,
    output logic       dis,
    output logic       en,
    output logic       strobe,
    output logic [4:0] trim,
    output logic       done
);

    localparam logic [4:0] RESET_CODE = 5'b10000;
    localparam logic [3:0] LAST_PHASE = 4'd9;

    typedef enum logic [1:0] {START, SEARCH, LOAD, IDLE} state_t;

    // The flops see the port through always_comb, which runs once at time
    // zero after every procedure has started (IEEE 1800, 9.2.2.2). A reset
    // already low when simulation starts, as d_cosim sets its inputs, then
    // clears them as the level does in silicon. Synthesis keeps a wire.
    logic async_rst_n;

    always_comb
        async_rst_n = rst_n;

    // reset release synchroniser
    logic [1:0] sync;

    always_ff @(posedge clk or negedge async_rst_n)
        if (!async_rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    logic reset_n;
    assign reset_n = sync[1];

    // search sequencer
    state_t     state;
    logic [3:0] phase;
    logic [2:0] index;

    // Phase 0 discharges, phases 1 to 8 charge and phase 9 strobes. Every
    // control line comes straight from a flop, so the replica never sees a
    // decode glitch.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state  <= START;
            phase  <= 4'd0;
            index  <= 3'd4;
            s      <= RESET_CODE;
            trim   <= RESET_CODE;
            done   <= 1'b0;
            en     <= 1'b0;
            dis    <= 1'b0;
            chg    <= 1'b0;
            strobe <= 1'b0;
        end else begin
            case (state)
                START: begin
                    state <= SEARCH;
                    phase <= 4'd0;
                    en    <= 1'b1;
                    dis   <= 1'b1;
                end

                SEARCH: begin
                    if (phase == LAST_PHASE) begin
                        // A high cmp means the replica charged too fast, so
                        // the trial bit adds capacitance and is kept.
                        s[index] <= cmp;
                        strobe   <= 1'b0;
                        phase    <= 4'd0;
                        if (index == 3'd0) begin
                            state <= LOAD;
                            en    <= 1'b0;
                        end else begin
                            index        <= index - 3'd1;
                            s[index - 1] <= 1'b1;
                            dis          <= 1'b1;
                        end
                    end else begin
                        phase  <= phase + 4'd1;
                        dis    <= 1'b0;
                        chg    <= phase < 4'd8;
                        strobe <= phase == 4'd8;
                    end
                end

                LOAD: begin
                    state <= IDLE;
                    trim  <= s;
                    done  <= 1'b1;
                end

                default: ;
            endcase
        end

endmodule
