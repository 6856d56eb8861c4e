`timescale 1ns/1ps

module gincolt_gain_loop (
    input  logic        clk_ref,
    input  logic        rst_sync_n,
    input  logic        load,
    input  logic [15:0] load_value,
    input  logic        enable,
    input  logic [1:0]  stage,
    input  logic        early,
    input  logic [15:0] residue,
    output logic [15:0] gain,
    output logic        at_end
);

    logic        residue_high;
    logic        residue_middle;
    logic [4:0]  step;
    logic [16:0] raised;
    logic [16:0] lowered;
    logic        up;

    assign raised  = {1'b0, gain} + {12'd0, step};
    assign lowered = {1'b0, gain} - {12'd0, step};
    assign up      = (early == residue_high);

    always_comb begin
        case (stage)
            2'd0:    step = 5'd16;
            2'd1:    step = 5'd4;
            default: step = 5'd1;
        endcase
    end

    // the residue of the code issued at edge k meets its early decision at edge k+2,
    // so the residue is delayed by one edge here and early is taken as it arrives
    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            residue_high   <= 1'b0;
            residue_middle <= 1'b1;
            gain           <= 16'd34409;
            at_end         <= 1'b0;
        end else begin
            residue_high   <= residue[15];
            residue_middle <= (residue == 16'h8000);
            if (load) begin
                gain   <= load_value;
                at_end <= 1'b0;
            end else if (enable && !residue_middle) begin
                if (up) begin
                    if (gain == 16'hffff) begin
                        at_end <= 1'b1;
                    end else if (raised[16]) begin
                        gain <= 16'hffff;
                    end else begin
                        gain <= raised[15:0];
                    end
                end else begin
                    if (gain == 16'h0000) begin
                        at_end <= 1'b1;
                    end else if (lowered[16]) begin
                        gain <= '0;
                    end else begin
                        gain <= lowered[15:0];
                    end
                end
            end
        end
    end

endmodule
