// Checks bus4_16 against its function at every select and enable value.
`timescale 1ns / 1ps
module bus4_16_test;
    // The slowest model path, S0 through axtune_mux4_1 into axtune_ebufn_2,
    // is about 1 ns, so we hold each vector for 5 ns before we compare.
    localparam real SETTLE = 5.0;
    localparam integer ROUNDS = 16;
    localparam integer SEED = 32'h4b16_0a55;

    reg [15:0] a0, a1, a2, a3;
    reg s0, s1, oe_n;
    wire [15:0] z, w;
`ifdef USE_POWER_PINS
    supply1 vpwr;
    supply0 vgnd;
`endif

    bus4_16 slice (
        .A0(a0), .A1(a1), .A2(a2), .A3(a3), .S0(s0), .S1(s1), .OE_N(oe_n), .Z(z), .W(w)
`ifdef USE_POWER_PINS
        , .VPWR(vpwr), .VGND(vgnd)
`endif
    );

    integer seed;
    integer round;
    integer mode;
    integer vectors;
    integer mismatches;
    reg [15:0] expected_z;
    reg [15:0] expected_w;

    task compare(input [7:0] name, input [15:0] expected, input [15:0] got);
        if (got !== expected) begin
            mismatches = mismatches + 1;
            $display("mismatch at %t OE_N=%b S1=%b S0=%b A0=%h A1=%h A2=%h A3=%h %s expected %b got %b",
                $realtime, oe_n, s1, s0, a0, a1, a2, a3, name, expected, got);
        end
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        seed = SEED;
        vectors = 0;
        mismatches = 0;

        // STIMULUS
        // Each round walks all eight values of OE_N, S1 and S0 with new data,
        // so the select and the enable change between most vectors too.
        for (round = 0; round < ROUNDS; round = round + 1) begin
            for (mode = 0; mode < 8; mode = mode + 1) begin
                {oe_n, s1, s0} = mode[2:0];
                a0 = $urandom(seed);
                a1 = $urandom(seed);
                a2 = $urandom(seed);
                a3 = $urandom(seed);
                #(SETTLE);

                // EXPECTED OUTPUTS
                if (oe_n) begin
                    expected_z = 16'bz;
                    expected_w = 16'bz;
                end else begin
                    expected_z = s1 ? (s0 ? a3 : a2) : (s0 ? a1 : a0);
                    expected_w = ~(s0 ? a1 : a0);
                end
                compare("Z", expected_z, z);
                compare("W", expected_w, w);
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
