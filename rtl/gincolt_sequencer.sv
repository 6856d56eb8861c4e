`timescale 1ns/1ps

module gincolt_sequencer (
    input  logic        clk_ref,
    input  logic        rst_sync_n,

    input  logic [1:0]  mode,
    input  logic        mode_write,
    input  logic        channel_write,
    input  logic [20:0] channel_word,
    input  logic        integer_channel,
    input  logic        held_channel,
    input  logic        slow_channel,
    input  logic [2:0]  override_band,
    input  logic [1:0]  override_amp,
    input  logic [1:0]  override_cp_trim,
    input  logic [3:0]  override_hold,
    input  logic        override_trim_write,
    input  logic        override_gain_write,

    input  logic        amp_high,
    input  logic        wide,
    input  logic        early,

    output logic        window_start,
    output logic        window_abort,
    input  logic        window_busy,
    input  logic        window_done,
    input  logic [11:0] window_count,
    input  logic [7:0]  window_wide_cycles,
    input  logic        window_high_all,
    input  logic        window_low_all,

    output logic        offset_load,
    output logic [1:0]  offset_load_select,
    output logic        offset_enable,
    input  logic        offset_converged,
    input  logic        offset_at_end,

    output logic        gain_load,
    output logic [1:0]  gain_load_select,
    output logic        gain_enable,
    input  logic        gain_fine,
    input  logic        gain_at_end,

    output logic        scale_start,
    input  logic        scale_done,
    input  logic        scale_overflow,

    output logic [3:0]  state,
    output logic        bias_en,
    output logic        vco_en,
    output logic        cp_en,
    output logic [1:0]  hold,
    output logic [2:0]  band,
    output logic [1:0]  amp,
    output logic [1:0]  cp_trim,
    output logic        loop_closed,
    output logic [1:0]  s_adjust,
    output logic        training,
    output logic        locked,
    output logic        trained,
    output logic        cal_failed,
    output logic        lock_lost,
    output logic [3:0]  restarts,
    input  logic        clear_flags
);

    localparam logic [3:0] OFF        = 4'd0;
    localparam logic [3:0] BIAS       = 4'd1;
    localparam logic [3:0] VCO_START  = 4'd2;
    localparam logic [3:0] TAIL_TRIM  = 4'd3;
    localparam logic [3:0] BAND       = 4'd4;
    localparam logic [3:0] TAIL_AGAIN = 4'd5;
    localparam logic [3:0] VCO_GAIN   = 4'd6;
    localparam logic [3:0] ACQUIRE    = 4'd7;
    localparam logic [3:0] OFFSET     = 4'd8;
    localparam logic [3:0] GAIN       = 4'd9;
    localparam logic [3:0] MOVE       = 4'd10;
    localparam logic [3:0] LOCK       = 4'd11;
    localparam logic [3:0] MANUAL     = 4'd12;

    localparam int BIAS_CYCLES      = 30;
    localparam int VCO_START_CYCLES = 70;
    localparam int TAIL_STEP_CYCLES = 20;
    localparam int SETTLE_CYCLES    = 28;
    localparam int ACQUIRE_WINDOWS  = 6;
    localparam int GAIN_FINE_CYCLES = 256;
    localparam int GAIN_LONGEST     = 1023;
    localparam int MOVE_CYCLES      = 200;
    localparam int ALIGN_CYCLES     = 200;

    localparam logic [1:0] ADJUST_NONE    = 2'd0;
    localparam logic [1:0] ADJUST_LONGER  = 2'd1;
    localparam logic [1:0] ADJUST_SHORTER = 2'd2;

    localparam logic [11:0] CLOSED_COUNT = 12'd1152;

    localparam logic [1:0] HOLD_NONE = 2'd0;
    localparam logic [1:0] HOLD_VLO  = 2'd1;
    localparam logic [1:0] HOLD_VMID = 2'd2;
    localparam logic [1:0] HOLD_VHI  = 2'd3;

    // sources of a loaded trim or gain word
    localparam logic [1:0] LOAD_START    = 2'd0;
    localparam logic [1:0] LOAD_OVERRIDE = 2'd1;
    localparam logic [1:0] LOAD_SCALED   = 2'd2;
    localparam logic [1:0] LOAD_OWN      = 2'd3;

    logic [9:0]  timer;
    logic [1:0]  step;
    logic        counting;
    logic [2:0]  windows;
    logic [2:0]  best_band;
    logic [22:0] best_error;
    logic [11:0] count_low;
    logic [1:0]  trim_rule;
    logic        moved;
    logic        fine_started;
    logic [1:0]  align_phase;
    logic [1:0]  in_window;
    logic [22:0] low_distance;

    // count against 64N in units of 1/1024 count: count*1024 - (18*65536 + F), both
    // differences at once so that the distance needs no negation after the subtraction
    logic [23:0] above_by;
    logic [23:0] below_by;
    logic [22:0] search_distance;
    logic        below_target;

    assign above_by        = {2'b0, window_count, 10'd0} - {3'b0, channel_word};
    assign below_by        = {3'b0, channel_word} - {2'b0, window_count, 10'd0};
    assign below_target    = above_by[23];
    assign search_distance = below_target ? below_by[22:0] : above_by[22:0];

    // the distance is registered, and the search acts one edge after the count is read,
    // to keep the subtraction and the comparison with the nearest count in separate cycles
    logic        counted;
    logic [22:0] distance;
    logic        below;

    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            counted  <= 1'b0;
            distance <= '0;
            below    <= 1'b0;
        end else begin
            // only a count that the search or the gain measurement asked for is taken, so
            // that the window which showed a loss of lock is not read as the first band's
            counted <= window_done && counting;
            if (window_done) begin
                distance <= search_distance;
                below    <= below_target;
            end
        end
    end

    // closed-loop judgement of one count window
    logic signed [12:0] closed_error;
    logic               count_near;
    logic               count_off;
    logic               lock_seen;
    logic               lock_lost_now;

    assign closed_error  = $signed({1'b0, window_count}) - $signed({1'b0, CLOSED_COUNT});
    assign count_near    = (closed_error >= -13'sd1) && (closed_error <= 13'sd1);
    assign count_off     = !count_near;
    assign lock_seen     = count_near && (window_wide_cycles == 8'd0);
    assign lock_lost_now = count_off || (window_wide_cycles >= 8'd8);

    gincolt_pump_trim pump_trim (
        .count_low  (count_low),
        .count_high (window_count),
        .cp_trim    (trim_rule)
    );

    logic running;
    logic monitoring;
    logic restart;
    logic judged;

    assign running    = (state != OFF) && (state != BIAS) && (state != VCO_START) &&
                        (state != TAIL_TRIM) && (state != MANUAL);
    assign monitoring = (state == ACQUIRE) || (state == OFFSET) || (state == GAIN) ||
                        (state == MOVE) || (state == LOCK) || (state == MANUAL);
    assign restart    = window_done && lock_lost_now &&
                        ((state == OFFSET) || (state == GAIN) || (state == MOVE) || (state == LOCK));
    assign judged     = (state == ACQUIRE) || (state == OFFSET) || (state == GAIN) ||
                        (state == MOVE) || (state == LOCK);
    assign trained    = (state == LOCK);

    // count windows run back to back whenever the loop is watched
    always_comb begin
        window_start = 1'b0;
        if (monitoring && !window_busy && !window_done)
            window_start = 1'b1;
        else if (counting && !window_busy && !window_done && !counted && timer == 0)
            window_start = 1'b1;
    end

    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state                <= OFF;
            timer                <= '0;
            step                 <= '0;
            counting             <= 1'b0;
            windows              <= '0;
            best_band            <= '0;
            best_error           <= '1;
            count_low            <= '0;
            moved                <= 1'b0;
            fine_started         <= 1'b0;
            align_phase          <= '0;
            in_window               <= '0;
            s_adjust             <= ADJUST_NONE;
            low_distance         <= '0;
            bias_en              <= 1'b0;
            vco_en               <= 1'b0;
            cp_en                <= 1'b0;
            hold                 <= HOLD_NONE;
            band                 <= 3'd4;
            amp                  <= 2'd3;
            cp_trim              <= 2'd2;
            loop_closed          <= 1'b0;
            training             <= 1'b0;
            locked               <= 1'b0;
            cal_failed           <= 1'b0;
            lock_lost            <= 1'b0;
            restarts             <= '0;
            window_abort         <= 1'b0;
            offset_load          <= 1'b0;
            offset_load_select   <= '0;
            offset_enable        <= 1'b0;
            gain_load            <= 1'b0;
            gain_load_select     <= '0;
            gain_enable          <= 1'b0;
            scale_start          <= 1'b0;
        end else begin
            window_abort         <= 1'b0;
            offset_load          <= 1'b0;
            gain_load            <= 1'b0;
            s_adjust             <= ADJUST_NONE;
            scale_start          <= 1'b0;
            if (timer != 0)
                timer <= timer - 10'd1;
            if (clear_flags)
                lock_lost <= 1'b0;

            // calibration fails when a loop asks past the end of its word
            if ((offset_enable && offset_at_end) || (gain_enable && gain_at_end) ||
                (scale_done && scale_overflow))
                cal_failed <= 1'b1;

            if (mode_write) begin
                // a mode write is a cold start of the sequencer
                window_abort     <= 1'b1;
                counting         <= 1'b0;
                cp_en            <= 1'b0;
                hold             <= HOLD_NONE;
                loop_closed      <= 1'b0;
                training         <= 1'b0;
                locked           <= 1'b0;
                cal_failed       <= 1'b0;
                offset_enable    <= 1'b0;
                gain_enable      <= 1'b0;
                amp              <= 2'd3;
                offset_load        <= 1'b1;
                offset_load_select <= LOAD_START;
                gain_load          <= 1'b1;
                gain_load_select   <= LOAD_START;
                if (mode == 2'd0) begin
                    state   <= OFF;
                    bias_en <= 1'b0;
                    vco_en  <= 1'b0;
                end else begin
                    state   <= BIAS;
                    bias_en <= 1'b1;
                    vco_en  <= 1'b0;
                    timer   <= 10'(BIAS_CYCLES - 1);
                    if (mode == 2'd2) begin
                        offset_load_select <= LOAD_OVERRIDE;
                        gain_load_select   <= LOAD_OVERRIDE;
                    end
                end
            end else if (restart || (channel_write && running)) begin
                // loss of lock or a new channel: search again from the preset
                state         <= BAND;
                step          <= '0;
                band          <= 3'd4;
                best_error    <= '1;
                timer         <= 10'(SETTLE_CYCLES);
                counting      <= 1'b1;
                window_abort  <= 1'b1;
                cp_en         <= 1'b0;
                hold          <= HOLD_VMID;
                loop_closed   <= 1'b0;
                training      <= 1'b0;
                locked        <= 1'b0;
                cal_failed    <= 1'b0;
                offset_enable <= 1'b0;
                gain_enable   <= 1'b0;
                if (restart) begin
                    lock_lost <= 1'b1;
                    if (restarts != 4'hf)
                        restarts <= restarts + 4'd1;
                end
            end else begin
                // locked follows the lock rule from the closing of the loop on, and a loss
                // of lock from state 8 on restarts the search above
                if (window_done && judged && lock_seen)
                    locked <= 1'b1;

                case (state)
                    OFF: ;

                    BIAS: if (timer == 0) begin
                        state  <= VCO_START;
                        vco_en <= 1'b1;
                        amp    <= 2'd3;
                        hold   <= HOLD_VMID;
                        timer  <= 10'(VCO_START_CYCLES - 1);
                    end

                    VCO_START: if (timer == 0) begin
                        if (mode == 2'd2) begin
                            state       <= MANUAL;
                            band        <= override_band;
                            amp         <= override_amp;
                            cp_trim     <= override_cp_trim;
                            hold        <= override_hold[1:0];
                            cp_en       <= (override_hold[1:0] == HOLD_NONE);
                            loop_closed <= (override_hold[1:0] == HOLD_NONE);
                        end else begin
                            state <= TAIL_TRIM;
                            timer <= 10'(TAIL_STEP_CYCLES - 1);
                        end
                    end

                    // tail from full current down, one step each 0.2 us while the swing reads high
                    TAIL_TRIM, TAIL_AGAIN: if (timer == 0) begin
                        if (amp_high && amp != 2'd0) begin
                            amp   <= amp - 2'd1;
                            timer <= 10'(TAIL_STEP_CYCLES - 1);
                        end else if (state == TAIL_TRIM) begin
                            state      <= BAND;
                            step       <= '0;
                            band       <= 3'd4;
                            best_error <= '1;
                            timer      <= 10'(SETTLE_CYCLES);
                            counting   <= 1'b1;
                        end else begin
                            state    <= VCO_GAIN;
                            step     <= '0;
                            hold     <= HOLD_VLO;
                            timer    <= 10'(SETTLE_CYCLES);
                            counting <= 1'b1;
                        end
                    end

                    // three binary steps from band 4, then band 0 when the search ends at band 1
                    BAND: if (counted) begin
                        if (distance < best_error) begin
                            best_error <= distance;
                            best_band  <= band;
                        end
                        timer <= 10'(SETTLE_CYCLES);
                        step  <= step + 2'd1;
                        case (step)
                            2'd0: band <= below ? 3'd6 : 3'd2;
                            2'd1: band <= below ? band + 3'd1 : band - 3'd1;
                            2'd2: if (band == 3'd1) band <= 3'd0;
                            default: ;
                        endcase
                        if (step == 2'd3 || (step == 2'd2 && band != 3'd1)) begin
                            counting <= 1'b0;
                            state    <= TAIL_AGAIN;
                            amp      <= 2'd3;
                            timer    <= 10'(TAIL_STEP_CYCLES - 1);
                            band     <= (distance < best_error) ? band : best_band;
                        end
                    end

                    // counts at vlo and vhi give the gain that sets the pump trim. The loop
                    // closes from whichever preset read nearest the target, with the divider
                    // already on the modulator. While wide reads high, every fourth cycle one
                    // divider cycle is lengthened (fb early) or shortened (fb late) by a VCO
                    // cycle, so that the loop starts inside the pfd's window instead of at a
                    // random phase. A shortening waits for a cycle of modulus 19. A step
                    // every fourth cycle outruns a preset 15 MHz off the target
                    VCO_GAIN: begin
                        if (counted && step == 2'd0) begin
                            count_low    <= window_count;
                            low_distance <= distance;
                            step         <= 2'd1;
                            hold         <= HOLD_VHI;
                            timer        <= 10'(SETTLE_CYCLES);
                        end else if (counted) begin
                            cp_trim     <= trim_rule;
                            counting    <= 1'b0;
                            step        <= 2'd2;
                            loop_closed <= 1'b1;
                            training    <= slow_channel;
                            if (distance <= best_error && distance <= low_distance) begin
                                timer <= 10'd3;
                            end else if (best_error <= low_distance) begin
                                hold  <= HOLD_VMID;
                                timer <= 10'(SETTLE_CYCLES + 1);
                            end else begin
                                hold  <= HOLD_VLO;
                                timer <= 10'(SETTLE_CYCLES + 1);
                            end
                        end else if (step == 2'd2 && timer == 0) begin
                            step        <= 2'd3;
                            timer       <= 10'(ALIGN_CYCLES - 1);
                            align_phase <= '0;
                            in_window   <= '0;
                        end else if (step == 2'd3) begin
                            align_phase <= align_phase + 2'd1;
                            in_window   <= wide ? 2'd0 : (in_window == 2'd3 ? in_window : in_window + 2'd1);
                            if (in_window == 2'd3 || timer == 0) begin
                                state   <= ACQUIRE;
                                hold    <= HOLD_NONE;
                                cp_en   <= 1'b1;
                                windows <= '0;
                            end else if (align_phase == 2'd0 && wide) begin
                                s_adjust <= early ? ADJUST_LONGER : ADJUST_SHORTER;
                            end
                        end
                    end

                    ACQUIRE: if (window_done) begin
                        if (lock_seen) begin
                            if (integer_channel) begin
                                state <= LOCK;
                            end else begin
                                state              <= OFFSET;
                                offset_load        <= 1'b1;
                                offset_load_select <= LOAD_OWN;
                                offset_enable      <= 1'b1;
                            end
                        end else if (windows == 3'(ACQUIRE_WINDOWS - 1)) begin
                            state         <= BAND;
                            step          <= '0;
                            band          <= 3'd4;
                            best_error    <= '1;
                            timer         <= 10'(SETTLE_CYCLES);
                            counting      <= 1'b1;
                            cp_en         <= 1'b0;
                            hold          <= HOLD_VMID;
                            loop_closed   <= 1'b0;
                            training      <= 1'b0;
                            cal_failed    <= 1'b0;
                            lock_lost     <= 1'b1;
                            if (restarts != 4'hf)
                                restarts <= restarts + 4'd1;
                        end else begin
                            windows <= windows + 3'd1;
                        end
                    end

                    OFFSET: if (offset_converged || offset_at_end) begin
                        state            <= GAIN;
                        gain_load        <= 1'b1;
                        gain_load_select <= LOAD_OWN;
                        gain_enable      <= 1'b1;
                        fine_started     <= 1'b0;
                        timer            <= 10'(GAIN_LONGEST);
                    end

                    // the fine step runs 2.56 us before the word counts as trained, within
                    // 10.24 us of the start; a word that stops at an end moves on at once
                    GAIN: if (gain_fine && !fine_started) begin
                        fine_started <= 1'b1;
                        if (timer > 10'(GAIN_FINE_CYCLES - 1))
                            timer <= 10'(GAIN_FINE_CYCLES - 1);
                    end else if (timer == 0 || gain_at_end) begin
                        if (training) begin
                            state         <= MOVE;
                            gain_enable   <= 1'b0;
                            offset_enable <= 1'b0;
                            scale_start   <= 1'b1;
                            moved         <= 1'b0;
                        end else begin
                            state <= LOCK;
                        end
                    end

                    // a channel near N = 19 moves from its training fraction with G scaled by N
                    MOVE: begin
                        if (scale_done) begin
                            training         <= 1'b0;
                            gain_load        <= 1'b1;
                            gain_load_select <= LOAD_SCALED;
                            moved            <= 1'b1;
                            timer            <= 10'(MOVE_CYCLES - 1);
                        end else if (moved && timer == 0) begin
                            // a channel that is not held trains on in place at the fine step
                            state         <= LOCK;
                            gain_enable   <= !held_channel;
                            offset_enable <= !held_channel;
                        end
                    end

                    LOCK: if (window_done) begin
                        // one tail step for a swing out of its window over a whole count
                        if (window_high_all && amp != 2'd0)
                            amp <= amp - 2'd1;
                        else if (window_low_all && amp != 2'd3)
                            amp <= amp + 2'd1;
                    end

                    MANUAL: begin
                        band          <= override_band;
                        amp           <= override_amp;
                        cp_trim       <= override_cp_trim;
                        hold          <= override_hold[1:0];
                        cp_en         <= (override_hold[1:0] == HOLD_NONE);
                        loop_closed   <= (override_hold[1:0] == HOLD_NONE);
                        offset_enable <= (override_hold[1:0] == HOLD_NONE) && !override_hold[3] && !integer_channel;
                        gain_enable   <= (override_hold[1:0] == HOLD_NONE) && !override_hold[2] &&
                                         !integer_channel && !held_channel;
                        if (override_trim_write) begin
                            offset_load        <= 1'b1;
                            offset_load_select <= LOAD_OVERRIDE;
                        end
                        if (override_gain_write) begin
                            gain_load        <= 1'b1;
                            gain_load_select <= LOAD_OVERRIDE;
                        end
                        if (window_done) begin
                            if (lock_seen)
                                locked <= 1'b1;
                            else if (lock_lost_now)
                                locked <= 1'b0;
                        end
                    end

                    default: state <= OFF;
                endcase
            end
        end
    end

endmodule
