`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam int RESET_CLOCKS = 8;
    localparam int RUN_CLOCKS   = 2 * 1652;
    localparam int SHOWN        = 8;

    // PHA is the first output to move after a reset. It falls after the third edge that
    // samples HOLD low once RST_N is high, and every other output keeps its reset level
    // until then.
    localparam int FIRST_CHANGE = 3;
    localparam logic [39:0] RESET_LEVELS = 40'h00_4000_00ca;

    // device under test
    logic        clk = 1'b0;
    logic        running = 1'b0;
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

    always #125 if (running) clk = !clk;

    int samples = 0;
    int unknown = 0;
    int failures = 0;
    int shown = 0;

    task automatic count_unknown;
        int bits = 0;
        samples++;
        for (int index = 0; index < $bits(outputs); index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                bits++;
        if (bits > 0 && shown < SHOWN) begin
            shown++;
            $display("unknown outputs at %0d ns: %b", $time, outputs);
        end
        unknown += bits;
    endtask

    task automatic fail(input string text);
        failures++;
        if (failures <= SHOWN)
            $display("fail at %0d ns: %s", $time, text);
    endtask

    // one clock, counted in its low half
    task automatic cycle;
        @(negedge clk);
        #1 count_unknown();
    endtask

    // RST_N asserted in the low half of a running clock and released at an offset from a
    // rising edge. The n-th edge after the release samples HOLD high where bit n of
    // held_edges is set.
    task automatic release_at(input int offset, input logic [7:0] held_edges);
        int edges = 0;
        int counted = 0;

        @(negedge clk);
        #40 rst_n = 1'b0;
        #1 count_unknown();
        if (outputs !== RESET_LEVELS)
            fail($sformatf("outputs %b under reset", outputs));
        repeat (2) @(posedge clk);
        #(offset) rst_n = 1'b1;

        while (counted < FIRST_CHANGE + 2) begin
            edges++;
            hold = held_edges[edges];
            @(posedge clk);
            if (!hold)
                counted++;
            #1;
            if (counted < FIRST_CHANGE && outputs !== RESET_LEVELS)
                fail($sformatf("release at %0d ns, edge %0d: outputs %b before the third clock",
                               offset, edges, outputs));
            if (counted >= FIRST_CHANGE && pha !== 1'b0)
                fail($sformatf("release at %0d ns, edge %0d: PHA %b after the third clock",
                               offset, edges, pha));
            @(negedge clk);
            #1 count_unknown();
        end
        hold = 1'b0;
    endtask

    // Reset is asserted with the clock stopped, so the outputs must become known
    // without a clock edge. HOLD then toggles under reset and in every seventh clock.
    initial begin
        #10 rst_n = 1'b0;
        #1 count_unknown();

        running = 1'b1;
        for (int clock = 0; clock < RESET_CLOCKS; clock++) begin
            hold = clock[0];
            cycle();
        end
        hold = 1'b0;
        rst_n = 1'b1;
        #1 count_unknown();

        for (int clock = 0; clock < RUN_CLOCKS; clock++) begin
            hold = clock % 7 == 3;
            cycle();
        end
        hold = 1'b0;

        // release at either half of the clock, next to both edges, and with HOLD high
        // in the synchroniser's clocks and in the first counted one
        for (int offset = 1; offset < 250; offset += 31) begin
            release_at(offset, 8'b0000_0000);
            release_at(offset, 8'b0000_0010);
            release_at(offset, 8'b0000_0110);
            release_at(offset, 8'b0001_1000);
            repeat (20) cycle();
        end

        $display("sequencer reset test: samples = %0d, unknown_outputs = %0d, failures = %0d",
                 samples, unknown, failures);
        $finish;
    end

endmodule
