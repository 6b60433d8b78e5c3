// Six-bit Gray count of divider edges in the fb_clk domain.
module rintile_gray_counter (
    input  logic       fb_clk,
    input  logic       rst_n,
    output logic [5:0] gray
);

    logic [5:0] count;
    logic [5:0] count_next;

    assign count_next = count + 6'd1;

    // Gray output straight from a register, so only one bit moves per edge
    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count_next;
            gray  <= count_next ^ (count_next >> 1);
        end
    end

endmodule
