`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam int RESET_CLOCKS = 8;
    localparam int RUN_CLOCKS   = 2 * 1652;
    localparam int SHOWN        = 8;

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

    int samples = 0;
    int unknown = 0;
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

    // one clock, counted in its low half
    task automatic cycle;
        #125 clk = 1'b1;
        #125 clk = 1'b0;
        #1 count_unknown();
    endtask

    // Reset is asserted with the clock stopped, so the outputs must become known
    // without a clock edge. HOLD then toggles under reset and in every seventh clock.
    initial begin
        #10 rst_n = 1'b0;
        #1 count_unknown();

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

        $display("sequencer reset test: samples = %0d, unknown_outputs = %0d", samples, unknown);
        $finish;
    end

endmodule
