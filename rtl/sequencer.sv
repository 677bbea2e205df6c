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
    localparam int FLUSH_CLOCKS = 20;
    localparam int SLOT_CLOCKS  = 20;
    localparam int LINE_SLOTS   = 20;
    localparam int SAMPLE_SLOTS = 4;

    // reset synchroniser
    logic reset_first, released;

    // state
    logic [1:0] mode, mode_next;
    logic [4:0] slot, slot_next;
    logic [4:0] tick, tick_next;
    logic [2:0] tick_high, tick_high_next;
    logic [1:0] quarter;
    logic slot_end;
    logic [1:0] row, row_next;

    // The line clock (20 * slot + tick) is kept as the pair {slot, tick}. Because tick
    // stays below 20, the pair orders exactly as the count does, so comparisons with a
    // count need no adder.
    logic [9:0] line_clock_next;
    logic [2:0] phase_next;

    // windows, one register each
    logic row_window, reset_window, transfer_window, load_reset, load_reset_late;
    logic row_window_next, reset_window_next, transfer_window_next, load_reset_next;
    logic vcms_en_next, shs_top_next, shs_bus_next, shs_next;
    logic shr_top_next, shr_bus_next, shr_next;
    logic amp_rst_next, fb_next, cfr_next, pha_next, phb_next;

    // clock gating
    logic state_enable, row_enable, column_enable;
    logic state_clk, row_clk, column_clk;

    function automatic logic [9:0] clocks(input int count);
        return {5'(count / SLOT_CLOCKS), 5'(count % SLOT_CLOCKS)};
    endfunction

    localparam logic [9:0] WAKE_LAST = clocks(WAKE_CLOCKS - 1);

    // The two low tick bits are kept as a Johnson count (00, 01, 11, 10), so a single
    // register toggles at every clock and the step needs only an inverter.
    assign tick = {tick_high, quarter[1], quarter[1] ^ quarter[0]};
    assign slot_end = tick_high == 3'd4 && quarter == 2'b10;

    // next state
    // The row advances on the edge into column 0, while the row windows are closed, so
    // the row decodes below change only under a closed window.
    always_comb begin
        mode_next = mode;
        row_next  = row;
        slot_next = slot;
        tick_next = tick;

        if (slot_end) begin
            tick_next = '0;
            slot_next = (slot == 5'(LINE_SLOTS - 1)) ? '0 : slot + 5'd1;
        end else begin
            tick_next = tick + 5'd1;
        end

        case (mode)
            WAKE:
                if ({slot, tick} == WAKE_LAST) begin
                    mode_next = FLUSH;
                    slot_next = '0;
                    tick_next = '0;
                end
            FLUSH:
                if ({slot, tick} == clocks(FLUSH_CLOCKS - 1)) begin
                    mode_next = RUN;
                    slot_next = '0;
                    tick_next = '0;
                end
            default:
                if (slot == 5'(SAMPLE_SLOTS - 1) && tick == 5'(SLOT_CLOCKS - 1))
                    row_next = row + 2'd1;
        endcase
    end

    // The upper tick bits are loaded only after tick[1:0] = 3, so their next value is
    // written for that case alone.
    assign tick_high_next = tick_high == 3'd4
        || mode == WAKE && {slot, tick_high} == WAKE_LAST[9:2] ? 3'd0 : tick_high + 3'd1;

    assign line_clock_next = {slot_next, tick_next};
    // 20 * slot is 4 * slot modulo 8
    assign phase_next = {tick_next[2] ^ slot_next[0], tick_next[1:0]};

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
        pha_next     = phase_next <= 3'd2;
        phb_next     = phase_next >= 3'd4 && phase_next <= 3'd6;

        // flush: every row reset, then the plates of row 0 charged as in a line
        // The plate switches close only after the reset, with the column at its reset
        // level, so both plates rise together and VCMS supplies just their difference.
        if (mode_next == FLUSH) begin
            reset_window_next = line_clock_next <= clocks(3);
            row_window_next   = line_clock_next <= clocks(18);
            shs_top_next      = line_clock_next >= clocks(5) && line_clock_next <= clocks(15);
            shr_top_next      = line_clock_next >= clocks(5) && line_clock_next <= clocks(15);
            shs_next          = line_clock_next >= clocks(5) && line_clock_next <= clocks(16);
            shr_next          = line_clock_next >= clocks(5) && line_clock_next <= clocks(16);
        end

        // The vcms follower turns on in the last clock of the line before, after the
        // sampling edge of column 15, so no transfer sees its start.
        if (mode_next == RUN) begin
            vcms_en_next = line_clock_next <= clocks(57)
                || line_clock_next == clocks(SLOT_CLOCKS * LINE_SLOTS - 1);

            // the next-stage load is reset in the last clock of every slot before a transfer
            load_reset_next = slot_next >= 5'(SAMPLE_SLOTS - 1) && tick_next == 5'(SLOT_CLOCKS - 1);

            if (slot_next < 5'(SAMPLE_SLOTS)) begin
                // row sampling: top plates on vcms for the bulk of the charge, then on
                // the buses up to the sampling edges at line clocks 23 and 55
                row_window_next   = line_clock_next <= clocks(57);
                shs_top_next      = line_clock_next <= clocks(10);
                shs_bus_next      = line_clock_next >= clocks(12) && line_clock_next <= clocks(23);
                shs_next          = line_clock_next <= clocks(24);
                reset_window_next = line_clock_next >= clocks(26) && line_clock_next <= clocks(29);
                // The reset plates stay on vcms through the signal window: left floating,
                // the signal bottom plate drags them, and their coupling to the signal top
                // plate (16 fF in the drawn column) turned that into a gain error.
                shr_top_next      = line_clock_next <= clocks(42);
                shr_bus_next      = line_clock_next >= clocks(44) && line_clock_next <= clocks(55);
                shr_next          = line_clock_next >= clocks(31) && line_clock_next <= clocks(56);

                // The cmfb stays in phase b from a cycle before the signal bus window to
                // one clock past the reset sampling edge, so both edges see one stored
                // common mode. A refresh between them would move the bus common mode
                // from one edge to the other, and its kicks, on the unequal bus loads,
                // would become a differential error at the edges.
                if (line_clock_next >= clocks(8) && line_clock_next <= clocks(56)) begin
                    pha_next = 1'b0;
                    phb_next = 1'b1;
                end else if (line_clock_next >= clocks(8) && line_clock_next <= clocks(58)) begin
                    // no short phase a right after the held phase b
                    pha_next = 1'b0;
                end
            end else begin
                // column slot: Cf far plates joined in clocks 1 to 3, transfer in
                // 5 to 18, far plates on the outputs until the end of clock 19 so the
                // output is held through the sampling edge; clocks 0 and 4 keep FB
                // and CFR apart
                amp_rst_next         = tick_next >= 5'd1 && tick_next <= 5'd3;
                cfr_next             = tick_next >= 5'd1 && tick_next <= 5'd3;
                fb_next              = tick_next >= 5'd5;
                transfer_window_next = tick_next >= 5'd5 && tick_next <= 5'd18;

                // The cmfb charge is refreshed in the column reset, with the outputs
                // at the bus level, and not in the transfer. An over-range column
                // clips one output, and a refresh then would store the clipped common
                // mode and carry it into the next columns.
                pha_next             = tick_next >= 5'd5 && tick_next <= 5'd18;
                phb_next             = tick_next >= 5'd1 && tick_next <= 5'd3;
            end
        end
    end

    // Each bank is clocked only in the clocks after which one of its registers can
    // change, and never on an edge that samples HOLD high (a registered hold would act
    // one clock late). A gated edge loads exactly what an enabled edge would. The upper
    // tick bits change only after tick[1:0] = 3, and the slot, the row and the mode only
    // after the last clock of a slot or of the wake time.
    function automatic logic row_event(input logic [9:0] line_clock);
        case (line_clock)
            clocks(10), clocks(11), clocks(23), clocks(24), clocks(25), clocks(29), clocks(30),
            clocks(42), clocks(43), clocks(55), clocks(56), clocks(57),
            clocks(SLOT_CLOCKS * LINE_SLOTS - 2), clocks(SLOT_CLOCKS * LINE_SLOTS - 1):
                return 1'b1;
            default:
                return 1'b0;
        endcase
    endfunction

    // Outside the column slots the cmfb phases change after clocks 2 and 3 of every 4,
    // and the held phase b ends after line clock 56. The row bank holds the reset
    // synchroniser and is clocked at every edge until the reset is released.
    assign state_enable = !hold && quarter == 2'b10;
    assign row_enable = !released
        || !hold && (mode != RUN || tick == 5'(SLOT_CLOCKS - 1) || row_event({slot, tick}));
    assign column_enable = !hold && ((mode != RUN || slot < 5'(SAMPLE_SLOTS))
        ? tick[1] || {slot, tick} == clocks(56)
        : tick == 5'd0 || tick == 5'd3 || tick == 5'd4 || tick >= 5'd18);

    clock_gate state_gate  (.clk(clk), .enable(state_enable),  .gated(state_clk));
    clock_gate row_gate    (.clk(clk), .enable(row_enable),    .gated(row_clk));
    clock_gate column_gate (.clk(clk), .enable(column_enable), .gated(column_clk));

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
    always_ff @(posedge clk or negedge released) begin
        if (!released)
            quarter <= 2'b11;
        else if (!hold)
            quarter <= {quarter[0], !quarter[1]};
    end

    // upper tick bits
    always_ff @(posedge state_clk or negedge released) begin
        if (!released)
            tick_high <= '0;
        else
            tick_high <= tick_high_next;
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
    // row windows, the slot between transfers, and the mode leaves the flush after
    // its reset window.
    assign load_en = row_window;
    assign fb_n    = !fb;
    assign smp     = !(load_reset || load_reset_late);
    assign smp_rst = load_reset && load_reset_late;

    always_comb
        for (int k = 0; k < 4; k++) begin
            row_sel[k] = row_window && row == 2'(k);
            row_rst[k] = reset_window && (mode == FLUSH || row == 2'(k));
        end

    always_comb
        for (int k = 0; k < 16; k++)
            xfer[k] = transfer_window && slot == 5'(k + SAMPLE_SLOTS);

endmodule

// The enable is latched while the clock is low and ANDed with the clock, so the
// gated clock can't glitch. Synthesis takes the kit's integrated clock gate, whose
// Liberty view carries the gating setup and hold checks. Icarus runs without the
// kit's models in the cosimulation and takes the latch and the AND below.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 kit_gate (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic open;

    always_latch
        if (!clk)
            open <= enable;

    assign gated = clk && open;
`endif

endmodule
