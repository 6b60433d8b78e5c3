// Divider edges seen in each ref_clk cycle, taken from the synchronised Gray count.
module rintile_edge_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] gray,
    output logic [5:0] edges      // edges since the previous ref_clk cycle
);

    logic [5:0] gray_sync;
    logic [5:0] binary;
    logic [5:0] previous;

    rintile_sync #(.WIDTH(6)) gray_synchroniser (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (gray),
        .q     (gray_sync)
    );

    always_comb begin
        for (int i = 0; i < 6; i++) begin
            binary[i] = ^(gray_sync >> i);
        end
    end

    // The difference wraps at 64, which is safe because at most 9 edges arrive in a cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous <= '0;
            edges    <= '0;
        end else begin
            previous <= binary;
            edges    <= binary - previous;
        end
    end

endmodule
