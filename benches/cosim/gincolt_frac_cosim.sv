`timescale 1ns/1ps

// ivlng maps the d_cosim vectors onto these ports in declaration order,
// inputs first, so keep every port one bit wide and in this order
module gincolt_frac_cosim #(
    parameter int FRAC         = 24248,
    parameter int GAIN         = 34839,
    parameter int INTEGER_MODE = 0,
    parameter int PROGRESS     = 10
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
    output logic code0
);

    initial begin
        if (FRAC < 0 || FRAC > 65535) $fatal(1, "FRAC %0d is not a 16-bit word", FRAC);
        if (GAIN < 0 || GAIN > 65535) $fatal(1, "GAIN %0d is not a 16-bit word", GAIN);
    end

    logic [1:0]  mod_s;
    logic [9:0]  code;
    logic [15:0] residue;

    // ivlng sets the inputs before the processes wait on them, so a deck's
    // reset that is low at time zero gives no edge and the flops stay x.
    // A 1 ps power-on pulse resets them whatever the deck does.
    logic powered;
    initial begin
        powered = 1'b0;
        #0.001 powered = 1'b1;
    end

    // a long run reports its simulated time, flushed so that a pipe shows it at once
    int unsigned cycles = 0;
    always @(posedge clk_ref) begin
        cycles <= cycles + 1;
        if (PROGRESS > 0 && cycles > 0 && cycles % PROGRESS == 0) begin
            $display("progress: reference cycle %0d, %0.1f ns simulated", cycles, $realtime);
            $fflush;
        end
    end

    gincolt_frac frac_path (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n & powered),
        .frac         (16'(FRAC)),
        .integer_mode (INTEGER_MODE != 0),
        .gain         (16'(GAIN)),
        .mod_s        (mod_s),
        .code         (code),
        .residue      (residue)
    );

    assign {s1, s0} = mod_s;
    assign {code9, code8, code7, code6, code5, code4, code3, code2, code1, code0} = code;

endmodule
