`timescale 1ns / 1ps

module sequencer_tb;

    localparam int WAKE_CLOCKS  = 32;
    localparam int FLUSH_CLOCKS = 20;
    localparam int LINE_CLOCKS  = 400;
    localparam int ROWS         = 4;
    localparam int SAMPLING     = 80;
    localparam int SLOT_CLOCKS  = 20;
    localparam int FIRST_LINE   = WAKE_CLOCKS + FLUSH_CLOCKS;
    localparam int FRAME_END    = FIRST_LINE + ROWS * LINE_CLOCKS;
    localparam int SHOWN        = 12;
    localparam int SEED         = 1009;

    typedef struct packed {
        logic [3:0]  row_sel;
        logic [3:0]  row_rst;
        logic        load_en;
        logic        vcms_en;
        logic        shs_top;
        logic        shs_bus;
        logic        shs;
        logic        shr_top;
        logic        shr_bus;
        logic        shr;
        logic [15:0] xfer;
        logic        amp_rst;
        logic        fb;
        logic        fb_n;
        logic        cfr;
        logic        pha;
        logic        phb;
    } levels_t;

    // device under test
    logic        clk = 1'b0;
    logic        rst_n;
    logic        hold = 1'b0;
    logic [3:0]  row_sel, row_rst;
    logic        load_en, vcms_en, shs_top, shs_bus, shs, shr_top, shr_bus, shr;
    logic [15:0] xfer;
    logic        amp_rst, fb, fb_n, cfr, pha, phb;
    logic        smp, smp_rst;
    levels_t     seen;

    sequencer dut (.*);

    assign seen = {row_sel, row_rst, load_en, vcms_en, shs_top, shs_bus, shs, shr_top, shr_bus,
                   shr, xfer, amp_rst, fb, fb_n, cfr, pha, phb};

    // bench state
    int      position = 0;
    int      clocks = 0;
    int      failures = 0;
    int      clock_18_holds = 0;
    int      hold_left = 0;
    int      planned_at = -1;
    int      seed = SEED;
    logic    holds_on = 1'b0;
    logic    held = 1'b0;
    logic    have_previous = 1'b0;
    levels_t previous;
    int      previous_position = 0;
    logic    load_before = 1'b1;
    logic    load_reset_before = 1'b0;

    // position in the frame
    function automatic logic in_range(int value, int first, int last);
        return value >= first && value <= last;
    endfunction

    function automatic int line_clock(int at);
        return (at - FIRST_LINE) % LINE_CLOCKS;
    endfunction

    function automatic int line_row(int at);
        return (at - FIRST_LINE) / LINE_CLOCKS % ROWS;
    endfunction

    function automatic logic in_column(int at);
        return at >= FIRST_LINE && line_clock(at) >= SAMPLING;
    endfunction

    function automatic int column_tick(int at);
        return (line_clock(at) - SAMPLING) % SLOT_CLOCKS;
    endfunction

    function automatic string place(int at);
        if (at < WAKE_CLOCKS)
            return $sformatf("wake clock %0d", at);
        if (at < FIRST_LINE)
            return $sformatf("flush clock %0d", at - WAKE_CLOCKS);
        if (!in_column(at))
            return $sformatf("row %0d line clock %0d", line_row(at), line_clock(at));
        return $sformatf("row %0d column %0d clock %0d", line_row(at),
                         (line_clock(at) - SAMPLING) / SLOT_CLOCKS, column_tick(at));
    endfunction

    // reference model
    // Outside the held windows the cmfb takes phase a in clocks 0 to 2 and phase b in
    // clocks 4 to 6 of every 8, counted from the start of the wake time, of the flush
    // and of each line.
    function automatic levels_t amplifier_reset(int clock);
        levels_t levels = '0;
        levels.vcms_en = 1'b1;
        levels.amp_rst = 1'b1;
        levels.fb      = 1'b1;
        levels.pha     = in_range(clock % 8, 0, 2);
        levels.phb     = in_range(clock % 8, 4, 6);
        return levels;
    endfunction

    function automatic levels_t expected(int at);
        levels_t levels;
        int      clock, row, column, tick;

        if (at < WAKE_CLOCKS) begin
            levels = amplifier_reset(at);

        end else if (at < FIRST_LINE) begin
            clock = at - WAKE_CLOCKS;
            levels = amplifier_reset(clock);
            levels.row_rst    = in_range(clock, 0, 3) ? 4'b1111 : 4'b0000;
            levels.row_sel    = {3'b000, in_range(clock, 0, 18)};
            levels.load_en    = in_range(clock, 0, 18);
            levels.shs_top    = in_range(clock, 5, 15);
            levels.shr_top    = in_range(clock, 5, 15);
            levels.shs        = in_range(clock, 5, 16);
            levels.shr        = in_range(clock, 5, 16);

        end else begin
            clock = line_clock(at);
            row = line_row(at);
            levels = amplifier_reset(clock);
            // the follower turns on in the last clock of the line before
            levels.vcms_en = in_range(clock, 0, 57) || clock == LINE_CLOCKS - 1;

            if (clock < SAMPLING) begin
                levels.row_sel      = in_range(clock, 0, 57) ? 4'b0001 << row : 4'b0000;
                levels.load_en      = in_range(clock, 0, 57);
                levels.shs_top      = in_range(clock, 0, 10);
                levels.shs_bus      = in_range(clock, 12, 23);
                levels.shs          = in_range(clock, 0, 24);
                levels.row_rst      = in_range(clock, 26, 29) ? 4'b0001 << row : 4'b0000;
                levels.shr_top      = in_range(clock, 0, 42);
                levels.shr_bus      = in_range(clock, 44, 55);
                levels.shr          = in_range(clock, 31, 56);
                if (in_range(clock, 8, 56)) begin
                    levels.pha = 1'b0;
                    levels.phb = 1'b1;
                end
                // the two clocks of phase a that would follow the held phase b are left out
                if (in_range(clock, 57, 58))
                    levels.pha = 1'b0;
            end else begin
                column = (clock - SAMPLING) / SLOT_CLOCKS;
                tick = (clock - SAMPLING) % SLOT_CLOCKS;
                levels.amp_rst      = in_range(tick, 1, 3);
                levels.cfr          = in_range(tick, 1, 3);
                levels.phb          = in_range(tick, 1, 3);
                levels.fb           = in_range(tick, 5, 19);
                levels.pha          = in_range(tick, 5, 18);
                levels.xfer         = in_range(tick, 5, 18) ? 16'b1 << column : 16'b0;
            end
        end

        levels.fb_n = !levels.fb;
        return levels;
    endfunction

    // The next-stage load is reset in clock 19 of every slot before a transfer. The load
    // opens at the rising edge that starts that clock, the reset is closed from its
    // falling edge to its end, and the load closes at the falling edge of the next clock.
    function automatic logic load_reset_clock(int at);
        return at >= FIRST_LINE && line_clock(at) >= SAMPLING - 1
            && (line_clock(at) - (SAMPLING - 1)) % SLOT_CLOCKS == 0;
    endfunction

    // checks
    task automatic fail(input string text);
        failures++;
        if (failures <= SHOWN)
            $display("fail at check %0d, %s: %s", clocks, place(position), text);
    endtask

    // neither asserted in the same clock nor in neighbouring clocks
    function automatic logic apart(logic a_before, logic a, logic b_before, logic b);
        return !(a && b) && !(a_before && b) && !(a && b_before);
    endfunction

    task automatic compare(input levels_t want);
        if (seen.row_sel !== want.row_sel) fail($sformatf("ROW_SEL is %b, expected %b", seen.row_sel, want.row_sel));
        if (seen.row_rst !== want.row_rst) fail($sformatf("ROW_RST is %b, expected %b", seen.row_rst, want.row_rst));
        if (seen.load_en !== want.load_en) fail($sformatf("LOAD_EN is %b, expected %b", seen.load_en, want.load_en));
        if (seen.vcms_en !== want.vcms_en) fail($sformatf("VCMS_EN is %b, expected %b", seen.vcms_en, want.vcms_en));
        if (seen.shs_top !== want.shs_top) fail($sformatf("SHS_TOP is %b, expected %b", seen.shs_top, want.shs_top));
        if (seen.shs_bus !== want.shs_bus) fail($sformatf("SHS_BUS is %b, expected %b", seen.shs_bus, want.shs_bus));
        if (seen.shs !== want.shs) fail($sformatf("SHS is %b, expected %b", seen.shs, want.shs));
        if (seen.shr_top !== want.shr_top) fail($sformatf("SHR_TOP is %b, expected %b", seen.shr_top, want.shr_top));
        if (seen.shr_bus !== want.shr_bus) fail($sformatf("SHR_BUS is %b, expected %b", seen.shr_bus, want.shr_bus));
        if (seen.shr !== want.shr) fail($sformatf("SHR is %b, expected %b", seen.shr, want.shr));
        if (seen.xfer !== want.xfer) fail($sformatf("XFER is %b, expected %b", seen.xfer, want.xfer));
        if (seen.amp_rst !== want.amp_rst) fail($sformatf("AMP_RST is %b, expected %b", seen.amp_rst, want.amp_rst));
        if (seen.fb !== want.fb) fail($sformatf("FB is %b, expected %b", seen.fb, want.fb));
        if (seen.fb_n !== want.fb_n) fail($sformatf("FB_N is %b, expected %b", seen.fb_n, want.fb_n));
        if (seen.cfr !== want.cfr) fail($sformatf("CFR is %b, expected %b", seen.cfr, want.cfr));
        if (seen.pha !== want.pha) fail($sformatf("PHA is %b, expected %b", seen.pha, want.pha));
        if (seen.phb !== want.phb) fail($sformatf("PHB is %b, expected %b", seen.phb, want.phb));
    endtask

    // The rules compare each clock with the one before. The first clock after a reset
    // is compared with itself, because an asynchronous reset moves every output at once.
    task automatic check_rules(input levels_t last, input levels_t now);
        if (held && now !== last)
            fail("an output changed on an edge that sampled HOLD high");
        if (!apart(last.pha, now.pha, last.phb, now.phb))
            fail("PHA and PHB without a clock between them");
        if (!apart(|last.xfer, |now.xfer, last.amp_rst, now.amp_rst))
            fail("XFER and AMP_RST without a clock between them");
        if (!apart(|last.xfer, |now.xfer, last.cfr, now.cfr))
            fail("XFER and CFR without a clock between them");
        if (!apart(last.cfr, now.cfr, last.fb, now.fb))
            fail("CFR and FB without a clock between them");
        if (in_column(position) && !apart(last.amp_rst, now.amp_rst, last.fb, now.fb))
            fail("AMP_RST and FB without a clock between them in a column slot");
        if ((|last.xfer || |now.xfer) && now.fb !== 1'b1)
            fail("FB open while XFER is asserted or in the clock after");
        if (now.fb_n !== !now.fb)
            fail("FB_N is not the complement of FB");
        if ($countones(now.xfer) > 1)
            fail("more than one XFER asserted");
        if ($countones(now.row_sel) > 1)
            fail("more than one ROW_SEL asserted");
        if (!apart(last.shs_top, now.shs_top, last.shs_bus, now.shs_bus))
            fail("signal top plates on VCMS and on BUSP without a clock between");
        if (!apart(last.shr_top, now.shr_top, last.shr_bus, now.shr_bus))
            fail("reset top plates on VCMS and on BUSN without a clock between");
        if (last.shs && !now.shs && (last.shs_top || last.shs_bus))
            fail("SHS opened before SHS_TOP and SHS_BUS");
        if (last.shr && !now.shr && (last.shr_top || last.shr_bus))
            fail("SHR opened before SHR_TOP and SHR_BUS");
        if ((now.shs_top || now.shr_top) && now.vcms_en !== 1'b1)
            fail("top plates on VCMS with the follower off");
        if (!apart(|last.row_rst, |now.row_rst, last.shs, now.shs))
            fail("ROW_RST and SHS without a clock between them");
        if (!apart(|last.row_rst, |now.row_rst, last.shr, now.shr))
            fail("ROW_RST and SHR without a clock between them");
        if (!last.vcms_en && now.vcms_en && |now.xfer)
            fail("VCMS_EN rose inside a transfer");
    endtask

    // one half clock of the load lines, against the rules and the half before
    task automatic check_load_half(input logic want_load, input logic want_reset, input string half);
        if (smp !== want_load)
            fail($sformatf("SMP is %b in the %s half, expected %b", smp, half, want_load));
        if (smp_rst !== want_reset)
            fail($sformatf("SMP_RST is %b in the %s half, expected %b", smp_rst, half, want_reset));
        if (smp === 1'b1 && smp_rst === 1'b1)
            fail($sformatf("SMP and SMP_RST closed together in the %s half", half));
        if ((smp === 1'b1 && load_reset_before) || (smp_rst === 1'b1 && load_before))
            fail($sformatf("SMP and SMP_RST without half a clock between them, %s half", half));
        load_before = smp;
        load_reset_before = smp_rst;
    endtask

    task automatic check_load_first_half;
        logic now_reset, last_reset;
        now_reset = load_reset_clock(position);
        last_reset = load_reset_clock(previous_position);
        check_load_half(!(now_reset || last_reset), now_reset && last_reset, "first");
    endtask

    task automatic check_load_second_half;
        check_load_half(!load_reset_clock(position), load_reset_clock(position), "second");
        if (|seen.xfer && smp !== 1'b1)
            fail("next-stage load open during a transfer");
    endtask

    task automatic check_clock;
        levels_t last;
        last = have_previous ? previous : seen;
        clocks++;
        compare(expected(position));
        check_rules(last, seen);
        check_load_second_half();
        if (held && in_column(position) && column_tick(position) == 18 && |last.xfer)
            clock_18_holds++;
        previous = seen;
        have_previous = 1'b1;
    endtask

    // hold plan
    // Line 1 holds clock 18 of every column, the last one for 10 us as in the settling
    // bench. The others hold the phase boundaries and the sampling edges.
    function automatic int planned_holds(int at);
        int clock, tick;
        if (at == 0 || at == WAKE_CLOCKS - 1 || at == FIRST_LINE - 1)
            return 2;
        if (at < FIRST_LINE || at >= FRAME_END)
            return 0;
        clock = line_clock(at);
        tick = column_tick(at);
        case (line_row(at))
            0: if (clock == 23 || clock == 55 || clock == 56 || clock == SAMPLING - 1) return 1;
            1: if (in_column(at) && tick == 18) return clock >= LINE_CLOCKS - SLOT_CLOCKS ? 40 : 1 + clock % 3;
            2: if (in_column(at) && (tick == 0 || tick == 3 || tick == 4 || tick == 19)) return 1;
            3: if (clock == LINE_CLOCKS - 1) return 3;
            default: return 0;
        endcase
        return 0;
    endfunction

    task automatic plan_hold;
        int edges;
        hold = 1'b0;
        if (hold_left > 0) begin
            hold = 1'b1;
            hold_left--;
        end else if (holds_on && rst_n && position != planned_at) begin
            planned_at = position;
            edges = planned_holds(position);
            if (edges == 0 && $unsigned($random(seed)) % 24 == 0)
                edges = 1 + $unsigned($random(seed)) % 3;
            if (edges > 0) begin
                hold = 1'b1;
                hold_left = edges - 1;
            end
        end
    endtask

    // one clock: the rising edge, the load lines in the first half, the falling edge,
    // then every output in the second half
    task automatic cycle;
        #63 clk = 1'b1;
        held = rst_n && hold;
        previous_position = position;
        if (rst_n && !hold)
            position++;
        #62 check_load_first_half();
        #63 clk = 1'b0;
        #62 check_clock();
        plan_hold();
    endtask

    task automatic reset(input int edges);
        rst_n = 1'b0;
        position = 0;
        previous_position = 0;
        held = 1'b0;
        have_previous = 1'b0;
        load_before = 1'b1;
        load_reset_before = 1'b0;
        #1 check_clock();
        repeat (edges) cycle();
        rst_n = 1'b1;
        plan_hold();
    endtask

    task automatic run_to(input int at);
        while (position < at)
            cycle();
    endtask

    // frame with holds, then an asynchronous reset in a transfer and a frame without
    initial begin
        #10 holds_on = 1'b1;
        reset(3);
        run_to(FRAME_END + SAMPLING + SLOT_CLOCKS + 7);

        hold = 1'b0;
        holds_on = 1'b0;
        hold_left = 0;
        reset(3);
        run_to(FRAME_END + LINE_CLOCKS);

        if (clock_18_holds < 16)
            fail($sformatf("HOLD sampled in clock 18 of a transfer %0d times, 16 wanted", clock_18_holds));
        $display("sequencer bench: clocks = %0d, failures = %0d", clocks, failures);
        $finish;
    end

endmodule
