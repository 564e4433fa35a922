// A 4-bit 4:1 bus multiplexer that drives its bus through three-state buffers.
module bus_mux4 (A0, A1, A2, A3, S, OE_N, Z);
    input [3:0] A0;
    input [3:0] A1;
    input [3:0] A2;
    input [3:0] A3;
    input [1:0] S;
    input OE_N;
    output [3:0] Z;
    reg [3:0] selected;
    always @(*)
        case (S)
            2'd0: selected = A0;
            2'd1: selected = A1;
            2'd2: selected = A2;
            default: selected = A3;
        endcase
    assign Z = OE_N ? 4'bz : selected;
endmodule
