`timescale 1ns/1ps

module gincolt_offset_loop (
    input  logic       clk_ref,
    input  logic       rst_sync_n,
    input  logic       load,
    input  logic [7:0] load_value,
    input  logic       enable,
    input  logic [1:0] stage_limit,
    input  logic       take,
    input  logic       early,
    output logic [7:0] trim,
    output logic       converged,
    output logic       at_end
);

    // steps of 8, 2 and 1 codes over windows of 8, 16 and 32 decisions. A reversal of
    // direction (or a balanced window) moves to the next finer step, and three windows
    // in one direction move back to the coarser one, so that the trim follows a mean
    // that is still settling. Reaching the finest step is convergence. stage_limit keeps
    // the steps coarse while the gain word is far off and the offsets spread wide.
    // A decision counts only while take is high, so that the threshold can be
    // centred on the same edges that the gain loop weighs.
    logic [1:0] stage;
    logic [5:0] decisions;
    logic [5:0] earlies;
    logic       last_down;
    logic       moved;
    logic [1:0] run_length;
    logic       early_held;
    logic       counting;

    logic [5:0] window;
    logic [3:0] step;
    logic       window_end;
    logic [6:0] total;
    logic [7:0] doubled;
    logic [8:0] lowered;
    logic [8:0] raised;
    logic       go_down;
    logic       go_up;
    logic       reversal;
    logic       persistent;

    always_comb begin
        case (stage)
            2'd0:    begin window = 6'd8;  step = 4'd8; end
            2'd1:    begin window = 6'd16; step = 4'd2; end
            default: begin window = 6'd32; step = 4'd1; end
        endcase
    end

    // early too often means that the threshold sits above the mean offset
    assign window_end = (decisions == window - 6'd1);
    assign total      = {1'b0, earlies} + {6'd0, early_held};
    assign doubled    = {total, 1'b0};
    assign go_down    = (doubled > {2'b0, window});
    assign go_up      = (doubled < {2'b0, window});
    assign reversal   = !(go_down || go_up) || (moved && (go_down != last_down));
    assign persistent = moved && !reversal && (run_length == 2'd2);
    assign lowered    = {1'b0, trim} - {5'd0, step};
    assign raised     = {1'b0, trim} + {5'd0, step};

    // early comes from a falling-edge flop, so it is registered with its take and counted
    // one edge later. The trim thus moves one cycle after its window closes, in a window
    // of 8 decisions or more.
    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            early_held <= 1'b0;
            counting   <= 1'b0;
        end else begin
            early_held <= early;
            counting   <= enable && take && !load;
        end
    end

    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            trim       <= 8'd128;
            stage      <= '0;
            decisions  <= '0;
            earlies    <= '0;
            last_down  <= 1'b0;
            moved      <= 1'b0;
            run_length <= '0;
            converged  <= 1'b0;
            at_end     <= 1'b0;
        end else if (load) begin
            trim       <= load_value;
            stage      <= '0;
            decisions  <= '0;
            earlies    <= '0;
            moved      <= 1'b0;
            run_length <= '0;
            converged  <= 1'b0;
            at_end     <= 1'b0;
        end else if (counting) begin
            if (stage > stage_limit)
                stage <= stage_limit;
            if (!window_end) begin
                decisions <= decisions + 6'd1;
                earlies   <= total[5:0];
            end else begin
                decisions <= '0;
                earlies   <= '0;

                // a step is clipped at the end, and a step asked of the end itself fails
                if (go_down) begin
                    if (trim == 8'h00)   at_end <= 1'b1;
                    else if (lowered[8]) trim <= '0;
                    else                 trim <= lowered[7:0];
                end else if (go_up) begin
                    if (trim == 8'hff)   at_end <= 1'b1;
                    else if (raised[8])  trim <= 8'hff;
                    else                 trim <= raised[7:0];
                end

                if (reversal) begin
                    run_length <= '0;
                    if (stage != 2'd2 && stage < stage_limit) stage <= stage + 2'd1;
                    if (stage == 2'd1) converged <= 1'b1;
                end else if (persistent) begin
                    run_length <= '0;
                    if (stage != 2'd0) stage <= stage - 2'd1;
                end else begin
                    run_length <= run_length + 2'd1;
                end
                if (go_down || go_up) begin
                    last_down <= go_down;
                    moved     <= 1'b1;
                end
            end
        end
    end

endmodule
