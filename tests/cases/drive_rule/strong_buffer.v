// Compressor with one input through an x4 buffer
module strong_buffer (a, b, c, s, co, VPWR, VGND);
    input a, b, c;
    output s, co;
    inout VPWR, VGND;
    wire ax, bn, cn;

    ahv_buf_4 drv_a (.A(a), .X(ax), .VPWR(VPWR), .VGND(VGND));
    ahv_inv_4 drv_b (.A(b), .Y(bn), .VPWR(VPWR), .VGND(VGND));
    ahv_inv_4 drv_c (.A(c), .Y(cn), .VPWR(VPWR), .VGND(VGND));
    ahv_cmp32_1 cmp (.X1(ax), .X2(bn), .X3(cn), .SUM(s), .CARRY(co), .VPWR(VPWR), .VGND(VGND));
endmodule
