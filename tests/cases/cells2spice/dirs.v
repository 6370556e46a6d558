// ----------------------------------------------------------------------------
// dirs.v: pin directions of the made-up cells
// ----------------------------------------------------------------------------
module tk__nand2_1 (Y, A, B);
    output Y;
    input  A;
    input  B;
endmodule
module tk__inv_1 (Y, A);
    output Y;
    input  A;
endmodule
module tk__tie_1 (HI, LO);
    output HI;
    output LO;
endmodule
