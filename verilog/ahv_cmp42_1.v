// 4:2 compressor model
`timescale 1ns/1ps
module ahv_cmp42_1 (X1, X2, X3, X4, CIN, SUM, CARRY, COUT, VPWR, VGND);
    input X1;
    input X2;
    input X3;
    input X4;
    input CIN;
    output SUM;
    output CARRY;
    output COUT;
    inout VPWR;
    inout VGND;

    // Equations (4) and (5) of "Low Power High Speed 3-2 Compressor" twice: the first
    // stage on X1 X2 X3 gives COUT and its sum, the second on X4 CIN and that sum
    assign SUM = X1 ^ X2 ^ X3 ^ X4 ^ CIN;
    assign CARRY = (X4 & CIN) | (X4 & (X1 ^ X2 ^ X3)) | (CIN & (X1 ^ X2 ^ X3));
    assign COUT = (X1 & X2) | (X1 & X3) | (X2 & X3);
endmodule
