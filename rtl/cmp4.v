module cmp4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       carry_in,
    output wire [3:0] sum,
    output wire       carry_out,
    output wire       equal,
    output wire       parity
);

    assign {carry_out, sum} = a + b + carry_in;

    assign equal = (a == b);

    assign parity = ^{a, b};

endmodule
