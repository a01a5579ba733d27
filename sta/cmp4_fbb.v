// cmp4 as Yosys maps rtl/cmp4.v, read from its own netlist, beside the bias generator macro
module cmp4_fbb (a, b, carry_in, sum, carry_out, equal, parity);
    input [3:0] a;
    input [3:0] b;
    input carry_in;
    output [3:0] sum;
    output carry_out;
    output equal;
    output parity;

    cmp4 core (.a(a), .b(b), .carry_in(carry_in), .sum(sum), .carry_out(carry_out), .equal(equal), .parity(parity));
    ridge_fbb_gen bias ();
endmodule
