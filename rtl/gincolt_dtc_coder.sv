`timescale 1ns/1ps

module gincolt_dtc_coder #(
    parameter int RESIDUE_WIDTH = 16,
    parameter int GAIN_WIDTH    = 16,
    parameter int CODE_WIDTH    = 10,
    parameter int SHIFT         = 22
) (
    input  logic [RESIDUE_WIDTH-1:0] residue,
    input  logic [GAIN_WIDTH-1:0]    gain,
    output logic [CODE_WIDTH-1:0]    code
);

    localparam int PRODUCT_WIDTH = RESIDUE_WIDTH + GAIN_WIDTH;
    localparam logic [PRODUCT_WIDTH-1:0] CODE_MAX = {CODE_WIDTH{1'b1}};

    logic [PRODUCT_WIDTH-1:0] product;
    logic [PRODUCT_WIDTH-1:0] scaled;

    assign product = PRODUCT_WIDTH'(residue) * PRODUCT_WIDTH'(gain);
    assign scaled  = product >> SHIFT;

    // with 16-bit words the product tops out at 1023.98 codes, so the clamp
    // only acts for a wider gain word
    assign code = (scaled > CODE_MAX) ? CODE_MAX[CODE_WIDTH-1:0] : scaled[CODE_WIDTH-1:0];

endmodule
