`timescale 1ns/1ps

module gincolt_dtc_coder #(
    parameter int RESIDUE_WIDTH = 16,
    parameter int GAIN_WIDTH    = 16,
    parameter int CODE_WIDTH    = 10,
    parameter int SHIFT         = 22
) (
    input  logic                     clk_ref,
    input  logic                     rst_sync_n,
    input  logic                     clear,
    input  logic [RESIDUE_WIDTH-1:0] residue,
    input  logic [GAIN_WIDTH-1:0]    gain,
    output logic [CODE_WIDTH-1:0]    code
);

    localparam int PRODUCT_WIDTH = RESIDUE_WIDTH + GAIN_WIDTH;
    localparam logic [PRODUCT_WIDTH-1:0] CODE_MAX = {CODE_WIDTH{1'b1}};

    // the partial products are reduced to two rows by carry-save adders, which have no
    // carry chain, and the rows are registered, so that the one long carry of the product
    // is the addition of the next cycle
    function automatic logic [2*PRODUCT_WIDTH-1:0] reduce(input logic [RESIDUE_WIDTH-1:0] value,
                                                          input logic [GAIN_WIDTH-1:0] weight);
        logic [PRODUCT_WIDTH-1:0] rows [GAIN_WIDTH];
        logic [PRODUCT_WIDTH-1:0] a, b, c;
        int count, next, i;

        for (int k = 0; k < GAIN_WIDTH; k++)
            rows[k] = weight[k] ? (PRODUCT_WIDTH'(value) << k) : '0;

        count = GAIN_WIDTH;
        for (int level = 0; level < GAIN_WIDTH; level++) begin
            if (count > 2) begin
                next = 0;
                i = 0;
                while (i + 2 < count) begin
                    a = rows[i];
                    b = rows[i + 1];
                    c = rows[i + 2];
                    rows[next]     = a ^ b ^ c;
                    rows[next + 1] = ((a & b) | (a & c) | (b & c)) << 1;
                    next += 2;
                    i += 3;
                end
                while (i < count) begin
                    rows[next] = rows[i];
                    next++;
                    i++;
                end
                count = next;
            end
        end
        return {rows[0], rows[1]};
    endfunction

    logic [PRODUCT_WIDTH-1:0] sum_row;
    logic [PRODUCT_WIDTH-1:0] carry_row;
    logic [PRODUCT_WIDTH-1:0] product;
    logic [PRODUCT_WIDTH-1:0] scaled;

    assign product = sum_row + carry_row;
    assign scaled  = product >> SHIFT;

    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            sum_row   <= '0;
            carry_row <= '0;
            code      <= '0;
        end else if (clear) begin
            sum_row   <= '0;
            carry_row <= '0;
            code      <= '0;
        end else begin
            {sum_row, carry_row} <= reduce(residue, gain);

            // with 16-bit words the product tops out at 1023.98 codes, so the clamp
            // only acts for a wider gain word
            code <= (scaled > CODE_MAX) ? CODE_MAX[CODE_WIDTH-1:0] : scaled[CODE_WIDTH-1:0];
        end
    end

endmodule
