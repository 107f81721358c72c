// x4 inverter on a compressor input and on an inverter gate
module extra_load (a, b, c, s, co, y, VPWR, VGND);
    input a, b, c;
    output s, co, y;
    inout VPWR, VGND;
    wire an, bn, cn;

    ahv_inv_4 drv_a (.A(a), .Y(an), .VPWR(VPWR), .VGND(VGND));
    ahv_inv_4 drv_b (.A(b), .Y(bn), .VPWR(VPWR), .VGND(VGND));
    ahv_inv_4 drv_c (.A(c), .Y(cn), .VPWR(VPWR), .VGND(VGND));
    ahv_inv_1 tap_a (.A(an), .Y(y), .VPWR(VPWR), .VGND(VGND));
    ahv_cmp32_1 cmp (.X1(an), .X2(bn), .X3(cn), .SUM(s), .CARRY(co), .VPWR(VPWR), .VGND(VGND));
endmodule
