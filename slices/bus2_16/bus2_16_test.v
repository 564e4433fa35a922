// Checks bus2_16 against its function at every select and enable value.
`timescale 1ns / 1ps
module bus2_16_test;
    // The slowest model path, S through axtune_mux2i_1 into axtune_einvp_1,
    // is under 1 ns, so we hold each vector for 5 ns before we compare.
    localparam real SETTLE = 5.0;
    localparam integer ROUNDS = 32;
    localparam integer SEED = 32'h2b16_0a55;

    reg [15:0] b0, b1;
    reg s, en;
    wire [15:0] x, y;
`ifdef USE_POWER_PINS
    supply1 vpwr;
    supply0 vgnd;
`endif

    bus2_16 slice (
        .B0(b0), .B1(b1), .S(s), .EN(en), .X(x), .Y(y)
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

    task compare(input [7:0] name, input [15:0] expected, input [15:0] got);
        if (got !== expected) begin
            mismatches = mismatches + 1;
            $display("mismatch at %t EN=%b S=%b B0=%h B1=%h %s expected %b got %b",
                $realtime, en, s, b0, b1, name, expected, got);
        end
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        seed = SEED;
        vectors = 0;
        mismatches = 0;

        // STIMULUS
        // Each round walks all four values of EN and S with new data, so the
        // select and the enable change between most vectors too.
        for (round = 0; round < ROUNDS; round = round + 1) begin
            for (mode = 0; mode < 4; mode = mode + 1) begin
                {en, s} = mode[1:0];
                b0 = $urandom(seed);
                b1 = $urandom(seed);
                #(SETTLE);

                // EXPECTED OUTPUTS
                // X has no enable until axtune_ebufn_4 drives it.
                expected_x = s ? b1 : b0;
                expected_y = en ? (s ? b0 : b1) : 16'bz;
                compare("X", expected_x, x);
                compare("Y", expected_y, y);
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
