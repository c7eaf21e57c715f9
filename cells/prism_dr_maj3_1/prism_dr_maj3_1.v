// specify block filled by prism/char/verilog.py from the tt Liberty; the rest is written by hand
`timescale 1ns / 1ps
`default_nettype none

// Dual-rail majority: Y = A & B | A & C | B & C and Y_N = !Y while every input pair has one rail
// high. A pair with both rails low (a spacer) holds the outputs, as both of its network devices
// are off, and both rails high give x. Note that the circuit can decide during a spacer when the
// other two pairs agree, where the model waits for the spacer to end.
module prism_dr_maj3_1 (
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
    input wire C,
    input wire C_N,
    output wire Y,
    output wire Y_N
);
    reg y, clash, spacer;

    // worked out in the block, so that no continuous assignment lets a spacer through late
    always @* begin
        clash = (A & A_N) | (B & B_N) | (C & C_N);
        spacer = !(A | A_N) | !(B | B_N) | !(C | C_N);
        if (clash !== 1'b0 || spacer === 1'bx)
            y = 1'bx;
        else if (!spacer)
            y = A & B | A & C | B & C;
    end

    assign Y = y;
    assign Y_N = !y;

    // specify from Liberty: begin
    specify
        if (!B & B_N & C & !C_N) (A => Y) = 0.496198;
        if (B & !B_N & !C & C_N) (A => Y) = 0.464497;
        ifnone (A => Y) = 0.496198;
        if (!B & B_N & C & !C_N) (A_N => Y) = (0.321066, 0.0643411);
        if (B & !B_N & !C & C_N) (A_N => Y) = (0.284569, 0.0629909);
        ifnone (A_N => Y) = (0.321066, 0.0643411);
        if (!A & A_N & C & !C_N) (B => Y) = 0.548052;
        if (A & !A_N & !C & C_N) (B => Y) = 0.469544;
        ifnone (B => Y) = 0.548052;
        if (!A & A_N & C & !C_N) (B_N => Y) = (0.37046, 0.0682704);
        if (A & !A_N & !C & C_N) (B_N => Y) = (0.286865, 0.0642725);
        ifnone (B_N => Y) = (0.37046, 0.0682704);
        if (!A & A_N & B & !B_N) (C => Y) = 0.518153;
        if (A & !A_N & !B & B_N) (C => Y) = 0.493134;
        ifnone (C => Y) = 0.518153;
        if (!A & A_N & B & !B_N) (C_N => Y) = (0.342962, 0.0678476);
        if (A & !A_N & !B & B_N) (C_N => Y) = (0.315912, 0.06422);
        ifnone (C_N => Y) = (0.342962, 0.0678476);
        if (!B & B_N & C & !C_N) (A => Y_N) = (0.284569, 0.0629909);
        if (B & !B_N & !C & C_N) (A => Y_N) = (0.321066, 0.0643411);
        ifnone (A => Y_N) = (0.321066, 0.0643411);
        if (!B & B_N & C & !C_N) (A_N => Y_N) = 0.464497;
        if (B & !B_N & !C & C_N) (A_N => Y_N) = 0.496198;
        ifnone (A_N => Y_N) = 0.496198;
        if (!A & A_N & C & !C_N) (B => Y_N) = (0.286865, 0.0642725);
        if (A & !A_N & !C & C_N) (B => Y_N) = (0.37046, 0.0682704);
        ifnone (B => Y_N) = (0.37046, 0.0682704);
        if (!A & A_N & C & !C_N) (B_N => Y_N) = 0.469544;
        if (A & !A_N & !C & C_N) (B_N => Y_N) = 0.548052;
        ifnone (B_N => Y_N) = 0.548052;
        if (!A & A_N & B & !B_N) (C => Y_N) = (0.315912, 0.06422);
        if (A & !A_N & !B & B_N) (C => Y_N) = (0.342962, 0.0678476);
        ifnone (C => Y_N) = (0.342962, 0.0678476);
        if (!A & A_N & B & !B_N) (C_N => Y_N) = 0.493134;
        if (A & !A_N & !B & B_N) (C_N => Y_N) = 0.518153;
        ifnone (C_N => Y_N) = 0.518153;
    endspecify
    // specify from Liberty: end
endmodule

`default_nettype wire
