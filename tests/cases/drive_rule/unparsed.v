// Continuous assignment the check does not read
module unparsed (a, y, VPWR, VGND);
    input a;
    output y;
    inout VPWR, VGND;

    assign y = a;
endmodule
