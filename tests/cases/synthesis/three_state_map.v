// Maps the three-state buffer of yosys onto axtune_ebufn_2, whose enable is low.
module \$_TBUF_ (A, E, Y);
    input A;
    input E;
    output Y;
    axtune_ebufn_2 _TECHMAP_REPLACE_ (.A(A), .TE_B(~E), .Z(Y));
endmodule
