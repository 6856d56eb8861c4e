`timescale 1ns/1ps

module gincolt_offset_loop (
    input  logic       clk_ref,
    input  logic       rst_sync_n,
    input  logic       load,
    input  logic [7:0] load_value,
    input  logic       enable,
    input  logic       early,
    output logic [7:0] trim,
    output logic       converged,
    output logic       at_end
);

    // steps of 8, 2 and 1 codes over windows of 8, 16 and 32 decisions; each reversal
    // of direction moves to the next, and a reversal at the finest step is convergence
    logic [1:0] stage;
    logic [5:0] decisions;
    logic [5:0] earlies;
    logic       last_down;
    logic       moved;

    logic [5:0] window;
    logic [3:0] step;
    logic       window_end;
    logic [6:0] total;
    logic [7:0] doubled;
    logic [8:0] lowered;
    logic [8:0] raised;

    always_comb begin
        case (stage)
            2'd0:    begin window = 6'd8;  step = 4'd8; end
            2'd1:    begin window = 6'd16; step = 4'd2; end
            default: begin window = 6'd32; step = 4'd1; end
        endcase
    end

    assign window_end = (decisions == window - 6'd1);
    assign total      = {1'b0, earlies} + {6'd0, early};
    assign doubled    = {total, 1'b0};
    assign lowered    = {1'b0, trim} - {5'd0, step};
    assign raised     = {1'b0, trim} + {5'd0, step};

    // early too often means that the threshold sits above the mean offset
    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            trim      <= 8'd128;
            stage     <= '0;
            decisions <= '0;
            earlies   <= '0;
            last_down <= 1'b0;
            moved     <= 1'b0;
            converged <= 1'b0;
            at_end    <= 1'b0;
        end else if (load) begin
            trim      <= load_value;
            stage     <= '0;
            decisions <= '0;
            earlies   <= '0;
            moved     <= 1'b0;
            converged <= 1'b0;
            at_end    <= 1'b0;
        end else if (enable) begin
            if (!window_end) begin
                decisions <= decisions + 6'd1;
                earlies   <= total[5:0];
            end else begin
                decisions <= '0;
                earlies   <= '0;
                if (doubled > {2'b0, window}) begin
                    // a step is clipped at the end, and a step asked of the end itself fails
                    if (trim == 8'h00) begin
                        at_end <= 1'b1;
                    end else if (lowered[8]) begin
                        trim <= '0;
                    end else begin
                        trim <= lowered[7:0];
                    end
                    if (moved && !last_down) begin
                        if (stage == 2'd2) converged <= 1'b1;
                        else stage <= stage + 2'd1;
                    end
                    last_down <= 1'b1;
                    moved     <= 1'b1;
                end else if (doubled < {2'b0, window}) begin
                    if (trim == 8'hff) begin
                        at_end <= 1'b1;
                    end else if (raised[8]) begin
                        trim <= 8'hff;
                    end else begin
                        trim <= raised[7:0];
                    end
                    if (moved && last_down) begin
                        if (stage == 2'd2) converged <= 1'b1;
                        else stage <= stage + 2'd1;
                    end
                    last_down <= 1'b0;
                    moved     <= 1'b1;
                end else begin
                    if (stage == 2'd2) converged <= 1'b1;
                    else stage <= stage + 2'd1;
                end
            end
        end
    end

endmodule
