// Base-2 logarithm of a ring leg count, from a table built at elaboration.
module rintile_leg_log (
    input  logic [5:0]  legs,          // 6 to 39 half-unit legs
    output logic [14:0] value          // log2(legs), 3.12 fixed point, 0 outside 6 to 39
);

    import rintile_fixed_pkg::log2_fixed;

    logic [14:0] table_ [64];

    for (genvar k = 0; k < 64; k++) begin : g_entry
        localparam logic [14:0] Entry = (k < 6 || k > 39) ? 15'd0 : log2_fixed(real'(k));
        assign table_[k] = Entry;
    end

    assign value = table_[legs];

endmodule
