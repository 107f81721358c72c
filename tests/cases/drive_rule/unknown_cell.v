// Instance of a cell the library lacks
module unknown_cell (a, y, VPWR, VGND);
    input a;
    output y;
    inout VPWR, VGND;

    ahv_buf_8 buf0 (.A(a), .Y(y), .VPWR(VPWR), .VGND(VGND));
endmodule
