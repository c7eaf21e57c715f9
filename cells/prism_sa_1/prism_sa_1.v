// written by hand and copied unchanged by prism/char/verilog.py, with no specify block until the tt Liberty has clock to Q, setup and hold
`timescale 1ns / 1ps
`default_nettype none

// Sense-amplifier register. Q takes D and Q_N takes D_N at the rising edge of CLK, and both hold until
// the next edge. A pair with both rails at one level at the edge leaves the decision to the amplifier's
// offset, so the register stores x.
module prism_sa_1 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB,
`endif
    input wire CLK,
    input wire D,
    input wire D_N,
    output wire Q,
    output wire Q_N
);
    reg q, sample;

    // An edge that ends at x or z stores x unless the sample equals what is held, as in the kit's flops.
    always @(posedge CLK) begin
        sample = (D ^ D_N) === 1'b1 ? D : 1'bx;
        q <= CLK === 1'b1 || sample === q ? sample : 1'bx;
    end

    assign Q = q;
    assign Q_N = !q;
endmodule

`default_nettype wire
