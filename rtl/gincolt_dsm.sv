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

    // acc_next runs one edge ahead of acc, so that the coder can start the product of
    // the accumulator a cycle before its code is due. primed is low for the first edge
    // after reset or integer mode, when acc_next does not yet hold acc + F
    logic [15:0] acc;
    logic [15:0] acc_next;
    logic        carry_next;
    logic        primed;
    logic [15:0] acc_now;
    logic [16:0] sum;

    assign acc_now = primed ? acc_next : frac;
    assign sum     = {1'b0, acc_now} + {1'b0, frac};

    gincolt_dtc_coder coder (
        .clk_ref    (clk_ref),
        .rst_sync_n (rst_sync_n),
        .clear      (integer_mode),
        .residue    (acc_now),
        .gain       (gain),
        .code       (code)
    );

    // s and code both belong to the next divider edge: s takes the carry of the
    // addition that leaves acc, the code the accumulator from before it
    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            acc        <= '0;
            acc_next   <= '0;
            carry_next <= 1'b0;
            primed     <= 1'b0;
            mod_s      <= 2'd0;
            residue    <= '0;
        end else if (integer_mode) begin
            acc        <= '0;
            acc_next   <= '0;
            carry_next <= 1'b0;
            primed     <= 1'b0;
            mod_s      <= 2'd1;
            residue    <= '0;
        end else begin
            acc        <= acc_now;
            acc_next   <= sum[15:0];
            carry_next <= sum[16];
            primed     <= 1'b1;
            mod_s      <= {1'b0, primed && carry_next};
            residue    <= acc;
        end
    end

endmodule
