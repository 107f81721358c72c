// Compressor input on a wire nothing drives
module no_driver (a, b, s, co, VPWR, VGND);
    input a, b;
    output s, co;
    inout VPWR, VGND;
    wire an, bn, floating;

    ahv_inv_4 drv_a (.A(a), .Y(an), .VPWR(VPWR), .VGND(VGND));
    ahv_inv_4 drv_b (.A(b), .Y(bn), .VPWR(VPWR), .VGND(VGND));
    ahv_cmp32_1 cmp (.X1(an), .X2(bn), .X3(floating), .SUM(s), .CARRY(co), .VPWR(VPWR), .VGND(VGND));
endmodule
