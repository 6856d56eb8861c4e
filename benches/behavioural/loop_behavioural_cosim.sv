`timescale 1ns/1ps
// the logic and the behavioural divider in one Icarus run, because libvvp
// holds one simulation a process and a second d_cosim instance crashes ngspice
module loop_behavioural_cosim #(
    parameter int FRAC         = 24248,
    parameter int GAIN         = 34840,
    parameter int INTEGER_MODE = 0
) (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic vco,
    output logic s1,
    output logic s0,
    output logic code9,
    output logic code8,
    output logic code7,
    output logic code6,
    output logic code5,
    output logic code4,
    output logic code3,
    output logic code2,
    output logic code1,
    output logic code0,
    output logic div_out
);

    gincolt_frac_cosim #(.FRAC(FRAC), .GAIN(GAIN), .INTEGER_MODE(INTEGER_MODE)) logic_path (
        .clk_ref, .rst_n, .s1, .s0,
        .code9, .code8, .code7, .code6, .code5, .code4, .code3, .code2, .code1, .code0
    );

    divider_behavioural divider (.vco, .s1, .s0, .div_out);

endmodule
