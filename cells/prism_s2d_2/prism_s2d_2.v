// specify block filled by prism/char/verilog.py from the tt Liberty; the rest is written by hand
`timescale 1ns / 1ps
`default_nettype none

// Single rail to dual rail: Y = A and Y_N = !A. The cross-coupled NOR stage lowers the falling rail
// before it raises the other, so both rails are low for a moment on every edge of A; the model
// leaves that spacer out.
module prism_s2d_2 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB,
`endif
    input wire A,
    output wire Y,
    output wire Y_N
);
    buf (Y, A);
    not (Y_N, A);

    // specify from Liberty: begin
    specify
        (A => Y) = (0.200402, 0.114193);
        (A => Y_N) = (0.25034, 0.0555126);
    endspecify
    // specify from Liberty: end
endmodule

`default_nettype wire
