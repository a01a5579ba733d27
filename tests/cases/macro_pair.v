// a two-cell mapped design and the bias generator macro beside it, for sta/macro_leakage.tcl
module pair (a, b, y);
    input a;
    input b;
    output y;
    wire n;

    sky130_fd_sc_hd__nand2_1 g1 (.A(a), .B(b), .Y(n));
    sky130_fd_sc_hd__inv_8 g2 (.A(n), .Y(y));
endmodule

module pair_fbb (a, b, y);
    input a;
    input b;
    output y;

    pair core (.a(a), .b(b), .y(y));
    ridge_fbb_gen bias ();
endmodule
