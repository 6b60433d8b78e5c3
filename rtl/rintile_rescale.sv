// Leg count of another level scaled by the ratio of one move of the active level.
module rintile_rescale (
    input  logic [14:0] log_legs,      // log2(n + c), 3.12 fixed point
    input  logic [4:0]  active,        // active level's code before the move
    input  logic        up,
    output logic [14:0] log_legs_new,
    output logic [4:0]  code_new,      // the leg count rounded, less n, held to 0 to 31
    output logic        clamped        // code_new is held at an end
);

    import rintile_fixed_pkg::log2_fixed;

    // A move from b to b' multiplies every leg count by (n + b')/(n + b), which in the log
    // domain adds log2(n + b') - log2(n + b) from one table. The steps of a run of moves
    // telescope, so a level holds log2(n + c) plus the log of the cumulative ratio to within
    // the rounding of three table entries.
    localparam int FixedLegs = 7;

    // step_up[k] = log2(k + 1) - log2(k), both terms rounded by log2_fixed as in rintile_leg_log,
    // so that a move and its return cancel exactly
    logic [14:0] step_up [64];

    for (genvar k = 0; k < 64; k++) begin : g_step
        localparam logic [14:0] Entry = (k < 6 || k > 38) ? 15'd0
                                      : log2_fixed(real'(k + 1)) - log2_fixed(real'(k));
        assign step_up[k] = Entry;
    end

    logic [5:0]  legs;
    logic [14:0] step;
    logic [16:0] sum;

    assign legs = 6'(FixedLegs) + {1'b0, active};
    assign step = up ? step_up[legs] : step_up[legs - 6'd1];

    // Held at 0 and at the top of the range, far outside any leg count the ring can hold
    assign sum          = up ? {2'b00, log_legs} + {2'b00, step} : {2'b00, log_legs} - {2'b00, step};
    assign log_legs_new = sum[16] ? '0 : (sum[15] ? '1 : sum[14:0]);

    // ROUNDED CODE
    // The count rounds to n + c where log2(n + c - 0.5) <= x < log2(n + c + 0.5).
    logic [14:0] threshold [33];       // log2(n + c + 0.5) for c = -1 to 31
    logic [4:0]  count;

    for (genvar c = 0; c < 33; c++) begin : g_threshold
        localparam logic [14:0] Entry = log2_fixed(real'(FixedLegs + c) - 0.5);
        assign threshold[c] = Entry;
    end

    always_comb begin
        count = '0;
        for (int c = 1; c < 32; c++) begin
            if (log_legs_new >= threshold[c]) begin
                count = count + 5'd1;
            end
        end
    end

    assign code_new = count;
    assign clamped  = log_legs_new < threshold[0] || log_legs_new >= threshold[32];

endmodule
