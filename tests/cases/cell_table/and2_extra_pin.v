// prism_dr_and2_1 with a port that the cell table does not have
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
    input wire C,
    output wire Y,
    output wire Y_N
);
    assign Y = !(A_N | B_N);
    assign Y_N = !(A & B);
endmodule
