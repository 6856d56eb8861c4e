`timescale 1ns/1ps
// phase-domain stand-in for the divider level: keeps the divider's edge residue
// R, the vco cycles counted so far less k*N, in 1/65536 of a vco cycle, and
// drives it as an offset-binary bus for the deck's edge generator
module divider_phase #(
    parameter int FRAC       = 24248,
    parameter int WIDTH      = 20,
    parameter real BUS_DELAY = 3.0
) (
    input  logic             clk_ref,
    input  logic             s1,
    input  logic             s0,
    output logic [WIDTH-1:0] bus
);
    localparam int OFFSET = 1 << (WIDTH - 1);

    // the modulus chosen at ref edge k ends at divider edge k+2, so edge k+1's
    // residue is set at edge k from the s that edge k-1 gave
    int residue = 0;
    logic [1:0] taken = 2'd0;

    initial bus = WIDTH'(OFFSET);

    // s changes just after each ref edge, so it is taken half a cycle later
    always @(negedge clk_ref) taken = {s1, s0};

    // the bus moves after the divider pulse of edge k has ended and well
    // before edge k+1
    always @(posedge clk_ref) begin
        residue = residue + (18 + taken) * 65536 - (18 * 65536 + FRAC);
        if (residue <= -OFFSET || residue >= OFFSET)
            $fatal(1, "divider residue %0d is past the bus", residue);
        bus <= #(BUS_DELAY) WIDTH'(residue + OFFSET);
    end
endmodule
