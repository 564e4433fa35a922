// A bench that stops after its first vector, before its verdict.
`timescale 1ns / 1ps
module bus4_16_test;
    reg [15:0] a0, a1, a2, a3;
    reg s0, s1, oe_n;
    wire [15:0] z, w;

    bus4_16 slice (.A0(a0), .A1(a1), .A2(a2), .A3(a3), .S0(s0), .S1(s1), .OE_N(oe_n), .Z(z), .W(w));

    initial begin
        {oe_n, s1, s0} = 3'b000;
        {a0, a1, a2, a3} = {16'h0001, 16'h0002, 16'h0004, 16'h0008};
        #5;
        $display("first vector Z=%h W=%h", z, w);
        $finish(0);
    end
endmodule
