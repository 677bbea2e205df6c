    // device under test
    logic        clk = 1'b0;
    logic        rst_n;
    logic        hold = 1'b0;
    logic [3:0]  row_sel, row_rst;
    logic        load_en, vcms_en, shs_top, shs_bus, shs, shr_top, shr_bus, shr;
    logic [15:0] xfer;
    logic        amp_rst, fb, fb_n, cfr, pha, phb, smp, smp_rst;
    logic [39:0] outputs;

    sequencer dut (.*);

    assign outputs = {row_sel, row_rst, load_en, vcms_en, shs_top, shs_bus, shs, shr_top, shr_bus,
                      shr, xfer, amp_rst, fb, fb_n, cfr, pha, phb, smp, smp_rst};

    // expected levels
    // benches/sequencer/timing_table.py writes them from the datasheet's timing tables,
    // one clock a line: both halves of the clock, then the line, line clock, slot and
    // slot clock (line -2 is the wake, -1 the flush)
    logic [39:0] expected_first[$];
    logic [39:0] expected_second[$];
    int          place_line[$];
    int          place_clock[$];
    int          place_slot[$];
    int          place_tick[$];

    task automatic read_table;
        string       name;
        int          file, found, clock, line, at, slot, tick;
        logic [39:0] first, second;

        if (!$value$plusargs("table=%s", name))
            $fatal(1, "no +table file");
        file = $fopen(name, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", name);
        while (!$feof(file)) begin
            found = $fscanf(file, "%d %b %b %d %d %d %d\n", clock, first, second, line, at, slot, tick);
            if (found != 7 || clock != expected_first.size())
                $fatal(1, "%s: unreadable line after clock %0d", name, expected_first.size());
            expected_first.push_back(first);
            expected_second.push_back(second);
            place_line.push_back(line);
            place_clock.push_back(at);
            place_slot.push_back(slot);
            place_tick.push_back(tick);
        end
        $fclose(file);
        if (expected_first.size() == 0)
            $fatal(1, "%s holds no clock", name);
    endtask

    function automatic string output_name(int bit_index);
        int from_top = 39 - bit_index;
        string names[16] = '{"LOAD_EN", "VCMS_EN", "SHS_TOP", "SHS_BUS", "SHS", "SHR_TOP",
                             "SHR_BUS", "SHR", "AMP_RST", "FB", "FB_N", "CFR", "PHA", "PHB",
                             "SMP", "SMP_RST"};
        if (from_top < 4)
            return $sformatf("ROW_SEL[%0d]", 3 - from_top);
        if (from_top < 8)
            return $sformatf("ROW_RST[%0d]", 7 - from_top);
        if (from_top < 16)
            return names[from_top - 8];
        if (from_top < 32)
            return $sformatf("XFER[%0d]", 31 - from_top);
        return names[from_top - 24];
    endfunction

    function automatic logic any_transfer(input logic [39:0] levels);
        return levels[23:8] != 16'd0;
    endfunction

    // the outputs that differ from the expected levels, named
    function automatic string differences(input logic [39:0] seen, input logic [39:0] want);
        string text = "";
        for (int index = 39; index >= 0; index--)
            if (seen[index] !== want[index])
                text = {text, $sformatf(" %s is %b, expected %b", output_name(index), seen[index], want[index])};
        return text;
    endfunction
