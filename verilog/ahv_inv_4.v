// x4 inverter model
`timescale 1ns/1ps
module ahv_inv_4 (A, Y, VPWR, VGND);
    input A;
    output Y;
    inout VPWR;
    inout VGND;

    assign Y = !A;

    // Path delays in ns from ahv__tt_025C_3v30.lib, table entry 2,2; written by python -m ahv.views.verilog
    specify
        (A => Y) = (0.0854, 0.0726);
    endspecify
endmodule
