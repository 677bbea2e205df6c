`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD = 250.0;
    localparam int  SHOWN  = 8;

    // A release this close to a rising CLK edge may be counted at that edge or at the next.
    localparam real WINDOW = 5.0;

    // Outputs are read this long after an edge or a reset, so that the routed netlist, one
    // time unit a cell, has settled.
    localparam real SETTLE = 60.0;

`include "timing_table.svh"

    logic running = 1'b0;
    always #(PERIOD / 2) if (running) clk = !clk;

    int samples = 0;
    int unknown = 0;
    int failures = 0;
    int shown = 0;
    int releases = 0;
    int moved = 0;

    task automatic count_unknown;
        int bits = 0;
        samples++;
        for (int index = 0; index < $bits(outputs); index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                bits++;
        if (bits > 0 && shown < SHOWN) begin
            shown++;
            $display("unknown outputs at %0.1f ns: %b", $realtime, outputs);
        end
        unknown += bits;
    endtask

    task automatic fail(input string text);
        failures++;
        if (failures <= SHOWN)
            $display("fail at %0.1f ns: %s", $realtime, text);
    endtask

    // edges after the release, and the clocks that they start
    realtime release_time = 0.0;
    logic    counting = 1'b0;
    int      edges_after = 0;
    int      counted = 0;
    logic    first_held = 1'b0;

    always @(posedge clk)
        if (counting && $realtime > release_time) begin
            edges_after++;
            if (!hold)
                counted++;
            if (edges_after == 1)
                first_held = hold;
        end

    // HOLD at the n-th edge after the release: high where bit n of held_edges is set, and
    // at every edge n with n % held_every == 3 when held_every is not 0
    function automatic logic held_at(int edge_number, logic [7:0] held_edges, int held_every);
        if (edge_number < 8 && held_edges[edge_number])
            return 1'b1;
        return held_every > 0 && edge_number % held_every == 3;
    endfunction

    // RST_N asserted in the low half of a running clock, then released offset ns from a
    // rising edge (before it where offset is negative). Every output is compared in the
    // second half of each clock with the table, until clock stop_clock.
    task automatic release_at(input real offset, input logic [7:0] held_edges, input int held_every,
                              input int stop_clock);
        logic [39:0] reset_levels = expected_second[0];
        realtime     edge_time;
        int          exact, other, exact_misses, other_misses;
        logic        near = offset > -WINDOW && offset < WINDOW;
        string       first_miss = "";

        hold = 1'b0;
        @(negedge clk);
        #40 rst_n = 1'b0;
        #(SETTLE) count_unknown();
        if (outputs !== reset_levels)
            fail($sformatf("under reset:%s", differences(outputs, reset_levels)));

        @(posedge clk);
        edge_time = $realtime + 2 * PERIOD;
        release_time = edge_time + offset;
        edges_after = 0;
        counted = 0;
        counting = 1'b1;
        fork
            #(release_time - $realtime) rst_n = 1'b1;
        join_none

        exact_misses = 0;
        other_misses = 0;
        while (counted < stop_clock) begin
            @(negedge clk);
            #(SETTLE);
            if ($realtime > release_time) begin
                count_unknown();

                // the count if the edge next to the release went the other way
                exact = counted;
                other = offset > 0 ? counted + 1 : first_held || edges_after == 0 ? counted : counted - 1;
                if (outputs !== expected_second[exact]) begin
                    exact_misses++;
                    if (first_miss == "")
                        first_miss = $sformatf("clock %0d:%s", exact, differences(outputs, expected_second[exact]));
                end
                if (outputs !== expected_second[other])
                    other_misses++;
            end else if (outputs !== reset_levels)
                fail($sformatf("outputs left their reset levels before the release:%s",
                               differences(outputs, reset_levels)));
            hold = release_time < $realtime + PERIOD / 2 - SETTLE ? held_at(edges_after + 1, held_edges, held_every) : 1'b0;
        end
        hold = 1'b0;
        counting = 1'b0;
        releases++;

        if (exact_misses > 0 && near && other_misses == 0)
            moved++;
        if (exact_misses > 0 && !(near && other_misses == 0))
            fail($sformatf("release %0.3f ns from an edge, held edges %b: %0d clocks off the table, first at %s",
                           offset, held_edges, exact_misses, first_miss));
    endtask

    // release offsets from the nearest rising edge, in ns
    real offsets[13] = '{-0.1, -1.0, -4.9, -6.0, -120.0, 0.1, 1.0, 4.9, 6.0, 31.0, 62.5, 120.0, 187.5};
    int  column_end = 0;

    initial begin
        read_table();
        for (int at = 0; at < expected_second.size(); at++)
            if (column_end == 0 && any_transfer(expected_second[at]) && !any_transfer(expected_second[at + 1]))
                column_end = at + 2;

        // reset with the clock stopped: the outputs must become known without an edge
        #10 rst_n = 1'b0;
        #(SETTLE) count_unknown();
        if (outputs !== expected_second[0])
            fail($sformatf("under reset, clock stopped:%s", differences(outputs, expected_second[0])));

        // HOLD toggling under reset, then two frames with HOLD in every seventh clock
        running = 1'b1;
        for (int clock = 0; clock < 8; clock++) begin
            @(negedge clk);
            hold = clock[0];
            #(SETTLE) count_unknown();
        end
        release_at(-100.0, 8'b0, 7, expected_second.size() - 2);

        // releases next to both edges of the window and across the clock, each through
        // the first output sampling edge, with HOLD high in the synchroniser's clocks
        // and in the first counted one
        for (int index = 0; index < 13; index++) begin
            release_at(offsets[index], 8'b0000_0000, 0, column_end);
            release_at(offsets[index], 8'b0000_0010, 0, column_end);
            release_at(offsets[index], 8'b0000_0110, 0, column_end);
            release_at(offsets[index], 8'b0001_1000, 0, column_end);
        end

        $display("sequencer reset test: samples = %0d, releases = %0d, counted at the other edge = %0d, unknown_outputs = %0d, failures = %0d",
                 samples, releases, moved, unknown, failures);
        $finish;
    end

endmodule
