// One x4 inverter on the X1 inputs of two compressors
module shared_driver (a, b, c, d, e, s1, c1, s2, c2, VPWR, VGND);
    input a, b, c, d, e;
    output s1, c1, s2, c2;
    inout VPWR, VGND;
    wire an, bn, cn, dn, en;

    ahv_inv_4 drv_a (.A(a), .Y(an), .VPWR(VPWR), .VGND(VGND));
    ahv_inv_4 drv_b (.A(b), .Y(bn), .VPWR(VPWR), .VGND(VGND));
    ahv_inv_4 drv_c (.A(c), .Y(cn), .VPWR(VPWR), .VGND(VGND));
    ahv_inv_4 drv_d (.A(d), .Y(dn), .VPWR(VPWR), .VGND(VGND));
    ahv_inv_4 drv_e (.A(e), .Y(en), .VPWR(VPWR), .VGND(VGND));
    ahv_cmp32_1 cmp1 (.X1(an), .X2(bn), .X3(cn), .SUM(s1), .CARRY(c1), .VPWR(VPWR), .VGND(VGND));
    ahv_cmp32_1 cmp2 (.X1(an), .X2(dn), .X3(en), .SUM(s2), .CARRY(c2), .VPWR(VPWR), .VGND(VGND));
endmodule
