// Byte-wide register block in the ref_clk domain.
module rintile_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0]  wdata,          // bits 7..6 are never stored
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic        we,
    output logic [7:0]  rdata,
    input  logic [7:0]  status,
    input  logic [7:0]  level,
    input  logic [34:0] codes,
    input  logic [6:0]  valid,
    input  logic [6:0]  ends,
    output logic        recal,          // one cycle after a write of 1 to CONTROL bit 0
    output logic        sw_standby,
    output logic [3:0]  late_limit,
    output logic [1:0]  tolerance
);

    localparam logic [3:0] CONTROL = 4'h0;
    localparam logic [3:0] STATUS  = 4'h1;
    localparam logic [3:0] LEVEL   = 4'h2;
    localparam logic [3:0] LOCKCFG = 4'h3;
    localparam logic [3:0] ENDS    = 4'h4;

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            recal      <= 1'b0;
            sw_standby <= 1'b0;
            late_limit <= 4'd4;
            tolerance  <= 2'd1;
        end else begin
            recal <= we && addr == CONTROL && wdata[0];
            if (we && addr == CONTROL) begin
                sw_standby <= wdata[1];
            end
            // A late limit of 0 would drop lock on every cycle, so it is stored as 1
            if (we && addr == LOCKCFG) begin
                late_limit <= (wdata[3:0] == 4'd0) ? 4'd1 : wdata[3:0];
                tolerance  <= wdata[5:4];
            end
        end
    end

    // READS
    logic       table_read;
    logic [2:0] entry;

    assign table_read = addr[3];
    assign entry      = addr[2:0];

    always_comb begin
        rdata = '0;
        if (table_read) begin
            if (entry != 3'd7) begin
                rdata = {valid[entry], 2'd0, codes[5 * entry +: 5]};
            end
        end else begin
            case (addr)
                CONTROL: rdata = {6'd0, sw_standby, 1'b0};
                STATUS:  rdata = status;
                LEVEL:   rdata = level;
                LOCKCFG: rdata = {2'd0, tolerance, late_limit};
                ENDS:    rdata = {1'b0, ends};
                default: rdata = '0;
            endcase
        end
    end

endmodule
