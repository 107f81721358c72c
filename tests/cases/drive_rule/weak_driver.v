// Compressor input X2 on an x1 inverter
module weak_driver (a, b, c, s, co, VPWR, VGND);
    input a, b, c;
    output s, co;
    inout VPWR, VGND;
    wire an, bn, cn;

    ahv_inv_4 drv_a (.A(a), .Y(an), .VPWR(VPWR), .VGND(VGND));
    ahv_inv_1 drv_b (.A(b), .Y(bn), .VPWR(VPWR), .VGND(VGND));
    ahv_inv_4 drv_c (.A(c), .Y(cn), .VPWR(VPWR), .VGND(VGND));
    ahv_cmp32_1 cmp (.X1(an), .X2(bn), .X3(cn), .SUM(s), .CARRY(co), .VPWR(VPWR), .VGND(VGND));
endmodule
