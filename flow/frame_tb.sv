`timescale 1ns / 1ps

module frame_tb;

    localparam real PERIOD = 250.0;
    localparam int FRAME_CLOCKS = 32 + 80 + 4 * 400;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic hold = 1'b0;
    logic [3:0] row_sel, row_rst;
    logic load_en, vcms_en, shs_top, shs_bus, shs, shr_top, shr_bus, shr;
    logic [15:0] xfer;
    logic amp_rst, fb, fb_n, cfr, pha, phb, smp, smp_rst;
    logic [3:0] rows_seen = '0;
    logic [39:0] outputs;

    sequencer dut (.*);

    assign outputs = {row_sel, row_rst, load_en, vcms_en, shs_top, shs_bus, shs, shr_top, shr_bus,
                      shr, xfer, amp_rst, fb, fb_n, cfr, pha, phb, smp, smp_rst};

    always #(PERIOD / 2) clk = !clk;

    always @(posedge clk) rows_seen <= rows_seen | row_sel;

    // one frame from the release of reset: wake, flush and four rows
    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        $dumpfile("frame.vcd");
        $dumpvars(0, dut);
        repeat (FRAME_CLOCKS) @(posedge clk);
        #1;
        if ($isunknown(outputs))
            $fatal(1, "frame: unknown output %b", outputs);
        if (rows_seen != 4'b1111)
            $fatal(1, "frame: rows selected %b, not all four", rows_seen);
        $display("frame: %0d clocks", FRAME_CLOCKS);
        $finish;
    end

endmodule
