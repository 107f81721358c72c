// Well tap model
`timescale 1ns/1ps
module ahv_end_1 (VPWR, VGND);
    inout VPWR;
    inout VGND;
endmodule
