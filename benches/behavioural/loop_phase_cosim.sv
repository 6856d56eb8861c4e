`timescale 1ns/1ps
// the logic and the phase-domain divider in one Icarus run, because libvvp
// holds one simulation a process; ports one bit wide, inputs first
module loop_phase_cosim #(
    parameter int FRAC         = 24248,
    parameter int GAIN         = 34840,
    parameter int INTEGER_MODE = 0
) (
    input  logic clk_ref,
    input  logic rst_n,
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
    output logic r19,
    output logic r18,
    output logic r17,
    output logic r16,
    output logic r15,
    output logic r14,
    output logic r13,
    output logic r12,
    output logic r11,
    output logic r10,
    output logic r9,
    output logic r8,
    output logic r7,
    output logic r6,
    output logic r5,
    output logic r4,
    output logic r3,
    output logic r2,
    output logic r1,
    output logic r0
);

    gincolt_frac_cosim #(.FRAC(FRAC), .GAIN(GAIN), .INTEGER_MODE(INTEGER_MODE)) logic_path (
        .clk_ref, .rst_n, .s1, .s0,
        .code9, .code8, .code7, .code6, .code5, .code4, .code3, .code2, .code1, .code0
    );

    divider_phase #(.FRAC(FRAC), .WIDTH(20)) divider (
        .clk_ref, .s1, .s0, .bus({r19, r18, r17, r16, r15, r14, r13, r12, r11, r10, r9, r8, r7, r6, r5, r4, r3, r2, r1, r0})
    );

endmodule
