`timescale 1ns/1ps

module gincolt_gain_scale (
    input  logic        clk_ref,
    input  logic        rst_sync_n,
    input  logic        start,
    input  logic [15:0] gain_in,
    input  logic [20:0] numerator,
    input  logic [20:0] denominator,
    output logic        done,
    output logic [15:0] gain_out,
    output logic        overflow
);

    // round(gain_in * numerator / denominator): 16 edges of shift and add, then a
    // restoring division of twice the product, one quotient bit every two edges. The
    // subtraction is split at bit 11 with its borrow held between the two edges, so
    // that neither half of it is a long carry chain.
    typedef enum logic [1:0] {IDLE, MULTIPLY, DIVIDE} phase_t;

    phase_t      phase;
    logic [5:0]  bit_count;
    logic        subtracted;
    logic [10:0] low_held;
    logic        borrow_held;
    logic [11:0] low;
    logic [11:0] high;
    logic [37:0] product;
    logic [20:0] remainder;
    logic [17:0] quotient;
    logic [21:0] shifted;
    logic [16:0] rounded;
    logic        finished;

    assign shifted    = {remainder, product[37]};
    assign low        = {1'b0, shifted[10:0]} - {1'b0, denominator[10:0]};
    assign high       = {1'b0, shifted[21:11]} - {2'b0, denominator[20:11]} - {11'd0, borrow_held};
    assign rounded    = 17'((quotient + 18'd1) >> 1);

    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            phase     <= IDLE;
            bit_count <= '0;
            subtracted  <= 1'b0;
            low_held    <= '0;
            borrow_held <= 1'b0;
            product   <= '0;
            remainder <= '0;
            quotient  <= '0;
            done      <= 1'b0;
            finished  <= 1'b0;
            gain_out  <= '0;
            overflow  <= 1'b0;
        end else begin
            done     <= 1'b0;
            finished <= 1'b0;
            case (phase)
                IDLE: if (start) begin
                    phase     <= MULTIPLY;
                    product   <= '0;
                    bit_count <= 6'd15;
                end
                MULTIPLY: begin
                    product <= {product[36:0], 1'b0} + (gain_in[bit_count[3:0]] ? {16'd0, numerator, 1'b0} : 38'd0);
                    if (bit_count == 0) begin
                        phase      <= DIVIDE;
                        bit_count  <= 6'd37;
                        subtracted <= 1'b0;
                        remainder  <= '0;
                        quotient   <= '0;
                    end else begin
                        bit_count <= bit_count - 6'd1;
                    end
                end
                DIVIDE: begin
                    subtracted <= !subtracted;
                    if (!subtracted) begin
                        low_held    <= low[10:0];
                        borrow_held <= low[11];
                    end else begin
                        product <= {product[36:0], 1'b0};
                        if (!high[11]) begin
                            remainder <= {high[9:0], low_held};
                            quotient  <= {quotient[16:0], 1'b1};
                        end else begin
                            remainder <= shifted[20:0];
                            quotient  <= {quotient[16:0], 1'b0};
                        end
                        if (bit_count == 0) begin
                            phase <= IDLE;
                        end else begin
                            bit_count <= bit_count - 6'd1;
                        end
                    end
                end
                default: phase <= IDLE;
            endcase

            // the last quotient bit lands with the move to idle
            if (phase == DIVIDE && subtracted && bit_count == 0)
                finished <= 1'b1;
            if (finished) begin
                done     <= 1'b1;
                overflow <= rounded[16];
                gain_out <= rounded[16] ? 16'hffff : rounded[15:0];
            end
        end
    end

endmodule
