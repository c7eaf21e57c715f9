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
        if (B & !B_N) (A => Y) = (0.169265, 0.0555262);
        if (!B & B_N) (A => Y) = 0.252088;
        if (!B & B_N) (A_N => Y) = (0.131707, 0.0557417);
        if (B & !B_N) (A_N => Y) = 0.270045;
        if (A & !A_N) (B => Y) = (0.128204, 0.0547019);
        if (!A & A_N) (B => Y) = 0.272156;
        if (!A & A_N) (B_N => Y) = (0.175879, 0.0572313);
        if (A & !A_N) (B_N => Y) = 0.248588;
        if (!B & B_N) (A => Y_N) = (0.130001, 0.0552067);
        if (B & !B_N) (A => Y_N) = 0.270119;
        if (B & !B_N) (A_N => Y_N) = (0.168742, 0.0552507);
        if (!B & B_N) (A_N => Y_N) = 0.248627;
        if (!A & A_N) (B => Y_N) = (0.126977, 0.054388);
        if (A & !A_N) (B => Y_N) = 0.267675;
        if (A & !A_N) (B_N => Y_N) = (0.171112, 0.0559937);
        if (!A & A_N) (B_N => Y_N) = 0.25173;
    endspecify
    // specify from Liberty: end
endmodule

`default_nettype wire
