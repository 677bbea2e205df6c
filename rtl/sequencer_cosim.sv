`timescale 1ns / 1ps

// ivlng maps vector ports MSB first, so every bit has its own port and the
// d_cosim output vector follows this list
module sequencer_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic hold,
    output logic row_sel0,
    output logic row_sel1,
    output logic row_sel2,
    output logic row_sel3,
    output logic row_rst0,
    output logic row_rst1,
    output logic row_rst2,
    output logic row_rst3,
    output logic load_en,
    output logic shs_top,
    output logic shs,
    output logic shr_top,
    output logic shr,
    output logic xfer0,
    output logic xfer1,
    output logic xfer2,
    output logic xfer3,
    output logic xfer4,
    output logic xfer5,
    output logic xfer6,
    output logic xfer7,
    output logic xfer8,
    output logic xfer9,
    output logic xfer10,
    output logic xfer11,
    output logic xfer12,
    output logic xfer13,
    output logic xfer14,
    output logic xfer15,
    output logic amp_rst,
    output logic pha,
    output logic phb
);

    sequencer core (
        .clk     (clk),
        .rst_n   (rst_n),
        .hold    (hold),
        .row_sel ({row_sel3, row_sel2, row_sel1, row_sel0}),
        .row_rst ({row_rst3, row_rst2, row_rst1, row_rst0}),
        .load_en (load_en),
        .shs_top (shs_top),
        .shs     (shs),
        .shr_top (shr_top),
        .shr     (shr),
        .xfer    ({xfer15, xfer14, xfer13, xfer12, xfer11, xfer10, xfer9, xfer8,
                   xfer7, xfer6, xfer5, xfer4, xfer3, xfer2, xfer1, xfer0}),
        .amp_rst (amp_rst),
        .pha     (pha),
        .phb     (phb)
    );

endmodule
