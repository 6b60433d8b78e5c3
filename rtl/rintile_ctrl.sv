// Controller of the rintile clock generator, in the ref_clk domain.
module rintile_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic       late,
    input  logic       vhi,
    input  logic       vlo,
    input  logic [2:0] level_req,
    input  logic       standby_req,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       lock,
    output logic       ready,
    output logic       cal_err,
    output logic [4:0] band,
    output logic [3:0] ndiv,
    output logic       ring_en,
    output logic       div_sync,
    output logic       cp_en,
    output logic       preset,
    output logic       clk_en
);

    logic        rst_sync_n;
    logic [5:0]  gray;
    logic [5:0]  edges;
    logic        late_sync;
    logic        vhi_sync;
    logic        vlo_sync;
    logic [2:0]  req_level;
    logic        req_standby;
    logic        recal;
    logic        sw_standby;
    logic [3:0]  late_limit;
    logic [1:0]  tolerance;
    logic        lock_held;
    logic        lock_next;
    logic        in_window;
    logic        ring_on;
    logic        pump_close;
    logic        searching;
    logic        running;
    logic        parked;
    logic        idle;
    logic [2:0]  active_level;
    logic [34:0] codes;
    logic [6:0]  valid;
    logic [6:0]  ends;

    // RESET AND SYNCHRONISERS
    rintile_reset_sync reset_sync (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    rintile_sync #(.WIDTH(3)) flag_sync (
        .clk   (ref_clk),
        .rst_n (rst_sync_n),
        .d     ({late, vhi, vlo}),
        .q     ({late_sync, vhi_sync, vlo_sync})
    );

    rintile_request request (
        .clk         (ref_clk),
        .rst_n       (rst_sync_n),
        .level_req   (level_req),
        .standby_req (standby_req),
        .level       (req_level),
        .standby     (req_standby)
    );

    // DIVIDER EDGES
    rintile_gray_counter gray_counter (
        .fb_clk (fb_clk),
        .rst_n  (rst_sync_n),
        .gray   (gray)
    );

    rintile_edge_counter edge_counter (
        .clk   (ref_clk),
        .rst_n (rst_sync_n),
        .gray  (gray),
        .edges (edges)
    );

    // LOCK
    rintile_lock_detect lock_detect (
        .clk        (ref_clk),
        .rst_n      (rst_sync_n),
        .closed     (pump_close),
        .late       (late_sync),
        .edges      (edges),
        .late_limit (late_limit),
        .tolerance  (tolerance),
        .lock       (lock_held),
        .lock_next  (lock_next),
        .in_window  (in_window)
    );

    // SEQUENCER
    rintile_seq seq (
        .clk          (ref_clk),
        .rst_n        (rst_sync_n),
        .edges        (edges),
        .lock         (lock_held),
        .lock_next    (lock_next),
        .in_window    (in_window),
        .vhi          (vhi_sync),
        .vlo          (vlo_sync),
        .req_level    (req_level),
        .standby      (req_standby | sw_standby),
        .recal        (recal),
        .band         (band),
        .ndiv         (ndiv),
        .ring_on      (ring_on),
        .pump_close   (pump_close),
        .preset       (preset),
        .clk_en       (clk_en),
        .ready        (ready),
        .cal_err      (cal_err),
        .searching    (searching),
        .running      (running),
        .parked       (parked),
        .idle         (idle),
        .active_level (active_level),
        .codes        (codes),
        .valid        (valid),
        .ends         (ends)
    );

    // The pump closes on the falling edge, half a cycle after the retimed ring start
    always_ff @(negedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            cp_en <= 1'b0;
        end else begin
            cp_en <= pump_close;
        end
    end

    assign ring_en  = ring_on;
    assign div_sync = ring_on;
    // Lock is shown only for the level in force, never during the lock trials of a calibration
    assign lock     = lock_held & running;

    // REGISTERS
    logic refused;

    assign refused = ready && !valid[req_level];

    rintile_regs regs (
        .clk        (ref_clk),
        .rst_n      (rst_sync_n),
        .addr       (reg_addr),
        .wdata      (reg_wdata),
        .we         (reg_we),
        .rdata      (reg_rdata),
        .status     ({refused, vlo_sync, vhi_sync, searching, parked, cal_err, ready, lock}),
        .level      ({1'b0, req_level, idle, active_level}),
        .codes      (codes),
        .valid      (valid),
        .ends       (ends),
        .recal      (recal),
        .sw_standby (sw_standby),
        .late_limit (late_limit),
        .tolerance  (tolerance)
    );

endmodule
