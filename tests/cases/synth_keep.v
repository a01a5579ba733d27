// a case for tests/test_synth.py and tests/test_netlist.py: a kept wire whose logic the mapping would drop and a
// kept submodule that the mapping would dissolve
(* keep_hierarchy *)
module synth_keep_xor (
    input  wire a,
    input  wire b,
    output wire y
);

    assign y = a ^ b;

endmodule

module synth_keep (
    input  wire a,
    input  wire b,
    input  wire c,
    output wire y,
    output wire z
);

    (* keep *) wire both;

    assign both = a & b;
    assign y = ~(both | a);

    synth_keep_xor cell (.a(b), .b(c), .y(z));

endmodule
