// x4 inverter model
module ahv_inv_4 (A, Y, VPWR, VGND);
    input A;
    output Y;
    inout VPWR;
    inout VGND;

    assign Y = !A;
endmodule
