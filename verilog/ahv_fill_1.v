// Filler model
`timescale 1ns/1ps
module ahv_fill_1 (VPWR, VGND);
    inout VPWR;
    inout VGND;
endmodule
