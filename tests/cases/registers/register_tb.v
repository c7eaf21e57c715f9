// Both registers on shared inputs; prints a line for every failed check and a count at the end.
`timescale 1ns / 1ps
`default_nettype none

module register_tb;
    parameter SEED = 1;
    parameter EDGES = 200;

    reg clk = 1'b0, d = 1'b0, d_n = 1'b1, held;
    wire sa_q, sa_q_n, sadfe_q, sadfe_q_n;
    integer seed = SEED, count = 0, failures = 0, index;

    prism_sa_1 sa (.CLK(clk), .D(d), .D_N(d_n), .Q(sa_q), .Q_N(sa_q_n));
    prism_sadfe_1 sadfe (.CLK(clk), .D(d), .D_N(d_n), .Q(sadfe_q), .Q_N(sadfe_q_n));

    // Q must be the expected value and Q_N its complement, x where Q is x
    task check(input string what, input expected);
        begin
            #1;
            count = count + 1;
            if (sa_q !== expected || sa_q_n !== !expected) begin
                failures = failures + 1;
                $display("FAIL prism_sa_1 %s: Q Q_N %b%b, expected %b%b", what, sa_q, sa_q_n, expected, !expected);
            end
            if (sadfe_q !== expected || sadfe_q_n !== !expected) begin
                failures = failures + 1;
                $display("FAIL prism_sadfe_1 %s: Q Q_N %b%b, expected %b%b", what, sadfe_q, sadfe_q_n, expected,
                         !expected);
            end
        end
    endtask

    task pair(input [1:0] rails);
        {d, d_n} = rails;
    endtask

    // The pair changes in both clock phases between edges, and Q must follow only the rising edge.
    task legal_edge(input value, input string what);
        begin
            pair({value, !value});
            check({what, ", before the edge"}, held);
            clk = 1'b1;
            held = value;
            check({what, ", at the rising edge"}, held);
            pair({!value, value});
            check({what, ", clock high"}, held);
            clk = 1'b0;
            check({what, ", at the falling edge"}, held);
        end
    endtask

    task illegal_edge(input [1:0] rails, input string what);
        begin
            pair(rails);
            #1 clk = 1'b1;
            held = 1'bx;
            check(what, held);
            #1 clk = 1'b0;
        end
    endtask

    initial begin
        held = 1'bx;
        check("power-up", held);

        for (index = 0; index < EDGES; index = index + 1)
            legal_edge($random(seed), "random pair");

        illegal_edge(2'b00, "both rails low");
        legal_edge(1'b1, "pair after both low");
        illegal_edge(2'b11, "both rails high");
        legal_edge(1'b0, "pair after both high");
        illegal_edge(2'bx0, "D at x");
        legal_edge(1'b1, "pair after D at x");
        illegal_edge(2'b0z, "D_N floating");
        legal_edge(1'b0, "pair after D_N floating");

        // A clock edge that ends at x stores x unless the pair holds the stored value.
        pair(2'b01);
        clk = 1'bx;
        check("clock to x with the stored value", held);
        clk = 1'b0;
        pair(2'b10);
        clk = 1'bx;
        held = 1'bx;
        check("clock to x with the other value", held);
        clk = 1'b0;
        legal_edge(1'b1, "pair after a clock at x");

        $display("checks %0d failures %0d", count, failures);
        $finish;
    end
endmodule

`default_nettype wire
