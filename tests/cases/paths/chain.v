// a four-cell case for tests/test_paths.py; its worst path runs a -> g1 -> g2 -> g3 -> y
// chain.json beside it is Yosys's JSON of this file, written in this folder by
// yosys -p 'read_liberty -lib ../synth_small.lib; read_verilog chain.v; hierarchy -top chain; select chain; write_json -selected chain.json'
module chain (a, b, c, w, y, z);
    input a;
    input b;
    input c;
    output w;
    output y;
    output z;
    wire n1;

    sky130_fd_sc_hd__inv_8 g1 (.A(a), .Y(n1));
    sky130_fd_sc_hd__nand2_1 g2 (.A(b), .B(n1), .Y(w));
    sky130_fd_sc_hd__xor2_1 g3 (.A(w), .B(c), .X(y));
    sky130_fd_sc_hd__buf_2 g4 (.A(n1), .X(z));
endmodule
