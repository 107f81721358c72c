// Buffer model
`timescale 1ns/1ps
module ahv_buf_1 (A, X, VPWR, VGND);
    input A;
    output X;
    inout VPWR;
    inout VGND;

    assign X = A;

    // Path delays in ns from ahv__tt_025C_3v30.lib, table entry 2,2; written by python -m ahv.views.verilog
    specify
        (A => X) = (0.1600, 0.1711);
    endspecify
endmodule
