// One input drives two inputs of a compressor through two drivers
module reconverge (a, b, s, co, VPWR, VGND);
    input a, b;
    output s, co;
    inout VPWR, VGND;
    wire a1, a2, bn;

    ahv_inv_4 drv_a1 (.A(a), .Y(a1), .VPWR(VPWR), .VGND(VGND));
    ahv_inv_4 drv_a2 (.A(a), .Y(a2), .VPWR(VPWR), .VGND(VGND));
    ahv_inv_4 drv_b (.A(b), .Y(bn), .VPWR(VPWR), .VGND(VGND));
    ahv_cmp32_1 cmp (.X1(a1), .X2(a2), .X3(bn), .SUM(s), .CARRY(co), .VPWR(VPWR), .VGND(VGND));
endmodule
