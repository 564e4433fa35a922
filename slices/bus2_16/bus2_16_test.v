// Checks bus2_16 against its function at every select and enable value.
`timescale 1ns / 1ps
module bus2_16_test;
    // The slowest model path, S through axtune_mux2_2 into axtune_ebufn_4,
    // is about 1 ns, so we hold each vector for 5 ns before we compare.
    localparam real SETTLE = 5.0;
    localparam integer ROUNDS = 16;
    localparam integer SEED = 32'h2b16_0a55;

    reg [15:0] b0, b1, c;
    reg s, en_n, en;
    wire [15:0] x, y, v;
`ifdef USE_POWER_PINS
    supply1 vpwr;
    supply0 vgnd;
`endif

    bus2_16 slice (
        .B0(b0), .B1(b1), .C(c), .S(s), .EN_N(en_n), .EN(en), .X(x), .Y(y), .V(v)
`ifdef USE_POWER_PINS
        , .VPWR(vpwr), .VGND(vgnd)
`endif
    );

    integer seed;
    integer round;
    integer mode;
    integer vectors;
    integer mismatches;
    reg [15:0] expected_x;
    reg [15:0] expected_y;
    reg [15:0] expected_v;

    task compare(input [7:0] name, input [15:0] expected, input [15:0] got);
        if (got !== expected) begin
            mismatches = mismatches + 1;
            $display("mismatch at %t EN_N=%b EN=%b S=%b B0=%h B1=%h C=%h %s expected %b got %b",
                $realtime, en_n, en, s, b0, b1, c, name, expected, got);
        end
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        seed = SEED;
        vectors = 0;
        mismatches = 0;

        // STIMULUS
        // Each round walks all eight values of EN_N, EN and S with new data,
        // so the select and the enables change between most vectors too.
        for (round = 0; round < ROUNDS; round = round + 1) begin
            for (mode = 0; mode < 8; mode = mode + 1) begin
                {en_n, en, s} = mode[2:0];
                b0 = $urandom(seed);
                b1 = $urandom(seed);
                c = $urandom(seed);
                #(SETTLE);

                // EXPECTED OUTPUTS
                expected_x = en_n ? 16'bz : (s ? b1 : b0);
                expected_y = en ? (s ? b0 : b1) : 16'bz;
                expected_v = en_n ? 16'bz : c;
                compare("X", expected_x, x);
                compare("Y", expected_y, y);
                compare("V", expected_v, v);
                vectors = vectors + 1;
            end
        end

        // VERDICT
        if (mismatches == 0)
            $display("SLICE SIMULATION PASS: %0d vectors", vectors);
        else
            $display("SLICE SIMULATION FAIL: %0d mismatches", mismatches);
        // An argument of 0 keeps the simulator's own finish message out, so
        // the verdict is the last line of the run.
        $finish(0);
    end
endmodule
