// Well tap model
module ahv_tap_1 (VPWR, VGND);
    inout VPWR;
    inout VGND;
endmodule
