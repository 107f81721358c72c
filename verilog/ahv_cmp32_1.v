// 3-2 compressor model
`timescale 1ns/1ps
module ahv_cmp32_1 (X1, X2, X3, SUM, CARRY, VPWR, VGND);
    input X1;
    input X2;
    input X3;
    output SUM;
    output CARRY;
    inout VPWR;
    inout VGND;

    // Equations (4) and (5) of "Low Power High Speed 3-2 Compressor"
    assign SUM = X1 ^ X2 ^ X3;
    assign CARRY = (X1 & X2) | (X1 & X3) | (X2 & X3);

    // Path delays in ns from ahv__tt_025C_3v30.lib, table entry 2,2; written by python -m ahv.views.verilog
    specify
        (X1 => SUM) = (0.3972, 0.4160);
        (X2 => SUM) = (0.4234, 0.5248);
        (X3 => SUM) = (0.1420, 0.1214);
        (X1 => CARRY) = (0.3814, 0.3154);
        (X2 => CARRY) = (0.4952, 0.4104);
        (X3 => CARRY) = (0.0378, 0.0452);
    endspecify
endmodule
