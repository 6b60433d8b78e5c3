// Reset test: counts output bits of rintile_ctrl that are X or Z during and after reset.
module reset_tb;
    timeunit 1ns;
    timeprecision 1ps;

    logic       ref_clk = 1'b0;
    logic       rst_n;
    logic       fb_clk = 1'b0;
    logic       late = 1'b0;
    logic       vhi = 1'b0;
    logic       vlo = 1'b0;
    logic [2:0] level_req = 3'd3;
    logic       standby_req = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;
    logic [7:0] reg_rdata;
    logic       lock;
    logic       ready;
    logic       cal_err;
    logic [4:0] band;
    logic [3:0] ndiv;
    logic       ring_en;
    logic       div_sync;
    logic       cp_en;
    logic       preset;
    logic       clk_en;

    rintile_ctrl dut (.*);

    // CLOCKS
    // fb_clk runs from the start at a rate unrelated to the reference, as a ring left running would.
    always #10.0 ref_clk = ~ref_clk;
    always #3.7 fb_clk = ~fb_clk;

    // COUNTING
    int unknown_total = 0;

    function automatic int unknown_bits(input logic [63:0] value, input int width);
        int count = 0;
        for (int i = 0; i < width; i++) begin
            if ($isunknown(value[i])) begin
                count++;
            end
        end
        return count;
    endfunction

    // Every register address is read, since reg_rdata depends on reg_addr
    task automatic sample(input string label);
        int count;
        count = unknown_bits({lock, ready, cal_err, band, ndiv, ring_en, div_sync, cp_en, preset, clk_en}, 17);
        for (int address = 0; address < 16; address++) begin
            @(negedge ref_clk);
            reg_addr = 4'(address);
            #1;
            count += unknown_bits({56'd0, reg_rdata}, 8);
        end
        $display("sample %s: %0d unknown bits of 145", label, count);
        unknown_total += count;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    // SEQUENCE
    initial begin
        #1 rst_n = 1'b0;
        cycles(5);
        sample("during the first reset");

        @(negedge ref_clk) rst_n = 1'b1;
        cycles(5);
        sample("after the first release");

        // well into the band search, with the ring running
        cycles(1200);
        @(negedge ref_clk);
        #3 rst_n = 1'b0;
        cycles(5);
        sample("during a reset mid-run");

        @(negedge ref_clk) rst_n = 1'b1;
        cycles(5);
        sample("after the second release");

        $display("unknown_outputs = %0d", unknown_total);
        $display("reset test finished");
        $finish;
    end
endmodule
