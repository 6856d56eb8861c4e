`timescale 1ns/1ps

module gincolt_frac (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [15:0] frac,
    input  logic        integer_mode,
    input  logic [15:0] gain,
    output logic [1:0]  mod_s,
    output logic [9:0]  code,
    output logic [15:0] residue
);

    logic rst_sync_n;

    gincolt_reset_sync reset_sync (
        .clk        (clk_ref),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    gincolt_dsm dsm (
        .clk_ref      (clk_ref),
        .rst_sync_n   (rst_sync_n),
        .frac         (frac),
        .integer_mode (integer_mode),
        .gain         (gain),
        .mod_s        (mod_s),
        .code         (code),
        .residue      (residue)
    );

endmodule
