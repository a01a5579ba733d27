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
                assign g1[i] = g0[i] | (p0[i] & g0[i - 1]);
                assign p1[i] = p0[i] & p0[i - 1];
            end
        end

        // span 2
        for (i = 0; i < 8; i = i + 1) begin : span2
            if (i < 2) begin : pass
                assign g2[i] = g1[i];
                assign p2[i] = p1[i];
            end else begin : black
                assign g2[i] = g1[i] | (p1[i] & g1[i - 2]);
                assign p2[i] = p1[i] & p1[i - 2];
            end
        end

        // span 4
        for (i = 0; i < 8; i = i + 1) begin : span4
            if (i < 4) begin : pass
                assign g4[i] = g2[i];
                assign p4[i] = p2[i];
            end else begin : black
                assign g4[i] = g2[i] | (p2[i] & g2[i - 4]);
                assign p4[i] = p2[i] & p2[i - 4];
            end
        end
    endgenerate

    // sum
    assign sum = p0 ^ {g4[6:0], carry_in};
    assign carry_out = g4[7];

endmodule
