`timescale 1ns/1ps

module gincolt_gain_loop (
    input  logic        clk_ref,
    input  logic        rst_sync_n,
    input  logic        load,
    input  logic [15:0] load_value,
    input  logic        enable,
    input  logic        early,
    input  logic [15:0] residue,
    output logic [15:0] gain,
    output logic [1:0]  stage,
    output logic        at_end
);

    // steps of 32, 4 and 1 on G; the net direction of each 32 decisions is compared
    // with the last, and a reversal (or no net direction) moves to the next step
    localparam logic [4:0] WINDOW_LAST = 5'd31;

    logic        residue_high;
    logic        residue_middle;
    logic [5:0]  step;
    logic [16:0] raised;
    logic [16:0] lowered;
    logic        up;
    logic [4:0]  decisions;
    logic signed [6:0] net;
    logic signed [6:0] net_next;
    logic        last_up;
    logic        moved;

    assign raised   = {1'b0, gain} + {11'd0, step};
    assign lowered  = {1'b0, gain} - {11'd0, step};
    assign up       = (early == residue_high);
    assign net_next = residue_middle ? net : (up ? net + 7'sd1 : net - 7'sd1);

    always_comb begin
        case (stage)
            2'd0:    step = 6'd32;
            2'd1:    step = 6'd4;
            default: step = 6'd1;
        endcase
    end

    // the residue of the code issued at edge k meets its early decision at edge k+2,
    // so the residue is delayed by one edge here and early is taken as it arrives
    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            residue_high   <= 1'b0;
            residue_middle <= 1'b1;
            gain           <= 16'd34409;
            stage          <= '0;
            decisions      <= '0;
            net            <= '0;
            last_up        <= 1'b0;
            moved          <= 1'b0;
            at_end         <= 1'b0;
        end else begin
            residue_high   <= residue[15];
            residue_middle <= (residue == 16'h8000);
            if (load) begin
                gain      <= load_value;
                stage     <= '0;
                decisions <= '0;
                net       <= '0;
                moved     <= 1'b0;
                at_end    <= 1'b0;
            end else if (enable) begin
                if (!residue_middle) begin
                    if (up) begin
                        if (gain == 16'hffff)
                            at_end <= 1'b1;
                        else if (raised[16])
                            gain <= 16'hffff;
                        else
                            gain <= raised[15:0];
                    end else begin
                        if (gain == 16'h0000)
                            at_end <= 1'b1;
                        else if (lowered[16])
                            gain <= '0;
                        else
                            gain <= lowered[15:0];
                    end
                end

                decisions <= decisions + 5'd1;
                if (decisions != WINDOW_LAST) begin
                    net <= net_next;
                end else begin
                    net <= '0;
                    if (stage != 2'd2 && (net_next == 0 || (moved && (net_next > 0) != last_up)))
                        stage <= stage + 2'd1;
                    last_up <= (net_next > 0);
                    moved   <= 1'b1;
                end
            end
        end
    end

endmodule
