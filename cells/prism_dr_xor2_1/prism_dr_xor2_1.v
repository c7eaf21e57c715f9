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
        if (B & !B_N) (A => Y) = (0.369799, 0.0671637);
        if (!B & B_N) (A => Y) = 0.457277;
        ifnone (A => Y) = (0.457277, 0.0671637);
        if (!B & B_N) (A_N => Y) = (0.293648, 0.0650213);
        if (B & !B_N) (A_N => Y) = 0.514994;
        ifnone (A_N => Y) = (0.514994, 0.0650213);
        if (A & !A_N) (B => Y) = (0.290602, 0.0648203);
        if (!A & A_N) (B => Y) = 0.501369;
        ifnone (B => Y) = (0.501369, 0.0648203);
        if (!A & A_N) (B_N => Y) = (0.364016, 0.0662586);
        if (A & !A_N) (B_N => Y) = 0.475478;
        ifnone (B_N => Y) = (0.475478, 0.0662586);
        if (!B & B_N) (A => Y_N) = (0.288036, 0.0642528);
        if (B & !B_N) (A => Y_N) = 0.499711;
        ifnone (A => Y_N) = (0.499711, 0.0642528);
        if (B & !B_N) (A_N => Y_N) = (0.352997, 0.064727);
        if (!B & B_N) (A_N => Y_N) = 0.471344;
        ifnone (A_N => Y_N) = (0.471344, 0.064727);
        if (!A & A_N) (B => Y_N) = (0.293232, 0.0651778);
        if (A & !A_N) (B => Y_N) = 0.485808;
        ifnone (B => Y_N) = (0.485808, 0.0651778);
        if (A & !A_N) (B_N => Y_N) = (0.357114, 0.0650138);
        if (!A & A_N) (B_N => Y_N) = 0.481047;
        ifnone (B_N => Y_N) = (0.481047, 0.0650138);
    endspecify
    // specify from Liberty: end
endmodule

`default_nettype wire
