// 4:2 compressor with its carry input straight on the tie
module tie_on_carry_input (a, b, c, d, s, c1, c2, VPWR, VGND);
    input a, b, c, d;
    output s, c1, c2;
    inout VPWR, VGND;
    wire an, bn, cn, dn, hi, lo;

    ahv_conb_1 tie (.HI(hi), .LO(lo), .VPWR(VPWR), .VGND(VGND));
    ahv_inv_4 drv_a (.A(a), .Y(an), .VPWR(VPWR), .VGND(VGND));
    ahv_inv_4 drv_b (.A(b), .Y(bn), .VPWR(VPWR), .VGND(VGND));
    ahv_inv_4 drv_c (.A(c), .Y(cn), .VPWR(VPWR), .VGND(VGND));
    ahv_inv_4 drv_d (.A(d), .Y(dn), .VPWR(VPWR), .VGND(VGND));
    ahv_cmp42_1 c42 (.X1(an), .X2(bn), .X3(cn), .X4(dn), .CIN(hi), .SUM(s), .CARRY(c1), .COUT(c2), .VPWR(VPWR), .VGND(VGND));
endmodule
