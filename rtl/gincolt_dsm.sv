`timescale 1ns/1ps

module gincolt_dsm (
    input  logic        clk_ref,
    input  logic        rst_sync_n,
    input  logic [15:0] frac,
    input  logic        integer_mode,
    input  logic [15:0] gain,
    output logic [1:0]  mod_s,
    output logic [9:0]  code,
    output logic [15:0] residue
);

    logic [15:0] acc;
    logic [16:0] sum;
    logic [9:0]  code_next;

    assign sum = {1'b0, acc} + {1'b0, frac};

    gincolt_dtc_coder coder (
        .residue (acc),
        .gain    (gain),
        .code    (code_next)
    );

    // s and code both belong to the next divider edge: s takes the carry of
    // this edge's addition, the code takes the accumulator from before it
    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            acc     <= '0;
            mod_s   <= 2'd0;
            code    <= '0;
            residue <= '0;
        end else if (integer_mode) begin
            acc     <= '0;
            mod_s   <= 2'd1;
            code    <= '0;
            residue <= '0;
        end else begin
            acc     <= sum[15:0];
            mod_s   <= {1'b0, sum[16]};
            code    <= code_next;
            residue <= acc;
        end
    end

endmodule
