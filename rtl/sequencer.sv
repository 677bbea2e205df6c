`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        hold,
    output logic [3:0]  row_sel,
    output logic [3:0]  row_rst,
    output logic        load_en,
    output logic        vcms_en,
    output logic        shs_top,
    output logic        shs_bus,
    output logic        shs,
    output logic        shr_top,
    output logic        shr_bus,
    output logic        shr,
    output logic [15:0] xfer,
    output logic        amp_rst,
    output logic        fb,
    output logic        fb_n,
    output logic        cfr,
    output logic        pha,
    output logic        phb,
    output logic        smp,
    output logic        smp_rst
);

    localparam logic [1:0] WAKE  = 2'd0;
    localparam logic [1:0] FLUSH = 2'd1;
    localparam logic [1:0] RUN   = 2'd2;

    localparam int WAKE_CLOCKS  = 32;
    localparam int SLOT_CLOCKS  = 20;
    localparam int LINE_SLOTS   = 20;
    localparam int SAMPLE_SLOTS = 4;

    // reset synchroniser
    logic reset_first, released;

    // state
    logic [1:0] mode, mode_next;
    logic [4:0] slot, slot_next;
    logic [2:0] tick_high, tick_high_next, tick_high_step;
    logic [1:0] quarter, quarter_next;
    logic slot_end;
    logic [1:0] row, row_next;

    // The line clock (20 * slot + tick) is kept as the pair {slot, tick}. Because tick
    // stays below 20, the pair orders exactly as the count does, so comparisons with a
    // count need no adder. The two low tick bits are a Johnson count (00, 01, 11, 10),
    // so one register toggles at every clock, its step is an inverter, and the
    // comparisons below are written on them without an exclusive-or.
    logic [7:0] upper, upper_next, tick_upper, tick_upper_next;
    logic late_quarter;
    logic phase_high_next, phase_gap_next;

    // windows, one register each
    logic row_window, reset_window, transfer_window, load_reset, load_reset_late;
    logic row_window_next, reset_window_next, transfer_window_next, load_reset_next;
    logic vcms_en_next, shs_top_next, shs_bus_next, shs_next;
    logic shr_top_next, shr_bus_next, shr_next;
    logic amp_rst_next, fb_next, cfr_next, pha_next, phb_next;

    // clock gating
    logic state_enable, row_enable, column_enable;
    logic tick_clk, state_clk, row_clk, column_clk;

    function automatic logic [1:0] johnson(input int count);
        case (count % 4)
            0: return 2'b00;
            1: return 2'b01;
            2: return 2'b11;
            default: return 2'b10;
        endcase
    endfunction

    // a line clock, as {slot, tick[4:2]} and the Johnson low bits, against a count
    function automatic logic [7:0] upper_bits(input int count);
        return 8'((count / SLOT_CLOCKS) * 8 + count % SLOT_CLOCKS / 4);
    endfunction

    function automatic logic clock_is(input logic [7:0] upper, input logic [1:0] low,
                                      input int count);
        return upper == upper_bits(count) && low == johnson(count);
    endfunction

    function automatic logic clock_from(input logic [7:0] upper, input logic [1:0] low,
                                        input int count);
        logic low_from;
        case (count % 4)
            0: low_from = 1'b1;
            1: low_from = low != johnson(0);
            2: low_from = low == johnson(2) || low == johnson(3);
            default: low_from = low == johnson(3);
        endcase
        return upper > upper_bits(count) || upper == upper_bits(count) && low_from;
    endfunction

    function automatic logic clock_to(input logic [7:0] upper, input logic [1:0] low,
                                      input int count);
        logic low_to;
        case (count % 4)
            0: low_to = low == johnson(0);
            1: low_to = low == johnson(0) || low == johnson(1);
            2: low_to = low != johnson(3);
            default: low_to = 1'b1;
        endcase
        return upper < upper_bits(count) || upper == upper_bits(count) && low_to;
    endfunction

    function automatic logic clock_in(input logic [7:0] upper, input logic [1:0] low,
                                      input int first, input int last);
        return clock_from(upper, low, first) && clock_to(upper, low, last);
    endfunction

    assign upper = {slot, tick_high};
    assign tick_upper = {5'd0, tick_high};
    assign slot_end = tick_high == 3'd4 && quarter == johnson(3);
    assign quarter_next = {quarter[0], !quarter[1]};

    // next state
    // The row advances on the edge into column 0 and at the end of every flush slot,
    // while the row windows are closed, so the row decodes below change only under a
    // closed window. The slot stays 0 through the flush, which repeats that slot once a
    // row, and the row counts the repeats.
    always_comb begin
        mode_next = mode;
        row_next  = row;
        slot_next = slot;
        tick_high_next = quarter == johnson(3) ? tick_high + 3'd1 : tick_high;

        if (slot_end) begin
            tick_high_next = '0;
            slot_next = (slot == 5'(LINE_SLOTS - 1)) ? '0 : slot + 5'd1;
        end

        case (mode)
            WAKE:
                if (clock_is(upper, quarter, WAKE_CLOCKS - 1)) begin
                    mode_next      = FLUSH;
                    slot_next      = '0;
                    tick_high_next = '0;
                end
            FLUSH:
                if (slot_end) begin
                    row_next  = row + 2'd1;
                    slot_next = '0;
                    if (row == 2'd3)
                        mode_next = RUN;
                end
            default:
                if (slot == 5'(SAMPLE_SLOTS - 1) && slot_end)
                    row_next = row + 2'd1;
        endcase
    end

    // The upper tick bits are loaded only after tick[1:0] = 3, so their load value is
    // written for that case alone.
    assign tick_high_step = tick_high == 3'd4
        || mode == WAKE && upper == upper_bits(WAKE_CLOCKS - 1)
        ? 3'd0 : tick_high + 3'd1;

    assign upper_next = {slot_next, tick_high_next};
    assign tick_upper_next = {5'd0, tick_high_next};

    // The cmfb phase is the line clock modulo 8, and 20 * slot is 4 * slot modulo 8.
    // Phase a takes 0 to 2, phase b 4 to 6, and neither takes 3 or 7.
    assign phase_high_next = tick_high_next[0] ^ slot_next[0];
    assign phase_gap_next = quarter_next == johnson(3);

    // windows for the next state
    always_comb begin
        row_window_next      = 1'b0;
        reset_window_next    = 1'b0;
        transfer_window_next = 1'b0;
        load_reset_next      = 1'b0;
        vcms_en_next         = 1'b1;
        shs_top_next         = 1'b0;
        shs_bus_next         = 1'b0;
        shs_next             = 1'b0;
        shr_top_next         = 1'b0;
        shr_bus_next         = 1'b0;
        shr_next             = 1'b0;

        // amplifier in unity-gain reset with Cf shorted, cmfb refreshed
        amp_rst_next = 1'b1;
        fb_next      = 1'b1;
        cfr_next     = 1'b0;
        pha_next     = !phase_high_next && !phase_gap_next;
        phb_next     = phase_high_next && !phase_gap_next;

        // flush: each row in turn reset while it alone is selected, then the plates charged
        // A row is reset with its follower on, as in a line, because a follower that
        // first turns on after the reset moves its photodiode by a step of its own. The
        // plate switches close only after the reset, with the column at its reset level,
        // so both plates rise together and VCMS supplies just their difference.
        if (mode_next == FLUSH) begin
            reset_window_next = clock_to(upper_next, quarter_next, 3);
            row_window_next   = clock_to(upper_next, quarter_next, 18);
            shs_top_next      = clock_in(upper_next, quarter_next, 5, 15);
            shr_top_next      = clock_in(upper_next, quarter_next, 5, 15);
            shs_next          = clock_in(upper_next, quarter_next, 5, 16);
            shr_next          = clock_in(upper_next, quarter_next, 5, 16);
        end

        // The vcms follower turns on in the last clock of the line before, after the
        // sampling edge of column 15, so no transfer sees its start.
        if (mode_next == RUN) begin
            vcms_en_next = clock_to(upper_next, quarter_next, 57)
                || clock_is(upper_next, quarter_next, SLOT_CLOCKS * LINE_SLOTS - 1);

            // the next-stage load is reset in the last clock of every slot before a transfer
            load_reset_next = slot_next >= 5'(SAMPLE_SLOTS - 1)
                && clock_is(tick_upper_next, quarter_next, SLOT_CLOCKS - 1);

            if (slot_next < 5'(SAMPLE_SLOTS)) begin
                // row sampling: top plates on vcms for the bulk of the charge, then on
                // the buses up to the sampling edges at line clocks 23 and 55
                row_window_next   = clock_to(upper_next, quarter_next, 57);
                shs_top_next      = clock_to(upper_next, quarter_next, 10);
                shs_bus_next      = clock_in(upper_next, quarter_next, 12, 23);
                shs_next          = clock_to(upper_next, quarter_next, 24);
                reset_window_next = clock_in(upper_next, quarter_next, 26, 29);
                // The reset plates stay on vcms through the signal window: left floating,
                // the signal bottom plate drags them, and their coupling to the signal top
                // plate (16 fF in the drawn column) turned that into a gain error.
                shr_top_next      = clock_to(upper_next, quarter_next, 42);
                shr_bus_next      = clock_in(upper_next, quarter_next, 44, 55);
                shr_next          = clock_in(upper_next, quarter_next, 31, 56);

                // The cmfb stays in phase b from a cycle before the signal bus window to
                // one clock past the reset sampling edge, so both edges see one stored
                // common mode. A refresh between them would move the bus common mode
                // from one edge to the other, and its kicks, on the unequal bus loads,
                // would become a differential error at the edges.
                if (clock_in(upper_next, quarter_next, 8, 56)) begin
                    pha_next = 1'b0;
                    phb_next = 1'b1;
                end else if (clock_in(upper_next, quarter_next, 8, 58)) begin
                    // no short phase a right after the held phase b
                    pha_next = 1'b0;
                end
            end else begin
                // column slot: Cf far plates joined in clocks 1 to 3, transfer in
                // 5 to 18, far plates on the outputs until the end of clock 19 so the
                // output is held through the sampling edge; clocks 0 and 4 keep FB
                // and CFR apart
                amp_rst_next         = clock_in(tick_upper_next, quarter_next, 1, 3);
                cfr_next             = clock_in(tick_upper_next, quarter_next, 1, 3);
                fb_next              = clock_from(tick_upper_next, quarter_next, 5);
                transfer_window_next = clock_in(tick_upper_next, quarter_next, 5, 18);

                // The cmfb charge is refreshed in the column reset, with the outputs
                // at the bus level, and not in the transfer. An over-range column
                // clips one output, and a refresh then would store the clipped common
                // mode and carry it into the next columns.
                pha_next             = clock_in(tick_upper_next, quarter_next, 5, 18);
                phb_next             = clock_in(tick_upper_next, quarter_next, 1, 3);
            end
        end
    end

    // Each bank is clocked only in the clocks after which one of its registers can
    // change, and never on an edge that samples HOLD high (a registered hold would act
    // one clock late). A gated edge loads exactly what an enabled edge would. The upper
    // tick bits change only after tick[1:0] = 3, and the slot, the row and the mode only
    // after the last clock of a slot or of the wake time.
    function automatic logic row_event(input logic [7:0] upper, input logic [1:0] low);
        return clock_is(upper, low, 10) || clock_is(upper, low, 11) || clock_is(upper, low, 23)
            || clock_is(upper, low, 24) || clock_is(upper, low, 25) || clock_is(upper, low, 29)
            || clock_is(upper, low, 30) || clock_is(upper, low, 42) || clock_is(upper, low, 43)
            || clock_is(upper, low, 55) || clock_is(upper, low, 56) || clock_is(upper, low, 57)
            || clock_is(upper, low, SLOT_CLOCKS * LINE_SLOTS - 2)
            || clock_is(upper, low, SLOT_CLOCKS * LINE_SLOTS - 1);
    endfunction

    function automatic logic flush_event(input logic [7:0] upper, input logic [1:0] low);
        return clock_is(upper, low, 3) || clock_is(upper, low, 4) || clock_is(upper, low, 15)
            || clock_is(upper, low, 16) || clock_is(upper, low, 18);
    endfunction

    // Outside the column slots the cmfb phases change after clocks 2 and 3 of every 4,
    // except in the held phase b of a line, which ends after line clock 56. The row bank
    // holds the reset synchroniser and is clocked at every edge until the reset is
    // released.
    assign late_quarter = quarter == johnson(2) || quarter == johnson(3);
    assign state_enable = !hold && quarter == johnson(3);
    assign row_enable = !released || !hold && (slot_end
        || mode == WAKE && clock_is(upper, quarter, WAKE_CLOCKS - 1)
        || mode == FLUSH && flush_event(upper, quarter)
        || mode == RUN && row_event(upper, quarter));
    assign column_enable = !hold && (mode != RUN ? late_quarter
        : slot < 5'(SAMPLE_SLOTS)
            ? late_quarter && (clock_to(upper, quarter, 7) || clock_from(upper, quarter, 58))
                || clock_is(upper, quarter, 56)
            : clock_is(tick_upper, quarter, 0) || clock_is(tick_upper, quarter, 3)
                || clock_is(tick_upper, quarter, 4) || clock_from(tick_upper, quarter, 18));

    clock_gate tick_gate   (.clk(clk), .enable(!hold),         .gated(tick_clk));
    clock_gate state_gate  (.clk(clk), .enable(state_enable),  .gated(state_clk));
    // The row bank's 23 registers and the column bank take the stronger gate, so their
    // clocks come no later than the ones they read from. With the weaker one the row
    // clock came 0.4 ns after the tick clock, and the hold repair put delay cells on
    // the low tick nets.
    clock_gate #(.DRIVE(2)) row_gate    (.clk(clk), .enable(row_enable),    .gated(row_clk));
    clock_gate #(.DRIVE(2)) column_gate (.clk(clk), .enable(column_enable), .gated(column_clk));

    // reset synchroniser
    // RST_N is asserted asynchronously and released through two registers, so no other
    // register sees its edge. Both advance only on edges that sample HOLD low, and the
    // count starts at clock 2 of the wake time, so every output keeps its clock from the
    // rise of RST_N.
    always_ff @(posedge row_clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_first <= 1'b0;
            released    <= 1'b0;
        end else if (!hold) begin
            reset_first <= 1'b1;
            released    <= reset_first;
        end
    end

    // low tick bits
    // They take a gated clock as well, although it runs in every clock without HOLD,
    // so they switch as late as the banks that read them and no hold delay lands on
    // these busiest nets.
    always_ff @(posedge tick_clk or negedge released) begin
        if (!released)
            quarter <= 2'b11;
        else
            quarter <= quarter_next;
    end

    // upper tick bits
    always_ff @(posedge state_clk or negedge released) begin
        if (!released)
            tick_high <= '0;
        else
            tick_high <= tick_high_step;
    end

    // row and sampling windows, mode, slot and row
    always_ff @(posedge row_clk or negedge released) begin
        if (!released) begin
            mode         <= WAKE;
            slot         <= '0;
            row          <= '0;
            row_window   <= 1'b0;
            reset_window <= 1'b0;
            vcms_en      <= 1'b1;
            shs_top      <= 1'b0;
            shs_bus      <= 1'b0;
            shs          <= 1'b0;
            shr_top      <= 1'b0;
            shr_bus      <= 1'b0;
            shr          <= 1'b0;
        end else begin
            mode         <= mode_next;
            slot         <= slot_next;
            row          <= row_next;
            row_window   <= row_window_next;
            reset_window <= reset_window_next;
            vcms_en      <= vcms_en_next;
            shs_top      <= shs_top_next;
            shs_bus      <= shs_bus_next;
            shs          <= shs_next;
            shr_top      <= shr_top_next;
            shr_bus      <= shr_bus_next;
            shr          <= shr_next;
        end
    end

    // column and amplifier windows
    always_ff @(posedge column_clk or negedge released) begin
        if (!released) begin
            transfer_window <= 1'b0;
            load_reset      <= 1'b0;
            amp_rst         <= 1'b1;
            fb              <= 1'b1;
            cfr             <= 1'b0;
            pha             <= 1'b1;
            phb             <= 1'b0;
        end else begin
            transfer_window <= transfer_window_next;
            load_reset      <= load_reset_next;
            amp_rst         <= amp_rst_next;
            fb              <= fb_next;
            cfr             <= cfr_next;
            pha             <= pha_next;
            phb             <= phb_next;
        end
    end

    // The load reset is also taken on the falling edge. The load opens on the rising
    // edge that starts the reset clock, exactly at the sampling edge, the reset closes
    // half a clock later and opens at the end of the clock, and the load closes again
    // half a clock after that. Each output is a gate of two registers that never
    // change on the same edge, so neither can glitch. The falling edge is taken from
    // the column bank's gated clock, which runs in every clock that follows a change
    // of the load reset.
    always_ff @(negedge column_clk or negedge released) begin
        if (!released)
            load_reset_late <= 1'b0;
        else
            load_reset_late <= load_reset;
    end

    // decoded outputs
    // Each decode changes only while its window is closed: the row advances after the
    // row windows and the slot between transfers.
    assign load_en = row_window;
    assign fb_n    = !fb;
    assign smp     = !(load_reset || load_reset_late);
    assign smp_rst = load_reset && load_reset_late;

    always_comb
        for (int k = 0; k < 4; k++) begin
            row_sel[k] = row_window && row == 2'(k);
            row_rst[k] = reset_window && row == 2'(k);
        end

    always_comb
        for (int k = 0; k < 16; k++)
            xfer[k] = transfer_window && slot == 5'(k + SAMPLE_SLOTS);

endmodule

// The enable is latched while the clock is low and ANDed with the clock, so the
// gated clock can't glitch. Synthesis takes the kit's integrated clock gate, whose
// Liberty view carries the gating setup and hold checks. Icarus runs without the
// kit's models in the cosimulation and takes the latch and the AND below.
module clock_gate #(
    parameter int DRIVE = 1
) (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    if (DRIVE == 2) begin : drive_two
        sky130_fd_sc_hd__dlclkp_2 kit_gate (.CLK(clk), .GATE(enable), .GCLK(gated));
    end else begin : drive_one
        sky130_fd_sc_hd__dlclkp_1 kit_gate (.CLK(clk), .GATE(enable), .GCLK(gated));
    end
`else
    logic open;

    always_latch
        if (!clk)
            open <= enable;

    assign gated = clk && open;
`endif

endmodule
