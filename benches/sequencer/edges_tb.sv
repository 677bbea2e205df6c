`timescale 1ns / 1ps

module edges_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic hold = 1'b0;
    logic row_sel0, row_sel1, row_sel2, row_sel3, row_rst0, row_rst1, row_rst2, row_rst3;
    logic load_en, vcms_en, shs_top, shs_bus, shs, shr_top, shr_bus, shr;
    logic xfer0, xfer1, xfer2, xfer3, xfer4, xfer5, xfer6, xfer7;
    logic xfer8, xfer9, xfer10, xfer11, xfer12, xfer13, xfer14, xfer15;
    logic amp_rst, fb, fb_n, cfr, pha, phb, smp, smp_rst;
    logic [39:0] outputs;

    sequencer_cosim dut (.*);

    // in the order of the cosimulation's output vector
    assign outputs = {row_sel0, row_sel1, row_sel2, row_sel3, row_rst0, row_rst1, row_rst2, row_rst3,
                      load_en, vcms_en, shs_top, shs_bus, shs, shr_top, shr_bus, shr,
                      xfer0, xfer1, xfer2, xfer3, xfer4, xfer5, xfer6, xfer7,
                      xfer8, xfer9, xfer10, xfer11, xfer12, xfer13, xfer14, xfer15,
                      amp_rst, fb, fb_n, cfr, pha, phb, smp, smp_rst};

    // clock of the slice harness, rising edges at 125 ns + k 250 ns
    initial forever #125 clk = !clk;

    always @(outputs) $strobe("edge %t %b", $realtime, outputs);

    // RST_N and HOLD steps from the run, in ps: "time name level", then "stop time"
    initial begin
        int file, found, level;
        longint at;
        string name;

        $timeformat(-12, 0, "", 0);
        if (!$value$plusargs("stimulus=%s", name))
            $fatal(1, "edges: no +stimulus file");
        file = $fopen(name, "r");
        if (file == 0)
            $fatal(1, "edges: cannot open %s", name);
        $strobe("edge %t %b", $realtime, outputs);
        forever begin
            found = $fscanf(file, "%d %s %d\n", at, name, level);
            if (found != 3)
                $fatal(1, "edges: unreadable stimulus line");
            #((at - $realtime * 1000) / 1000.0);
            if (name == "rst_n")
                rst_n = level[0];
            else if (name == "hold")
                hold = level[0];
            else if (name == "stop") begin
                $display("edges: stop");
                $finish;
            end else
                $fatal(1, "edges: unknown input %s", name);
        end
    end

endmodule
