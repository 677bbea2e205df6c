`timescale 1ns / 1ps

module sequencer_tb;

    localparam int SHOWN = 12;
    localparam int SEED  = 1009;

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
        logic        smp;
        logic        smp_rst;
    } levels_t;

`include "timing_table.svh"

    levels_t seen;
    assign seen = outputs;

    // bench state
    int      position = 0;
    int      clocks = 0;
    int      failures = 0;
    int      sampling_holds = 0;
    int      hold_left = 0;
    int      planned_at = -1;
    int      seed = SEED;
    int      first_column_slot = -1;
    int      last_slot = 0;
    logic    holds_on = 1'b0;
    logic    held = 1'b0;
    logic    have_previous = 1'b0;
    levels_t previous;

    function automatic logic in_column(int at);
        return place_line[at] >= 0 && place_slot[at] >= first_column_slot;
    endfunction

    function automatic string place(int at);
        if (at >= expected_first.size())
            return $sformatf("clock %0d, past the table", at);
        if (place_line[at] == -2)
            return $sformatf("wake clock %0d", place_clock[at]);
        if (place_line[at] == -1)
            return $sformatf("flush clock %0d", place_clock[at]);
        return $sformatf("line %0d clock %0d (slot %0d clock %0d)", place_line[at], place_clock[at],
                         place_slot[at], place_tick[at]);
    endfunction

    // the first clock at which the table reaches a place
    function automatic int clock_of(int line, int slot, int tick);
        for (int at = 0; at < place_line.size(); at++)
            if (place_line[at] == line && place_slot[at] == slot && place_tick[at] == tick)
                return at;
        $fatal(1, "the table does not reach line %0d slot %0d clock %0d", line, slot, tick);
        return 0;
    endfunction

    // checks
    task automatic fail(input string text);
        failures++;
        if (failures <= SHOWN)
            $display("fail at check %0d, %s: %s", clocks, place(position), text);
    endtask

    // A clock that starts at an edge that sampled HOLD high keeps the levels of the second
    // half of the clock before it, in both halves.
    function automatic logic [39:0] expected_half(logic second);
        if (position >= expected_first.size())
            return 'x;
        return second || held ? expected_second[position] : expected_first[position];
    endfunction

    task automatic compare(input string half);
        logic [39:0] want = expected_half(half == "second");
        if (position >= expected_first.size())
            fail("the run outlasts the timing table");
        else if (outputs !== want)
            fail($sformatf("%s half:%s", half, differences(outputs, want)));
    endtask

    // neither asserted in the same clock nor in neighbouring clocks
    function automatic logic apart(logic a_before, logic a, logic b_before, logic b);
        return !(a && b) && !(a_before && b) && !(a && b_before);
    endfunction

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
        if (position < place_line.size() && in_column(position)
                && !apart(last.amp_rst, now.amp_rst, last.fb, now.fb))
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
        if (|now.xfer && now.smp !== 1'b1)
            fail("next-stage load open during a transfer");
    endtask

    // the load lines, half a clock apart from each other
    logic load_before = 1'b1;
    logic load_reset_before = 1'b0;

    task automatic check_load_half(input string half);
        if (smp === 1'b1 && smp_rst === 1'b1)
            fail($sformatf("SMP and SMP_RST closed together in the %s half", half));
        if ((smp === 1'b1 && load_reset_before) || (smp_rst === 1'b1 && load_before))
            fail($sformatf("SMP and SMP_RST without half a clock between them, %s half", half));
        load_before = smp;
        load_reset_before = smp_rst;
    endtask

    task automatic check_clock;
        levels_t last;
        last = have_previous ? previous : seen;
        clocks++;
        compare("second");
        check_rules(last, seen);
        check_load_half("second");
        if (held && position < place_line.size() && |last.xfer && !any_transfer(expected_second[position + 1]))
            sampling_holds++;
        previous = seen;
        have_previous = 1'b1;
    endtask

    // hold plan
    // Line 1 holds the last transfer clock of every column, the last one for 10 us as in
    // the settling bench. Line 0 holds the sampling edges, line 2 the edges of the column
    // reset and line 3 the end of the line.
    function automatic int planned_holds(int at);
        int clock, tick;
        if (at >= place_line.size())
            return 0;
        if (place_line[at] < 0)
            return place_clock[at] == 0 || place_line[at + 1] != place_line[at] ? 2 : 0;
        clock = place_clock[at];
        tick = place_tick[at];
        case (place_line[at])
            0: if (clock == 23 || clock == 55 || clock == 56 || clock == 79) return 1;
            1: if (in_column(at) && tick == 18) return place_slot[at] == last_slot ? 40 : 1 + clock % 3;
            2: if (in_column(at) && (tick == 0 || tick == 3 || tick == 4 || tick == 19)) return 1;
            3: if (place_line[at + 1] != 3) return 3;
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

    // one clock: the rising edge, every output in the first half, the falling edge,
    // then every output in the second half
    task automatic cycle;
        #63 clk = 1'b1;
        held = rst_n && hold;
        if (rst_n && !hold)
            position++;
        #62 compare("first");
        check_load_half("first");
        #63 clk = 1'b0;
        #62 check_clock();
        plan_hold();
    endtask

    task automatic reset(input int edges);
        rst_n = 1'b0;
        position = 0;
        held = 1'b0;
        have_previous = 1'b0;
        load_before = 1'b1;
        load_reset_before = 1'b0;
        #20 check_clock();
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
        read_table();
        for (int at = 0; at < expected_second.size(); at++) begin
            if (first_column_slot < 0 && any_transfer(expected_second[at]))
                first_column_slot = place_slot[at];
            last_slot = place_slot[at] > last_slot ? place_slot[at] : last_slot;
        end

        #10 holds_on = 1'b1;
        reset(3);
        run_to(clock_of(4, first_column_slot, 7));

        hold = 1'b0;
        holds_on = 1'b0;
        hold_left = 0;
        reset(3);
        run_to(clock_of(5, last_slot, 19));

        if (sampling_holds < 16)
            fail($sformatf("HOLD sampled at %0d output sampling edges, 16 wanted", sampling_holds));
        $display("sequencer bench: clocks = %0d, failures = %0d", clocks, failures);
        $finish;
    end

endmodule
