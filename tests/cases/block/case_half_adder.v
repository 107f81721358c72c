// Half adder model made up for the block generator tests, not a library cell
module case_half_adder (A, B, SUM, CARRY, VPWR, VGND);
    input A;
    input B;
    output SUM;
    output CARRY;
    inout VPWR;
    inout VGND;

    assign SUM = A ^ B;
    assign CARRY = A & B;
endmodule
