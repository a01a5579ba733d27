module synth_flop (
    input  wire clock,
    input  wire data,
    output reg  held
);

    always @(posedge clock)
        held <= ~data;

endmodule
