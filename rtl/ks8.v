// a black cell of the prefix network; it keeps its hierarchy through ABC, which would otherwise map the adder as a
// ripple chain
(* keep_hierarchy *)
module ks8_black (
    input  wire g_high,
    input  wire p_high,
    input  wire g_low,
    input  wire p_low,
    output wire g,
    output wire p
);

    assign g = g_high | (p_high & g_low);
    assign p = p_high & p_low;

endmodule

module ks8 (
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire       carry_in,
    output wire [7:0] sum,
    output wire       carry_out
);

    wire [7:0] g0, p0;
    wire [7:0] g1, p1;
    wire [7:0] g2, p2;
    wire [7:0] g4, p4;

    // bit generate and propagate, carry_in folded into g0[0]
    assign p0 = a ^ b;
    assign g0 = (a & b) | {7'b0, p0[0] & carry_in};

    genvar i;
    generate
        // span 1
        for (i = 0; i < 8; i = i + 1) begin : span1
            if (i < 1) begin : pass
                assign g1[i] = g0[i];
                assign p1[i] = p0[i];
            end else begin : black
                ks8_black cell (.g_high(g0[i]), .p_high(p0[i]), .g_low(g0[i - 1]), .p_low(p0[i - 1]),
                                .g(g1[i]), .p(p1[i]));
            end
        end

        // span 2
        for (i = 0; i < 8; i = i + 1) begin : span2
            if (i < 2) begin : pass
                assign g2[i] = g1[i];
                assign p2[i] = p1[i];
            end else begin : black
                ks8_black cell (.g_high(g1[i]), .p_high(p1[i]), .g_low(g1[i - 2]), .p_low(p1[i - 2]),
                                .g(g2[i]), .p(p2[i]));
            end
        end

        // span 4
        for (i = 0; i < 8; i = i + 1) begin : span4
            if (i < 4) begin : pass
                assign g4[i] = g2[i];
                assign p4[i] = p2[i];
            end else begin : black
                ks8_black cell (.g_high(g2[i]), .p_high(p2[i]), .g_low(g2[i - 4]), .p_low(p2[i - 4]),
                                .g(g4[i]), .p(p4[i]));
            end
        end
    endgenerate

    // sum
    assign sum = p0 ^ {g4[6:0], carry_in};
    assign carry_out = g4[7];

endmodule
