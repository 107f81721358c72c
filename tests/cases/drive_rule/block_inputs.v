// Compressor inputs straight on block inputs
module block_inputs (a, b, c, s, co, VPWR, VGND);
    input a, b, c;
    output s, co;
    inout VPWR, VGND;

    ahv_cmp32_1 cmp (.X1(a), .X2(b), .X3(c), .SUM(s), .CARRY(co), .VPWR(VPWR), .VGND(VGND));
endmodule
