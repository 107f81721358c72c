// Pass-gate and model
`timescale 1ns/1ps
module ahv_try_1 (A, B, Y, VPWR, VGND);
    input A;
    input B;
    output Y;
    inout VPWR;
    inout VGND;

    assign Y = A & B;
endmodule
