// Rescaling of the other levels' codes over a sequence of band moves, against codes worked by hand.
module rescale_tb;

    import rintile_fixed_pkg::log2_fixed;

    localparam int N = 7;  // fixed half-unit legs

    logic [14:0] legs;
    logic [4:0]  active;
    logic        up;
    logic [14:0] legs_new;
    logic [4:0]  code_new;
    logic        clamped;

    rintile_rescale dut (
        .log_legs     (legs),
        .active       (active),
        .up           (up),
        .log_legs_new (legs_new),
        .code_new     (code_new),
        .clamped      (clamped)
    );

    // TABLE
    // Level 6 is active. Levels 0, 1, 3 and 5 are held as the logarithms of their leg counts, as
    // the sequencer holds them.
    logic [14:0] held [4];
    logic [4:0]  code [4];
    logic        at_end [4];
    int          level_of [4] = '{0, 1, 3, 5};
    int          active_code;
    int          failures = 0;

    task automatic search(input int slot, input int c);
        held[slot]   = log2_fixed(real'(N + c));
        code[slot]   = 5'(c);
        at_end[slot] = 1'b0;
    endtask

    task automatic move(input logic go_up);
        for (int slot = 0; slot < 4; slot++) begin
            legs   = held[slot];
            active = 5'(active_code);
            up     = go_up;
            #1;
            held[slot]   = legs_new;
            code[slot]   = code_new;
            at_end[slot] = clamped;
        end
        active_code = go_up ? active_code + 1 : active_code - 1;
    endtask

    task automatic expect_codes(input string label, input int c0, input int c1, input int c3, input int c5,
                                input logic end5);
        int wanted [4];
        wanted = '{c0, c1, c3, c5};
        for (int slot = 0; slot < 4; slot++) begin
            if (code[slot] != 5'(wanted[slot])) begin
                $display("FAIL %s: level %0d code %0d, expected %0d", label, level_of[slot], code[slot], wanted[slot]);
                failures++;
            end
        end
        if (at_end[3] != end5) begin
            $display("FAIL %s: level 5 end flag %0b, expected %0b", label, at_end[3], end5);
            failures++;
        end
        if (at_end[0] || at_end[1] || at_end[2]) begin
            $display("FAIL %s: an end flag on level 0, 1 or 3", label);
            failures++;
        end
    endtask

    initial begin
        // Calibrated: level 6 at 24 (n + b = 31); levels 0, 1, 3, 5 at 0, 2, 10, 31 (7, 9, 17, 38 legs)
        active_code = 24;
        search(0, 0);
        search(1, 2);
        search(2, 10);
        search(3, 31);

        // 24 -> 25, ratio 32/31: 7.226, 9.290, 17.548, 39.226 legs -> codes 0, 2, 11, 31 (32 held at 31)
        move(1'b1);
        expect_codes("first move up", 0, 2, 11, 31, 1'b1);

        // 25 -> 26, cumulative 33/31: 7.452, 9.581, 18.097, 40.452 -> 0, 3, 11, 31 (33 held)
        move(1'b1);
        expect_codes("second move up", 0, 3, 11, 31, 1'b1);

        // 26 -> 27, cumulative 34/31: 7.677, 9.871, 18.645, 41.677 -> 1, 3, 12, 31 (35 held).
        // Level 0 moves although 8 + 0 is under half of 8 + 27: the ratio is kept, not the code.
        move(1'b1);
        expect_codes("third move up", 1, 3, 12, 31, 1'b1);

        // 27 -> 26, cumulative 33/31 again: 0, 3, 11, 31 (33 held)
        move(1'b0);
        expect_codes("first move down", 0, 3, 11, 31, 1'b1);

        // 26 -> 23, cumulative 30/31: 6.774, 8.710, 16.452, 36.774 -> 0, 2, 9, 30; level 5 is inside again
        move(1'b0);
        move(1'b0);
        move(1'b0);
        expect_codes("three moves down", 0, 2, 9, 30, 1'b0);

        // Level 3 searched again at 9 (16 legs) with level 6 at 23. Then 23 -> 24, ratio 31/30:
        // level 3 16 x 31/30 = 16.533 -> 10; levels 0, 1, 5 back at cumulative 31/31 -> 0, 2, 31
        search(2, 9);
        move(1'b1);
        expect_codes("move up after a search", 0, 2, 10, 31, 1'b0);

        // Level 0 under a high active level: 23 moves down by 12 to 12 (n + b from 31 to 19),
        // cumulative 19/31 for level 0: 7 x 19/31 = 4.290 legs, below the 7 fixed legs, so it is
        // held at code 0 with its end flag set. Checked alone here.
        move(1'b0);
        for (int k = 0; k < 11; k++) move(1'b0);
        if (code[0] != 5'd0 || !at_end[0]) begin
            $display("FAIL low level under a falling active level: code %0d end %0b", code[0], at_end[0]);
            failures++;
        end
        // and back up to 24: 7 x 31/31 = 7 -> code 0, end flag clear
        for (int k = 0; k < 12; k++) move(1'b1);
        if (code[0] != 5'd0 || at_end[0]) begin
            $display("FAIL low level back at its calibration: code %0d end %0b", code[0], at_end[0]);
            failures++;
        end

        if (failures == 0) begin
            $display("rescale: pass");
        end else begin
            $display("rescale: %0d failures", failures);
            $fatal(1);
        end
        $finish;
    end

endmodule
