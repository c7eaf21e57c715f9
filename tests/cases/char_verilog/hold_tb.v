// Both gates on shared inputs; each step prints and2's Y Y_N and xor2's Y Y_N after STEP ns.
`timescale 1ns / 1ps
`default_nettype none

module hold_tb;
    parameter STEP = 1;

    reg a, a_n, b, b_n;
    wire and_y, and_y_n, xor_y, xor_y_n;

    prism_dr_and2_1 and2 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .Y(and_y), .Y_N(and_y_n));
    prism_dr_xor2_1 xor2 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .Y(xor_y), .Y_N(xor_y_n));

    // rails in the order A A_N B B_N
    task step(input string name, input [3:0] rails);
        begin
            {a, a_n, b, b_n} = rails;
            #STEP $display("%s %b%b %b%b", name, and_y, and_y_n, xor_y, xor_y_n);
        end
    endtask

    initial begin
        step("a1_b1", 4'b1010);
        step("a_spacer", 4'b0010);
        step("b0_under_a_spacer", 4'b0001);
        step("a0_b0", 4'b0101);
        step("a_clash", 4'b1101);
        step("clash_to_spacer", 4'b0001);
        step("a1_b0", 4'b1001);
        step("b_spacer", 4'b1000);
        step("a0_under_b_spacer", 4'b0100);
        step("a1_b1_again", 4'b1010);
        step("b_clash", 4'b1011);
        step("a1_b1_after_clash", 4'b1010);
        step("a_x", 4'bx010);
        step("a1_b0_after_x", 4'b1001);
        step("b_spacer_again", 4'b1000);
        step("a_x_under_b_spacer", 4'bx000);
        $finish;
    end
endmodule

`default_nettype wire
