// One x4 inverter between an input and an output
module one_inverter (A, Y, VPWR, VGND);
    input A;
    output Y;
    inout VPWR, VGND;

    ahv_inv_4 drv (.A(A), .Y(Y), .VPWR(VPWR), .VGND(VGND));
endmodule
