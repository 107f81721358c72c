// Filler model
module ahv_fill_1 (VPWR, VGND);
    inout VPWR;
    inout VGND;
endmodule
