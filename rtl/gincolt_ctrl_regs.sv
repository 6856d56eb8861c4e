`timescale 1ns/1ps

module gincolt_ctrl_regs #(
    parameter logic [15:0] GAIN_RESET = 16'd18000
) (
    input  logic        clk_ref,
    input  logic        rst_sync_n,
    input  logic        reg_write,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic [15:0] channel_frac,
    output logic        channel_integer,
    output logic        channel_write,
    output logic [1:0]  mode,
    output logic        mode_write,
    output logic [2:0]  override_band,
    output logic [1:0]  override_amp,
    output logic [1:0]  override_cp_trim,
    output logic [7:0]  override_sf_trim,
    output logic        override_trim_write,
    output logic [15:0] override_gain,
    output logic        override_gain_write,
    output logic [3:0]  override_hold,
    output logic        clear_flags,

    input  logic [3:0]  state,
    input  logic        locked,
    input  logic        trained,
    input  logic        cal_failed,
    input  logic        lock_lost,
    input  logic [3:0]  restarts,
    input  logic [2:0]  band,
    input  logic [1:0]  amp,
    input  logic [1:0]  cp_trim,
    input  logic [7:0]  sf_trim,
    input  logic [15:0] gain,
    input  logic [11:0] last_count
);

    localparam logic [4:0] CHANNEL_INT     = 5'h00;
    localparam logic [4:0] CHANNEL_FRAC    = 5'h01;
    localparam logic [4:0] MODE            = 5'h02;
    localparam logic [4:0] OVERRIDE_BAND   = 5'h03;
    localparam logic [4:0] OVERRIDE_TRIM   = 5'h04;
    localparam logic [4:0] OVERRIDE_GAIN   = 5'h05;
    localparam logic [4:0] OVERRIDE_HOLD   = 5'h06;
    localparam logic [4:0] ERROR_CLEAR     = 5'h07;
    localparam logic [4:0] STATUS          = 5'h08;
    localparam logic [4:0] STATUS_TRIM     = 5'h09;
    localparam logic [4:0] STATUS_GAIN     = 5'h0a;
    localparam logic [4:0] STATUS_COUNT    = 5'h0b;

    // N = 18.2 is the lowest channel, 13107/65536 above 18
    localparam logic [15:0] FRAC_MIN   = 16'd13107;
    localparam logic [15:0] FRAC_RESET = 16'd39322;

    logic [15:0] pending_frac;
    logic        write_error;
    logic        channel_ok;
    logic        accepted;

    assign channel_ok = ((reg_wdata == 16'd18) && (pending_frac >= FRAC_MIN)) ||
                        ((reg_wdata == 16'd19) && (pending_frac == 16'd0));

    always_comb begin
        case (reg_addr)
            CHANNEL_INT, CHANNEL_FRAC, OVERRIDE_BAND, OVERRIDE_TRIM,
            OVERRIDE_GAIN, OVERRIDE_HOLD, ERROR_CLEAR: accepted = 1'b1;
            MODE:                                      accepted = (reg_wdata <= 16'd2);
            default:                                   accepted = 1'b0;
        endcase
        if (reg_addr == CHANNEL_INT)
            accepted = channel_ok;
    end

    // a refused write sets the error bit and changes nothing else
    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            pending_frac        <= FRAC_RESET;
            channel_frac        <= FRAC_RESET;
            channel_integer     <= 1'b0;
            channel_write       <= 1'b0;
            mode                <= 2'd0;
            mode_write          <= 1'b0;
            override_band       <= 3'd4;
            override_amp        <= 2'd3;
            override_cp_trim    <= 2'd2;
            override_sf_trim    <= 8'd128;
            override_trim_write <= 1'b0;
            override_gain       <= GAIN_RESET;
            override_gain_write <= 1'b0;
            override_hold       <= 4'd0;
            clear_flags         <= 1'b0;
            write_error         <= 1'b0;
        end else begin
            channel_write       <= 1'b0;
            mode_write          <= 1'b0;
            override_trim_write <= 1'b0;
            override_gain_write <= 1'b0;
            clear_flags         <= 1'b0;
            if (reg_write) begin
                if (!accepted) begin
                    write_error <= 1'b1;
                end else begin
                    case (reg_addr)
                        CHANNEL_INT: begin
                            channel_frac    <= pending_frac;
                            channel_integer <= (reg_wdata == 16'd19);
                            channel_write   <= 1'b1;
                        end
                        CHANNEL_FRAC: pending_frac <= reg_wdata;
                        MODE: begin
                            mode       <= reg_wdata[1:0];
                            mode_write <= 1'b1;
                        end
                        OVERRIDE_BAND: override_band <= reg_wdata[2:0];
                        OVERRIDE_TRIM: begin
                            override_amp        <= reg_wdata[1:0];
                            override_cp_trim    <= reg_wdata[3:2];
                            override_sf_trim    <= reg_wdata[15:8];
                            override_trim_write <= 1'b1;
                        end
                        OVERRIDE_GAIN: begin
                            override_gain       <= reg_wdata;
                            override_gain_write <= 1'b1;
                        end
                        OVERRIDE_HOLD: override_hold <= reg_wdata[3:0];
                        ERROR_CLEAR: begin
                            write_error <= 1'b0;
                            clear_flags <= 1'b1;
                        end
                        default: ;
                    endcase
                end
            end
        end
    end

    always_comb begin
        case (reg_addr)
            CHANNEL_INT:   reg_rdata = channel_integer ? 16'd19 : 16'd18;
            CHANNEL_FRAC:  reg_rdata = pending_frac;
            MODE:          reg_rdata = {14'd0, mode};
            OVERRIDE_BAND: reg_rdata = {13'd0, override_band};
            OVERRIDE_TRIM: reg_rdata = {override_sf_trim, 4'd0, override_cp_trim, override_amp};
            OVERRIDE_GAIN: reg_rdata = override_gain;
            OVERRIDE_HOLD: reg_rdata = {12'd0, override_hold};
            STATUS:        reg_rdata = {3'd0, trained, restarts, lock_lost, write_error, cal_failed, locked, state};
            STATUS_TRIM:   reg_rdata = {sf_trim, 1'b0, cp_trim, amp, band};
            STATUS_GAIN:   reg_rdata = gain;
            STATUS_COUNT:  reg_rdata = {4'd0, last_count};
            default:       reg_rdata = 16'd0;
        endcase
    end

endmodule
