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

    // Path delays in ns from ahv__tt_025C_3v30.lib, table entry 2,2; written by python -m ahv.views.verilog
    specify
        (X1 => SUM) = (0.8287, 0.8105);
        (X2 => SUM) = (0.9380, 0.9193);
        (X3 => SUM) = (0.5535, 0.4769);
        (X4 => SUM) = (0.3962, 0.4252);
        (CIN => SUM) = (0.4389, 0.5373);
        (X1 => CARRY) = (0.7192, 0.7175);
        (X2 => CARRY) = (0.8280, 0.8268);
        (X3 => CARRY) = (0.3857, 0.4432);
        (X4 => CARRY) = (0.3843, 0.3106);
        (CIN => CARRY) = (0.5012, 0.4067);
        (X1 => COUT) = (0.3948, 0.3310);
        (X2 => COUT) = (0.5081, 0.4248);
        (X3 => COUT) = (0.0372, 0.0447);
    endspecify
endmodule
