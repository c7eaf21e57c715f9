// specify block filled by prism/char/verilog.py from the tt Liberty; the rest is written by hand
`timescale 1ns / 1ps
`default_nettype none

// Dual-rail XOR: Y = A ^ B and Y_N = !Y while every input pair has one rail high. A pair with both
// rails low (the spacer that a slow driver leaves) turns both networks off, and the cross-coupled
// pull-ups hold the outputs. Both rails high set the networks against each other, and the outputs
// are x.
module prism_dr_xor2_1 (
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
            y = A ^ B;
    end

    assign Y = y;
    assign Y_N = !y;

    // specify from Liberty: begin
    specify
        if (B & !B_N) (A => Y) = (0.369612, 0.0671351);
        if (!B & B_N) (A => Y) = 0.45712;
        if (!B & B_N) (A_N => Y) = (0.29352, 0.0650024);
        if (B & !B_N) (A_N => Y) = 0.514712;
        if (A & !A_N) (B => Y) = (0.290487, 0.0647987);
        if (!A & A_N) (B => Y) = 0.501127;
        if (!A & A_N) (B_N => Y) = (0.363881, 0.0662337);
        if (A & !A_N) (B_N => Y) = 0.475242;
        if (!B & B_N) (A => Y_N) = (0.287937, 0.0642357);
        if (B & !B_N) (A => Y_N) = 0.49934;
        if (B & !B_N) (A_N => Y_N) = (0.352822, 0.0646968);
        if (!B & B_N) (A_N => Y_N) = 0.471148;
        if (!A & A_N) (B => Y_N) = (0.292865, 0.0651178);
        if (A & !A_N) (B => Y_N) = 0.485805;
        if (A & !A_N) (B_N => Y_N) = (0.356938, 0.0649852);
        if (!A & A_N) (B_N => Y_N) = 0.480584;
    endspecify
    // specify from Liberty: end
endmodule

`default_nettype wire
