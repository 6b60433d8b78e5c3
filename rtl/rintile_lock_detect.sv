// Lock detector on late and the divider edges of the last 16 ref_clk cycles.
module rintile_lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       closed,        // pump closed, all history cleared while low
    input  logic       late,          // synchronised
    input  logic [5:0] edges,
    input  logic [3:0] late_limit,
    input  logic [1:0] tolerance,
    output logic       lock,
    output logic       lock_next,
    output logic       in_window      // 15 to 17 edges in the last 16 cycles, whatever the tolerance
);

    logic [63:0] edge_history;        // 16 counts of 4 bits, newest in the low bits
    logic [15:0] late_history;
    logic [7:0]  window;              // edges in the last 16 cycles
    logic [4:0]  late_count;          // late cycles in the last 16
    logic [4:0]  quiet;               // consecutive cycles with late low and the count in range, held at 16
    logic [3:0]  clipped;
    logic        in_range;

    assign clipped  = (edges > 6'd15) ? 4'd15 : edges[3:0];
    assign in_range  = (window >= 8'd16 - {6'd0, tolerance}) && (window <= 8'd16 + {6'd0, tolerance});
    assign in_window = closed && window >= 8'd15 && window <= 8'd17;

    // LOCK DECISION
    always_comb begin
        if (!closed) begin
            lock_next = 1'b0;
        end else if (!lock) begin
            lock_next = (quiet == 5'd16) && in_range;
        end else begin
            lock_next = (late_count < {1'b0, late_limit}) && in_range;
        end
    end

    // HISTORY
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edge_history <= '0;
            late_history <= '0;
            window       <= '0;
            late_count   <= '0;
            quiet        <= '0;
            lock         <= 1'b0;
        end else if (!closed) begin
            edge_history <= '0;
            late_history <= '0;
            window       <= '0;
            late_count   <= '0;
            quiet        <= '0;
            lock         <= 1'b0;
        end else begin
            edge_history <= {edge_history[59:0], clipped};
            late_history <= {late_history[14:0], late};
            window       <= window + {4'd0, clipped} - {4'd0, edge_history[63:60]};
            late_count   <= late_count + {4'd0, late} - {4'd0, late_history[15]};
            if (late || !in_range) begin
                quiet <= '0;
            end else if (quiet != 5'd16) begin
                quiet <= quiet + 5'd1;
            end
            lock <= lock_next;
        end
    end

endmodule
