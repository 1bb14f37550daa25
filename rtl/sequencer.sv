`timescale 1ps / 1ps

module sequencer (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CMP,
    input  logic       WE,
    output logic       STORE,
    output logic       EN,
    output logic       HALF,
    output logic       STROBE_EN,
    output logic       WIN,
    output logic [6:0] DAC,
    output logic [6:0] CODE,
    output logic       VALID
);

    logic [3:0] phase;
    logic       first;
    logic [3:0] phase_next;
    logic       first_next;
    logic       hold_next;
    logic       active_next;
    logic [6:0] decide;
    logic [6:0] settled;
    logic [6:0] settled_reset;
    logic [1:0] reset_sync;
    logic       reset_n;

    // reset release through two flops
    // RST_N still asserts at once. Its release reaches the schedule two edges later, so a release within a
    // flop's recovery time of a CLK edge cannot leave some registers one cycle behind the others.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // next phase, first storage and write hold
    always_comb begin
        phase_next = phase + 4'd1;
        first_next = first;
        hold_next  = 1'b0;
        if (first) begin
            // The storage after reset runs sixteen cycles, then joins the schedule where the line floats. A write
            // granted within it holds the count at 12, so that four full storage cycles follow the grant and a
            // write never shortens the settling from power-up.
            hold_next = WE;
            if ((WE || WIN) && phase >= 4'd12) begin
                phase_next = 4'd12;
            end else if (phase == 4'd15) begin
                first_next = 1'b0;
                phase_next = 4'd4;
            end
        end else if (WIN) begin
            hold_next  = WE;
            phase_next = 4'd0;
        end else if (phase == 4'd0 && WE) begin
            hold_next  = 1'b1;
            phase_next = 4'd0;
        end
    end

    assign active_next = !first_next && !hold_next;

    // DAC at this edge but for the bit that CMP decides
    always_comb begin
        if (!active_next || phase_next <= 4'd4 || phase_next >= 4'd14)
            settled = 7'b1111111;
        else if (phase_next == 4'd5)
            settled = 7'b0111111;
        else
            settled = DAC & ~(decide >> 1);
    end

    // reset folded into the settled value
    // The trial path's registers and the schedule's state take their reset values at a CLK rise while
    // reset_n is low, so DAC, EN, HALF and STROBE_EN come straight from registers with nothing after Q. The
    // select, decide, clears as soon as reset_n falls, so the reset enters only the settled value and CMP still
    // passes one multiplexer to each DAC register.
    assign settled_reset = settled | {7{!reset_n}};

    // The first storage counts from 2, the two edges that the release spent in the synchroniser, so it still
    // lasts sixteen cycles from the first edge after RST_N rises.
    always_ff @(posedge CLK) begin
        phase     <= reset_n ? phase_next : 4'd2;
        first     <= !reset_n || first_next;

        // trial path schedule
        EN        <= reset_n && active_next && phase_next >= 4'd5 && phase_next <= 4'd13;
        HALF      <= reset_n && active_next && phase_next >= 4'd5 && phase_next <= 4'd13;
        STROBE_EN <= reset_n && active_next && phase_next >= 4'd6 && phase_next <= 4'd12;

        // successive approximation
        // CMP reaches the DAC register through one multiplexer. The bit that it decides is registered a
        // cycle early, which holds because the phase moves by one in every decision cycle.
        for (int bit_index = 0; bit_index < 7; bit_index++)
            DAC[bit_index] <= decide[bit_index] ? !CMP : settled_reset[bit_index];
    end

    // controls that hold without CLK, and the select
    // reset_n falls as soon as RST_N does, so WIN, STORE, CODE and VALID take their safe values at once and
    // no write is granted while RST_N is low and CLK is stopped.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            STORE     <= 1'b1;
            WIN       <= 1'b0;
            CODE      <= 7'd0;
            VALID     <= 1'b0;
            decide    <= 7'd0;
        end else begin
            // the bit that CMP decides at the next edge
            decide    <= active_next && phase_next >= 4'd6 && phase_next <= 4'd12
                       ? 7'b1000000 >> (phase_next - 4'd6) : 7'd0;
            STORE     <= !active_next || phase_next <= 4'd3;
            WIN       <= hold_next;

            // result one edge after bit 0
            // Outside the first storage only a conversion reaches phase 13, since WIN holds the phase at 0, so
            // the result needs no next-state logic. WE, which the host may change up to half a period after the
            // edge, then stays off the path to the eight result registers.
            VALID     <= !first && phase == 4'd13;
            if (!first && phase == 4'd13)
                CODE <= ~DAC;
        end
    end

endmodule
