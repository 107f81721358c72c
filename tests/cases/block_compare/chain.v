// Three x4 drivers into a compressor, its SUM restored by an inverter, and a half adder on CARRY
module chain (a, b, c, d, s, co, hs, VPWR, VGND);
    input a, b, c, d;
    output s, co, hs;
    inout VPWR, VGND;
    wire an, bn, cn, sn, cyn;

    ahv_inv_4 drv_a (.A(a), .Y(an), .VPWR(VPWR), .VGND(VGND));
    ahv_inv_4 drv_b (.A(b), .Y(bn), .VPWR(VPWR), .VGND(VGND));
    ahv_inv_4 drv_c (.A(c), .Y(cn), .VPWR(VPWR), .VGND(VGND));
    ahv_cmp32_1 cmp (.X1(an), .X2(bn), .X3(cn), .SUM(sn), .CARRY(cyn), .VPWR(VPWR), .VGND(VGND));
    ahv_inv_1 inv_s (.A(sn), .Y(s), .VPWR(VPWR), .VGND(VGND));
    ahv_ha_1 ha (.A(cyn), .B(d), .SUM(hs), .COUT(co), .VPWR(VPWR), .VGND(VGND));
    ahv_tap_1 tap (.VPWR(VPWR), .VGND(VGND));
endmodule
