// 3-2 compressor model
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
endmodule
