`timescale 1ns/1ps

module gincolt_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,

    input  logic        reg_write,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    input  logic        early,
    input  logic        wide,
    input  logic        amp_high,
    input  logic        amp_low,
    input  logic [11:0] count,

    output logic        bias_en,
    output logic        vco_en,
    output logic        cp_en,
    output logic [1:0]  hold,
    output logic [2:0]  band,
    output logic [1:0]  amp,
    output logic [1:0]  cp_trim,
    output logic [7:0]  sf_trim,
    output logic        fc_gate,
    output logic        fc_clear,
    output logic [1:0]  s,
    output logic [9:0]  code,
    output logic        locked,
    output logic        cal_failed
);

    localparam logic [15:0] GAIN_START  = 16'd18000;
    localparam logic [7:0]  TRIM_CENTRE = 8'd128;
    localparam logic [15:0] HOLD_BELOW  = 16'd600;
    localparam logic [15:0] TRAIN_BELOW = 16'd2048;
    localparam logic [15:0] TRAIN_HIGH  = 16'd63488;
    localparam logic [15:0] TRAIN_LOW   = 16'd2048;

    logic rst_sync_n;

    gincolt_reset_sync reset_sync (
        .clk        (clk_ref),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // amp_high and amp_low pass two flops. early and wide settle within 1.5 ns of the
    // rising edge that makes them in lock, so they are taken on the falling edge and feed
    // the rising-edge flops directly as a half-cycle path: a second stage would move each
    // decision one edge away from the residue that it judges
    logic amp_high_meta;
    logic amp_high_sync;
    logic amp_low_meta;
    logic amp_low_sync;
    logic early_taken;
    logic wide_taken;

    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            amp_high_meta <= 1'b0;
            amp_high_sync <= 1'b0;
            amp_low_meta  <= 1'b0;
            amp_low_sync  <= 1'b0;
        end else begin
            amp_high_meta <= amp_high;
            amp_high_sync <= amp_high_meta;
            amp_low_meta  <= amp_low;
            amp_low_sync  <= amp_low_meta;
        end
    end

    always_ff @(negedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            early_taken <= 1'b0;
            wide_taken  <= 1'b0;
        end else begin
            early_taken <= early;
            wide_taken  <= wide;
        end
    end

    // registers
    logic [15:0] channel_frac;
    logic        channel_integer;
    logic        channel_write;
    logic [1:0]  mode;
    logic        mode_write;
    logic [2:0]  override_band;
    logic [1:0]  override_amp;
    logic [1:0]  override_cp_trim;
    logic [7:0]  override_sf_trim;
    logic        override_trim_write;
    logic [15:0] override_gain;
    logic        override_gain_write;
    logic [3:0]  override_hold;
    logic        clear_flags;

    logic [3:0]  state;
    logic        trained;
    logic        lock_lost;
    logic [3:0]  restarts;
    logic [15:0] gain;

    logic        window_start;
    logic        window_abort;
    logic        window_busy;
    logic        window_done;
    logic [11:0] window_count;
    logic [7:0]  window_wide_cycles;
    logic        window_high_all;
    logic        window_low_all;

    gincolt_ctrl_regs #(.GAIN_RESET(GAIN_START)) regs (
        .clk_ref             (clk_ref),
        .rst_sync_n          (rst_sync_n),
        .reg_write           (reg_write),
        .reg_addr            (reg_addr),
        .reg_wdata           (reg_wdata),
        .reg_rdata           (reg_rdata),
        .channel_frac        (channel_frac),
        .channel_integer     (channel_integer),
        .channel_write       (channel_write),
        .mode                (mode),
        .mode_write          (mode_write),
        .override_band       (override_band),
        .override_amp        (override_amp),
        .override_cp_trim    (override_cp_trim),
        .override_sf_trim    (override_sf_trim),
        .override_trim_write (override_trim_write),
        .override_gain       (override_gain),
        .override_gain_write (override_gain_write),
        .override_hold       (override_hold),
        .clear_flags         (clear_flags),
        .state               (state),
        .locked              (locked),
        .trained             (trained),
        .cal_failed          (cal_failed),
        .lock_lost           (lock_lost),
        .restarts            (restarts),
        .band                (band),
        .amp                 (amp),
        .cp_trim             (cp_trim),
        .sf_trim             (sf_trim),
        .gain                (gain),
        .last_count          (window_count)
    );

    // channel words: 18*65536 + F, and the training fraction of a held channel
    logic [15:0] distance_to_integer;
    logic        held_channel;
    logic        slow_channel;
    logic [15:0] train_frac;
    logic [20:0] channel_word;
    logic [20:0] train_word;
    logic        training;

    assign distance_to_integer = channel_frac[15] ? (16'd0 - channel_frac) : channel_frac;
    assign held_channel        = !channel_integer && (distance_to_integer < HOLD_BELOW);
    assign slow_channel        = !channel_integer && (distance_to_integer < TRAIN_BELOW);
    assign train_frac          = channel_frac[15] ? TRAIN_HIGH : TRAIN_LOW;
    assign channel_word        = channel_integer ? 21'd1245184 : (21'd1179648 + {5'd0, channel_frac});
    assign train_word          = 21'd1179648 + {5'd0, train_frac};

    gincolt_count_window window (
        .clk_ref     (clk_ref),
        .rst_sync_n  (rst_sync_n),
        .start       (window_start),
        .abort       (window_abort),
        .wide        (wide_taken),
        .amp_high    (amp_high_sync),
        .amp_low     (amp_low_sync),
        .count       (count),
        .fc_gate     (fc_gate),
        .fc_clear    (fc_clear),
        .busy        (window_busy),
        .done        (window_done),
        .result      (window_count),
        .wide_cycles (window_wide_cycles),
        .high_all    (window_high_all),
        .low_all     (window_low_all)
    );

    // loops
    logic        offset_load;
    logic [1:0]  offset_load_select;
    logic        offset_enable;
    logic        offset_converged;
    logic        offset_at_end;
    logic [7:0]  offset_load_value;
    logic        gain_load;
    logic [1:0]  gain_load_select;
    logic        gain_enable;
    logic        gain_fine;
    logic        in_lock;
    logic [1:0]  gain_coarseness;
    logic        gain_at_end;
    logic        gain_edge;
    logic        weigh_edges;
    logic [15:0] gain_load_value;
    logic        scale_start;
    logic        scale_done;
    logic        scale_overflow;
    logic [15:0] scaled_gain;
    logic [15:0] residue;
    logic        loop_closed;
    logic [1:0]  s_adjust;
    logic [1:0]  aligned_s;
    logic [1:0]  modulator_s;
    logic [9:0]  modulator_code;

    always_comb begin
        case (offset_load_select)
            2'd0:    offset_load_value = TRIM_CENTRE;
            2'd1:    offset_load_value = override_sf_trim;
            default: offset_load_value = sf_trim;
        endcase
        case (gain_load_select)
            2'd0:    gain_load_value = GAIN_START;
            2'd1:    gain_load_value = override_gain;
            2'd2:    gain_load_value = scaled_gain;
            default: gain_load_value = gain;
        endcase
    end

    gincolt_offset_loop offset_loop (
        .clk_ref    (clk_ref),
        .rst_sync_n (rst_sync_n),
        .load       (offset_load),
        .load_value (offset_load_value),
        .enable     (offset_enable),
        .stage_limit(gain_enable ? gain_coarseness : 2'd2),
        .take       (!(gain_enable && weigh_edges) || gain_edge),
        .early      (early_taken),
        .trim       (sf_trim),
        .converged  (offset_converged),
        .at_end     (offset_at_end)
    );

    gincolt_gain_loop #(.START(GAIN_START)) gain_loop (
        .clk_ref    (clk_ref),
        .rst_sync_n (rst_sync_n),
        .load       (gain_load),
        .load_value (gain_load_value),
        .load_fine  (gain_load_select == 2'd2),
        .enable     (gain_enable),
        .background (in_lock),
        .slow_residue (weigh_edges),
        .early      (early_taken),
        .residue    (residue),
        .gain       (gain),
        .fine       (gain_fine),
        .coarseness (gain_coarseness),
        .edge_decision (gain_edge),
        .at_end     (gain_at_end)
    );

    gincolt_gain_scale gain_scale (
        .clk_ref     (clk_ref),
        .rst_sync_n  (rst_sync_n),
        .start       (scale_start),
        .gain_in     (gain),
        .numerator   (train_word),
        .denominator (channel_word),
        .done        (scale_done),
        .gain_out    (scaled_gain),
        .overflow    (scale_overflow)
    );

    // the modulator takes its fraction and mode one edge late, from flops of its own,
    // because channel_frac's fanout and the training select left the first product of
    // a new channel short of a cycle at the slow corner
    logic [15:0] modulator_frac;
    logic        modulator_integer;

    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            modulator_frac    <= 16'd0;
            modulator_integer <= 1'b0;
        end else begin
            modulator_frac    <= training ? train_frac : channel_frac;
            modulator_integer <= channel_integer;
        end
    end

    gincolt_dsm dsm (
        .clk_ref      (clk_ref),
        .rst_sync_n   (rst_sync_n),
        .frac         (modulator_frac),
        .integer_mode (modulator_integer),
        .gain         (gain),
        .mod_s        (modulator_s),
        .code         (modulator_code),
        .residue      (residue)
    );

    assign in_lock = (state == 4'd11);

    // a slow residue trained in place is weighed at the accumulator's wrap alone
    assign weigh_edges = slow_channel && !training;

    // the divider runs at 18 with the DTC at code 0 while the loop is open; before it
    // closes, one cycle can be lengthened or shortened to bring fb into the window
    logic [1:0] adjust;
    logic       shorten_now;

    assign shorten_now = (adjust == 2'd2) && (modulator_s != 2'd0);

    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n)
            adjust <= 2'd0;
        else if (s_adjust != 2'd0)
            adjust <= s_adjust;
        else if (adjust == 2'd1 || shorten_now || !loop_closed)
            adjust <= 2'd0;
    end

    always_comb begin
        aligned_s = modulator_s;
        if (adjust == 2'd1)
            aligned_s = modulator_s + 2'd1;
        else if (shorten_now)
            aligned_s = modulator_s - 2'd1;
    end

    assign s    = loop_closed ? aligned_s : 2'd0;
    assign code = loop_closed ? modulator_code : 10'd0;

    gincolt_sequencer sequencer (
        .clk_ref             (clk_ref),
        .rst_sync_n          (rst_sync_n),
        .mode                (mode),
        .mode_write          (mode_write),
        .channel_write       (channel_write),
        .channel_word        (channel_word),
        .integer_channel     (channel_integer),
        .held_channel        (held_channel),
        .slow_channel        (slow_channel),
        .override_band       (override_band),
        .override_amp        (override_amp),
        .override_cp_trim    (override_cp_trim),
        .override_hold       (override_hold),
        .override_trim_write (override_trim_write),
        .override_gain_write (override_gain_write),
        .amp_high            (amp_high_sync),
        .wide                (wide_taken),
        .early               (early_taken),
        .window_start        (window_start),
        .window_abort        (window_abort),
        .window_busy         (window_busy),
        .window_done         (window_done),
        .window_count        (window_count),
        .window_wide_cycles  (window_wide_cycles),
        .window_high_all     (window_high_all),
        .window_low_all      (window_low_all),
        .offset_load         (offset_load),
        .offset_load_select  (offset_load_select),
        .offset_enable       (offset_enable),
        .offset_converged    (offset_converged),
        .offset_at_end       (offset_at_end),
        .gain_load           (gain_load),
        .gain_load_select    (gain_load_select),
        .gain_enable         (gain_enable),
        .gain_fine           (gain_fine),
        .gain_at_end         (gain_at_end),
        .scale_start         (scale_start),
        .scale_done          (scale_done),
        .scale_overflow      (scale_overflow),
        .state               (state),
        .bias_en             (bias_en),
        .vco_en              (vco_en),
        .cp_en               (cp_en),
        .hold                (hold),
        .band                (band),
        .amp                 (amp),
        .cp_trim             (cp_trim),
        .loop_closed         (loop_closed),
        .s_adjust            (s_adjust),
        .training            (training),
        .locked              (locked),
        .trained             (trained),
        .cal_failed          (cal_failed),
        .lock_lost           (lock_lost),
        .restarts            (restarts),
        .clear_flags         (clear_flags)
    );

endmodule
