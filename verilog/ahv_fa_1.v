// Full adder model
`timescale 1ns/1ps
module ahv_fa_1 (A, B, CI, SUM, COUT, VPWR, VGND);
    input A;
    input B;
    input CI;
    output SUM;
    output COUT;
    inout VPWR;
    inout VGND;

    assign SUM = A ^ B ^ CI;
    assign COUT = (A & B) | (A & CI) | (B & CI);

    // Path delays in ns from ahv__tt_025C_3v30.lib, table entry 2,2; written by python -m ahv.views.verilog
    specify
        (A => SUM) = (0.5961, 0.5360);
        (B => SUM) = (0.6159, 0.5430);
        (CI => SUM) = (0.5981, 0.5277);
        (A => COUT) = (0.3397, 0.4139);
        (B => COUT) = (0.3534, 0.4170);
        (CI => COUT) = (0.3310, 0.3757);
    endspecify
endmodule
