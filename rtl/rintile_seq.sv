// Sequencer for calibration, restarts, standby and band tracking.
module rintile_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  edges,
    input  logic        lock,
    input  logic        lock_next,
    input  logic        in_window,      // edges of the last 16 cycles number 15 to 17
    input  logic        vhi,
    input  logic        vlo,
    input  logic [2:0]  req_level,
    input  logic        standby,
    input  logic        recal,
    output logic [4:0]  band,
    output logic [3:0]  ndiv,
    output logic        ring_on,
    output logic        pump_close,     // cp_en one half cycle early
    output logic        preset,
    output logic        clk_en,
    output logic        ready,
    output logic        cal_err,
    output logic        searching,
    output logic        running,        // level in force closed, no sequence under way
    output logic        parked,
    output logic        idle,
    output logic [2:0]  active_level,
    output logic [34:0] codes,          // band code of level L in bits 5L+4..5L
    output logic [6:0]  valid,
    output logic [6:0]  ends            // level held at band 0 or 31 by band tracking
);

    localparam logic [8:0]  BIAS_CYCLES   = 9'd500;
    localparam logic [8:0]  PRESET_CYCLES = 9'd256;
    localparam logic [8:0]  SETTLE_CYCLES = 9'd7;
    localparam logic [8:0]  COUNT_CYCLES  = 9'd64;
    localparam logic [8:0]  LOCK_CYCLES   = 9'd400;
    localparam logic [8:0]  MOVE_CYCLES   = 9'd64;
    localparam logic [11:0] TARGET        = 12'd64;
    localparam logic [5:0]  FIXED_LEGS    = 6'd7;
    localparam int          STEER_OCTAVE  = 62;     // up-pump cycles per octave of the level's frequency

    typedef enum logic [4:0] {
        S_BIAS, S_SEARCH_PRESET, S_SETTLE, S_COUNT, S_DECIDE,
        S_STOP, S_MOVE, S_RESCALE, S_STEER, S_APPLY, S_PRESET, S_START, S_CLOSE,
        S_CHECK, S_SELECT, S_RUN, S_PARK, S_IDLE
    } state_t;

    typedef enum logic [1:0] {A_RESTART, A_SEARCH, A_PARK, A_IDLE} action_t;

    typedef enum logic [1:0] {P_LOW, P_HIGH, P_BINARY} phase_t;

    state_t      state;
    action_t     action;
    phase_t      phase;
    logic [8:0]  timer;
    logic [1:0]  step;
    logic        cal_all;          // searching every level, not one
    logic        checking;         // lock trial after a search
    logic        retried;          // neighbouring band already tried
    logic        need_preset;      // vctrl may sit at a rail
    logic [2:0]  cal_level;
    logic [2:0]  target_level;
    logic [6:0]  slow;             // searched band ran below target at vmid
    logic [11:0] count;
    logic [4:0]  low_band;
    logic [4:0]  high_band;
    logic [11:0] low_error;
    logic [11:0] high_error;
    logic        recal_pending;
    logic        pending_up;
    logic        pending_down;
    logic        move_up;
    logic        move_down;
    logic        moved;
    logic [4:0]  move_from;
    logic [2:0]  index;
    logic [8:0]  lost;             // cycles since lock was lost, held at MOVE_CYCLES
    logic        held;             // lock seen since the last restart
    logic [14:0] legs [7];         // log2(n + code) of each level, 3.12 fixed point, moved by every move
    logic [3:0]  steer;            // cycles left with the pump pushing vctrl up during a stop

    function automatic logic can_step(input logic [4:0] code, input logic up);
        return up ? code != 5'd31 : code != 5'd0;
    endfunction

    // TABLE ACCESS
    logic [4:0] active_code;
    logic [4:0] target_code;
    logic [4:0] cal_code;
    logic [4:0]  rescaled;
    logic [14:0] rescaled_legs;
    logic        rescaled_clamped;
    logic [4:0]  new_code;
    logic [14:0] new_log;

    assign active_code = codes[5 * active_level +: 5];
    assign target_code = codes[5 * target_level +: 5];
    assign cal_code    = codes[5 * cal_level +: 5];

    rintile_rescale rescale (
        .log_legs     (legs[index]),
        .active       (move_from),
        .up           (move_up),
        .log_legs_new (rescaled_legs),
        .code_new     (rescaled),
        .clamped      (rescaled_clamped)
    );

    // BAND MOVE
    logic       flag_up;
    logic       toward_top;
    logic       can_move;
    logic [4:0] moved_code;

    assign flag_up    = vhi | vlo | pending_up | pending_down;
    assign toward_top = vhi | (!vlo & pending_up);
    assign can_move   = can_step(active_code, toward_top);
    assign moved_code = move_up ? active_code + 5'd1 : active_code - 5'd1;

    // A level change takes a pending move with it. A lost lock with a flag up moves the band once,
    // when the count leaves its window or lock has stayed away for MOVE_CYCLES.
    logic change_level;
    logic flag_move;

    assign change_level = req_level != active_level && valid[req_level];
    assign flag_move    = held && !lock && !moved && flag_up && (!in_window || lost == MOVE_CYCLES);

    // STEERING
    // A move down leaves the level to be started slow on the kept vctrl by the ratio of its leg
    // counts before and after the rescale. With the ring stopped the detector pumps up from each
    // reference edge, so k cycles of cp_en give k - 0.5 cycles of up current, sized to most of that
    // ratio at the Kvco, pump current and filter of the tt plant. Nothing pumps down with the ring
    // stopped, so a move up is left to the loop.
    logic [4:0]  steer_from;
    logic [4:0]  steer_to;
    logic [14:0] steer_from_log;
    logic [9:0]  steer_whole;
    logic [3:0]  steer_cycles;

    assign steer_from = target_level == active_level ? move_from : target_code;
    assign steer_to   = target_level == active_level ? target_code : rescaled;

    rintile_leg_log steer_leg_log (
        .legs  (FIXED_LEGS + {1'b0, steer_from}),
        .value (steer_from_log)
    );

    assign steer_whole  = 10'((22'(STEER_OCTAVE) * 22'(steer_from_log - new_log)) >> 12);
    assign steer_cycles = steer_whole > 10'd14 ? 4'd15 : steer_whole[3:0] + 4'd1;

    // LEVEL SELECTION
    // Highest valid level at or below the request, so the clock never runs faster than asked.
    logic       select_found;
    logic [2:0] select_level;

    always_comb begin
        select_found = 1'b0;
        select_level = '0;
        for (int level = 0; level < 7; level++) begin
            if (valid[level] && 3'(level) <= req_level) begin
                select_found = 1'b1;
                select_level = 3'(level);
            end
        end
    end

    // SEARCH STEP
    logic [4:0]  next_low;
    logic [4:0]  next_high;
    logic [11:0] next_low_error;
    logic [11:0] next_high_error;
    logic [4:0]  middle;
    logic        search_done;
    logic [4:0]  best;
    logic        best_slow;

    always_comb begin
        next_low        = low_band;
        next_high       = high_band;
        next_low_error  = low_error;
        next_high_error = high_error;
        if (count < TARGET) begin
            next_low       = band;
            next_low_error = TARGET - count;
        end else begin
            next_high       = band;
            next_high_error = count - TARGET;
        end

        search_done = 1'b0;
        best        = band;
        best_slow   = count < TARGET;
        case (phase)
            P_LOW: begin
                search_done = count >= TARGET;
            end
            P_HIGH: begin
                search_done = count <= TARGET;
            end
            default: begin
                if (count == TARGET) begin
                    search_done = 1'b1;
                end else if (next_high - next_low <= 5'd1) begin
                    search_done = 1'b1;
                    best_slow   = next_low_error <= next_high_error;
                    best        = best_slow ? next_low : next_high;
                end
            end
        endcase
    end

    assign middle = 5'(({1'b0, next_low} + {1'b0, next_high}) >> 1);

    // NEIGHBOUR AFTER A FAILED LOCK TRIAL
    logic       toward_up;
    logic       neighbour_ok;
    logic [4:0] neighbour;

    assign toward_up    = vhi | (!vlo & slow[cal_level]);
    assign neighbour_ok = can_step(cal_code, toward_up);
    assign neighbour    = toward_up ? cal_code + 5'd1 : cal_code - 5'd1;

    // LEG COUNT OF A NEW CODE
    // A code is written by a search, a lock trial's retry or a move, each in its own state.
    always_comb begin
        case (state)
            S_DECIDE: new_code = best;
            S_CHECK:  new_code = neighbour;
            S_RESCALE: new_code = steer_to;
            default:  new_code = moved_code;
        endcase
    end

    rintile_leg_log new_leg_log (
        .legs  (FIXED_LEGS + {1'b0, new_code}),
        .value (new_log)
    );

    // STATUS
    assign searching = checking || state == S_SEARCH_PRESET || state == S_SETTLE
                       || state == S_COUNT || state == S_DECIDE;
    assign running   = state == S_RUN;
    assign parked    = state == S_PARK;
    assign idle      = state == S_IDLE;

    // SEQUENCER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= S_BIAS;
            action        <= A_RESTART;
            phase         <= P_LOW;
            timer         <= BIAS_CYCLES - 9'd1;
            step          <= '0;
            cal_all       <= 1'b1;
            checking      <= 1'b0;
            retried       <= 1'b0;
            need_preset   <= 1'b0;
            cal_level     <= '0;
            target_level  <= '0;
            slow          <= '0;
            count         <= '0;
            low_band      <= '0;
            high_band     <= '0;
            low_error     <= '0;
            high_error    <= '0;
            recal_pending <= 1'b0;
            pending_up    <= 1'b0;
            pending_down  <= 1'b0;
            move_up       <= 1'b0;
            move_down     <= 1'b0;
            moved         <= 1'b0;
            move_from     <= '0;
            index         <= '0;
            lost          <= '0;
            held          <= 1'b0;
            steer         <= '0;
            for (int level = 0; level < 7; level++) begin
                legs[level] <= '0;
            end
            ends          <= '0;
            band          <= '0;
            ndiv          <= 4'd6;
            ring_on       <= 1'b0;
            pump_close    <= 1'b0;
            preset        <= 1'b1;
            clk_en        <= 1'b0;
            ready         <= 1'b0;
            cal_err       <= 1'b0;
            active_level  <= '0;
            codes         <= '0;
            valid         <= '0;
        end else begin
            if (recal) begin
                recal_pending <= 1'b1;
            end

            if (steer != '0) begin
                steer <= steer - 4'd1;
                if (steer == 4'd1) begin
                    pump_close <= 1'b0;
                end
            end

            // RECALIBRATION
            // Taken from the level in force, standby or no level, never during a sequence.
            if (recal_pending && (state == S_RUN || state == S_PARK || state == S_IDLE)) begin
                recal_pending <= 1'b0;
                cal_all       <= 1'b1;
                cal_level     <= '0;
                valid         <= '0;
                ends          <= '0;
                ready         <= 1'b0;
                cal_err       <= 1'b0;
                pending_up    <= 1'b0;
                pending_down  <= 1'b0;
                need_preset   <= 1'b0;
                clk_en        <= 1'b0;
                action        <= A_SEARCH;
                step          <= '0;
                state         <= S_STOP;
            end else case (state)
                // BIAS SETTLING
                S_BIAS: begin
                    if (timer == '0) begin
                        ring_on <= 1'b1;
                        phase   <= P_LOW;
                        timer   <= SETTLE_CYCLES - 9'd1;
                        state   <= S_SETTLE;
                    end else begin
                        timer <= timer - 9'd1;
                    end
                end

                // BAND SEARCH
                S_SEARCH_PRESET: begin
                    if (timer == '0) begin
                        timer <= SETTLE_CYCLES - 9'd1;
                        state <= S_SETTLE;
                    end else begin
                        timer <= timer - 9'd1;
                    end
                end

                // The count lags the ring by three cycles of synchroniser, so the
                // window opens four cycles after a band or ndiv change.
                S_SETTLE: begin
                    count <= '0;
                    if (timer == '0) begin
                        timer <= COUNT_CYCLES - 9'd1;
                        state <= S_COUNT;
                    end else begin
                        timer <= timer - 9'd1;
                    end
                end

                S_COUNT: begin
                    count <= count + {6'd0, edges};
                    if (timer == '0) begin
                        state <= S_DECIDE;
                    end else begin
                        timer <= timer - 9'd1;
                    end
                end

                S_DECIDE: begin
                    timer <= SETTLE_CYCLES - 9'd1;
                    if (!search_done) begin
                        low_band   <= next_low;
                        high_band  <= next_high;
                        low_error  <= next_low_error;
                        high_error <= next_high_error;
                        if (phase == P_LOW) begin
                            band  <= 5'd31;
                            phase <= P_HIGH;
                        end else begin
                            band  <= middle;
                            phase <= P_BINARY;
                        end
                        state <= S_SETTLE;
                    end else begin
                        codes[5 * cal_level +: 5] <= best;
                        legs[cal_level]           <= new_log;
                        ends[cal_level]           <= 1'b0;
                        slow[cal_level]           <= best_slow;
                        phase                     <= P_LOW;
                        if (cal_all && cal_level != 3'd6) begin
                            cal_level <= cal_level + 3'd1;
                            ndiv      <= ndiv + 4'd1;
                            band      <= '0;
                            state     <= S_SETTLE;
                        end else begin
                            if (cal_all) begin
                                cal_level    <= '0;
                                target_level <= '0;
                            end else begin
                                target_level <= cal_level;
                            end
                            checking    <= 1'b1;
                            retried     <= 1'b0;
                            need_preset <= 1'b0;
                            action      <= A_RESTART;
                            step        <= '0;
                            state       <= S_STOP;
                        end
                    end
                end

                // STOP SEQUENCE
                S_STOP: begin
                    clk_en <= 1'b0;
                    step   <= step + 2'd1;
                    case (step)
                        2'd0: pump_close <= 1'b0;
                        2'd1: ring_on <= 1'b0;
                        default: begin
                            case (action)
                                A_RESTART: begin
                                    if (move_up | move_down) begin
                                        state <= S_MOVE;
                                    end else begin
                                        state <= S_APPLY;
                                    end
                                end
                                A_PARK:    state <= S_PARK;
                                A_IDLE:    state <= S_IDLE;
                                default: begin
                                    ndiv    <= 4'd6 + {1'b0, cal_level};
                                    band    <= '0;
                                    preset  <= 1'b1;
                                    ring_on <= 1'b1;
                                    phase   <= P_LOW;
                                    timer   <= PRESET_CYCLES - 9'd1;
                                    state   <= S_SEARCH_PRESET;
                                end
                            endcase
                        end
                    endcase
                end

                // BAND MOVE AND RESCALE
                // The active level moves one code. Every other valid level's leg count is scaled
                // by the move's ratio (n + b')/(n + b), held as a logarithm, and rounded again, so
                // each holds its calibrated count times the cumulative ratio since its own search.
                S_MOVE: begin
                    moved <= target_level == active_level;
                    if (can_step(active_code, move_up)) begin
                        move_from                    <= active_code;
                        codes[5 * active_level +: 5] <= moved_code;
                        legs[active_level]           <= new_log;
                        ends[active_level]           <= 1'b0;
                        index                        <= target_level;
                        timer                        <= 9'd6;
                        state                        <= S_RESCALE;
                    end else begin
                        ends[active_level] <= 1'b1;
                        state              <= S_APPLY;
                    end
                end

                // The walk starts at the level to be started, so the pump can be steered from the
                // first cycle.
                S_RESCALE: begin
                    if (index != active_level && valid[index]) begin
                        codes[5 * index +: 5] <= rescaled;
                        legs[index]           <= rescaled_legs;
                        ends[index]           <= rescaled_clamped;
                    end
                    if (index == target_level && move_down && steer_to < steer_from) begin
                        pump_close <= 1'b1;
                        steer      <= steer_cycles;
                    end
                    index <= index == 3'd6 ? '0 : index + 3'd1;
                    if (timer != '0) begin
                        timer <= timer - 9'd1;
                    end else if (steer > 4'd1) begin
                        state <= S_STEER;
                    end else begin
                        state <= S_APPLY;
                    end
                end

                S_STEER: begin
                    if (steer <= 4'd1) begin
                        state <= S_APPLY;
                    end
                end

                // RESTART
                S_APPLY: begin
                    band         <= target_code;
                    ndiv         <= 4'd6 + {1'b0, target_level};
                    active_level <= target_level;
                    move_up      <= 1'b0;
                    move_down    <= 1'b0;
                    preset       <= need_preset;
                    timer        <= PRESET_CYCLES - 9'd1;
                    if (need_preset) begin
                        state <= S_PRESET;
                    end else begin
                        state <= S_START;
                    end
                end

                S_PRESET: begin
                    if (timer == '0) begin
                        preset      <= 1'b0;
                        need_preset <= 1'b0;
                        state       <= S_START;
                    end else begin
                        timer <= timer - 9'd1;
                    end
                end

                // ring_en and div_sync are retimed on the next rising edge, so the pump
                // closes one cycle later and cp_en follows on the falling edge after that.
                S_START: begin
                    ring_on <= 1'b1;
                    state   <= S_CLOSE;
                end

                S_CLOSE: begin
                    pump_close <= 1'b1;
                    timer      <= LOCK_CYCLES - 9'd1;
                    lost       <= '0;
                    held       <= 1'b0;
                    if (checking) begin
                        state <= S_CHECK;
                    end else begin
                        state <= S_RUN;
                    end
                end

                // LOCK TRIAL AFTER A SEARCH
                S_CHECK: begin
                    if (lock || timer == '0) begin
                        if (!lock && !retried && neighbour_ok) begin
                            codes[5 * cal_level +: 5] <= neighbour;
                            legs[cal_level]           <= new_log;
                            retried                   <= 1'b1;
                            need_preset               <= 1'b1;
                            target_level              <= cal_level;
                            action                    <= A_RESTART;
                            step                      <= '0;
                            state                     <= S_STOP;
                        end else begin
                            valid[cal_level] <= lock;
                            retried          <= 1'b0;
                            if (!lock) begin
                                cal_err     <= 1'b1;
                                need_preset <= 1'b1;
                            end
                            if (cal_all && cal_level != 3'd6) begin
                                cal_level    <= cal_level + 3'd1;
                                target_level <= cal_level + 3'd1;
                                action       <= A_RESTART;
                                step         <= '0;
                                state        <= S_STOP;
                            end else begin
                                cal_all  <= 1'b0;
                                checking <= 1'b0;
                                state    <= S_SELECT;
                            end
                        end
                    end else begin
                        timer <= timer - 9'd1;
                    end
                end

                // LEVEL IN FORCE AFTER CALIBRATION
                // ready rises with the choice of level, on the same edge as lock when the last
                // trial's level stays in force. Raised a cycle earlier, it lets a request made on
                // ready meet a fresh lock and clk_en of the trial's level.
                S_SELECT: begin
                    ready <= 1'b1;
                    timer <= LOCK_CYCLES - 9'd1;
                    if (!select_found) begin
                        action <= A_IDLE;
                        step   <= '0;
                        state  <= S_STOP;
                    end else if (select_level == active_level && lock) begin
                        clk_en <= in_window;
                        state  <= S_RUN;
                    end else begin
                        target_level <= select_level;
                        action       <= A_RESTART;
                        step         <= '0;
                        state        <= S_STOP;
                    end
                end

                // RUNNING
                // clk_en rises with lock and then stays high while the count stays in its
                // window, so a phase excursion that drops lock does not stop the clock.
                S_RUN: begin
                    if (clk_en) begin
                        clk_en <= in_window;
                    end else begin
                        clk_en <= lock_next && !lock && in_window;
                    end
                    if (lock) begin
                        pending_up   <= vhi;
                        pending_down <= vlo;
                        moved        <= 1'b0;
                        held         <= 1'b1;
                        lost         <= '0;
                        timer        <= LOCK_CYCLES - 9'd1;
                    end else begin
                        if (timer != '0) begin
                            timer <= timer - 9'd1;
                        end
                        if (lost != MOVE_CYCLES) begin
                            lost <= lost + 9'd1;
                        end
                    end

                    if (standby) begin
                        clk_en <= 1'b0;
                        action <= A_PARK;
                        step   <= '0;
                        state  <= S_STOP;
                    end else if (change_level || (flag_move && can_move)) begin
                        target_level <= change_level ? req_level : active_level;
                        move_up      <= change_level ? pending_up : toward_top;
                        move_down    <= change_level ? pending_down : !toward_top;
                        pending_up   <= 1'b0;
                        pending_down <= 1'b0;
                        clk_en       <= 1'b0;
                        action       <= A_RESTART;
                        step         <= '0;
                        state        <= S_STOP;
                    end else if (flag_move) begin
                        // At band 0 or 31 the level is held where it is, and the wait below decides
                        ends[active_level] <= 1'b1;
                        moved              <= 1'b1;
                    end else if (!lock && timer == '0) begin
                        clk_en       <= 1'b0;
                        pending_up   <= 1'b0;
                        pending_down <= 1'b0;
                        cal_level    <= active_level;
                        action       <= A_SEARCH;
                        step         <= '0;
                        state        <= S_STOP;
                    end
                end

                // STANDBY
                // The exit restarts the kept band on the kept vctrl. A move still pending waits for
                // the next level change or lost lock, unless the exit itself changes the level.
                S_PARK: begin
                    if (!standby) begin
                        if (change_level) begin
                            target_level <= req_level;
                            move_up      <= pending_up;
                            move_down    <= pending_down;
                            pending_up   <= 1'b0;
                            pending_down <= 1'b0;
                        end else begin
                            target_level <= active_level;
                        end
                        action <= A_RESTART;
                        step   <= '0;
                        state  <= S_STOP;
                    end
                end

                // NO LEVEL IN FORCE
                default: begin
                    if (valid[req_level]) begin
                        target_level <= req_level;
                        action       <= A_RESTART;
                        step         <= '0;
                        state        <= S_STOP;
                    end
                end
            endcase
        end
    end

endmodule
