// specify block filled by prism/char/verilog.py from the tt Liberty; the rest is written by hand
`timescale 1ns / 1ps
`default_nettype none

// Dual-rail AND: Y = A & B and Y_N = !Y while every input pair has one rail high. A pair with both
// rails low (the spacer that a slow driver leaves) turns both networks off, and the cross-coupled
// pull-ups hold the outputs. Both rails high set the networks against each other, and the outputs
// are x. Note that the circuit follows a low B during an A spacer at once, where the model waits for A.
module prism_dr_and2_1 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB,
`endif
    input wire A,
    input wire A_N,
    input wire B,
    input wire B_N,
    output wire Y,
    output wire Y_N
);
    reg y, clash, spacer;

    // The pair states are worked out in the block itself, because continuous assignments may
    // update after it has run and let an input spacer through.
    // A rail at x or z gives x, unless another pair is a spacer and holds the outputs.
    always @* begin
        clash = (A & A_N) | (B & B_N);
        spacer = !(A | A_N) | !(B | B_N);
        if (clash !== 1'b0 || spacer === 1'bx)
            y = 1'bx;
        else if (!spacer)
            y = A & B;
    end

    assign Y = y;
    assign Y_N = !y;

    // specify from Liberty: begin
    specify
        if (B & !B_N) (A => Y) = 0.448814;
        ifnone (A => Y) = 0.448814;
        if (B & !B_N) (A_N => Y) = (0.290067, 0.0458256);
        ifnone (A_N => Y) = (0.290067, 0.0458256);
        if (A & !A_N) (B => Y) = 0.452083;
        ifnone (B => Y) = 0.452083;
        if (A & !A_N) (B_N => Y) = (0.290964, 0.0458498);
        ifnone (B_N => Y) = (0.290964, 0.0458498);
        if (B & !B_N) (A => Y_N) = (0.264396, 0.0624312);
        ifnone (A => Y_N) = (0.264396, 0.0624312);
        if (B & !B_N) (A_N => Y_N) = 0.394941;
        ifnone (A_N => Y_N) = 0.394941;
        if (A & !A_N) (B => Y_N) = (0.295244, 0.0632188);
        ifnone (B => Y_N) = (0.295244, 0.0632188);
        if (A & !A_N) (B_N => Y_N) = 0.428604;
        ifnone (B_N => Y_N) = 0.428604;
    endspecify
    // specify from Liberty: end
endmodule

`default_nettype wire
