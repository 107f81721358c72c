// Half adder model
`timescale 1ns/1ps
module ahv_ha_1 (A, B, SUM, COUT, VPWR, VGND);
    input A;
    input B;
    output SUM;
    output COUT;
    inout VPWR;
    inout VGND;

    assign SUM = A ^ B;
    assign COUT = A & B;

    // Path delays in ns from ahv__tt_025C_3v30.lib, table entry 2,2; written by python -m ahv.views.verilog
    specify
        (A => SUM) = (0.3824, 0.4057);
        (B => SUM) = (0.3986, 0.3988);
        (A => COUT) = (0.2783, 0.2411);
        (B => COUT) = (0.2722, 0.2275);
    endspecify
endmodule
