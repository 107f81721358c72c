// Full adder model with its carry output first
module carry_first (A, B, CI, COUT, SUM, VPWR, VGND);
    input A;
    input B;
    input CI;
    output COUT;
    output SUM;
    inout VPWR;
    inout VGND;

    assign COUT = (A & B) | (A & CI) | (B & CI);
    assign SUM = A ^ B ^ CI;
endmodule
