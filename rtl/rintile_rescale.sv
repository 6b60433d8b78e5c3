// New band code of another level after the active level moves by one code.
module rintile_rescale (
    input  logic [4:0] code,
    input  logic [4:0] active,        // active level's code before the move
    input  logic       up,
    output logic [4:0] code_new
);

    // c' = round((n + c)(n + b')/(n + b)) - n, with n the ring's fixed half-unit legs, reduces to a
    // step of round((n + c)/(n + b)), at most 5. Halves round up, which for a move down drops the
    // half step, hence the strict compare there.
    localparam logic [9:0] FixedLegs = 10'd7;

    logic [9:0] twice_legs;
    logic [9:0] active_legs;
    logic [2:0] step;
    logic [5:0] raised;

    assign twice_legs  = 10'd2 * (FixedLegs + {5'd0, code});
    assign active_legs = FixedLegs + {5'd0, active};

    always_comb begin
        step = '0;
        for (int k = 1; k <= 5; k++) begin
            if (up ? (twice_legs >= 10'(2 * k - 1) * active_legs)
                   : (twice_legs >  10'(2 * k - 1) * active_legs)) begin
                step = step + 3'd1;
            end
        end
    end

    assign raised   = {1'b0, code} + {3'd0, step};
    assign code_new = up ? ((raised > 6'd31) ? 5'd31 : raised[4:0])
                         : (({2'd0, step} > code) ? 5'd0 : code - {2'd0, step});

endmodule
