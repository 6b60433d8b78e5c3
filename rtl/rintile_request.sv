// Level and standby requests, synchronised and accepted after two equal samples.
module rintile_request (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] level_req,
    input  logic       standby_req,
    output logic [2:0] level,
    output logic       standby
);

    logic [3:0] sample;
    logic [3:0] previous;

    rintile_sync #(.WIDTH(4)) request_synchroniser (
        .clk   (clk),
        .rst_n (rst_n),
        .d     ({standby_req, level_req}),
        .q     (sample)
    );

    // Level 7 is ignored and the level in hand is kept
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous <= '0;
            level    <= '0;
            standby  <= 1'b0;
        end else begin
            previous <= sample;
            if (sample[2:0] == previous[2:0] && sample[2:0] != 3'd7) begin
                level <= sample[2:0];
            end
            if (sample[3] == previous[3]) begin
                standby <= sample[3];
            end
        end
    end

endmodule
