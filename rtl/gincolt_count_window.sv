`timescale 1ns/1ps

module gincolt_count_window #(
    parameter int GATE_CYCLES = 128
) (
    input  logic        clk_ref,
    input  logic        rst_sync_n,
    input  logic        start,
    input  logic        abort,
    input  logic        wide,
    input  logic        amp_high,
    input  logic        amp_low,
    input  logic [11:0] count,
    output logic        fc_gate,
    output logic        fc_clear,
    output logic        busy,
    output logic        done,
    output logic [11:0] result,
    output logic [7:0]  wide_cycles,
    output logic        high_all,
    output logic        low_all
);

    typedef enum logic [1:0] {IDLE, CLEAR, GATE, WAIT} phase_t;

    phase_t     phase;
    logic [7:0] timer;

    assign busy = (phase != IDLE);

    // the count is read two edges after the gate closes, when the ripple has settled
    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            phase       <= IDLE;
            timer       <= '0;
            fc_gate     <= 1'b0;
            fc_clear    <= 1'b0;
            done        <= 1'b0;
            result      <= '0;
            wide_cycles <= '0;
            high_all    <= 1'b0;
            low_all     <= 1'b0;
        end else begin
            done <= 1'b0;
            if (fc_gate) begin
                if (wide && wide_cycles != 8'hff)
                    wide_cycles <= wide_cycles + 8'd1;
                high_all <= high_all & amp_high;
                low_all  <= low_all & amp_low;
            end

            if (abort) begin
                phase    <= IDLE;
                fc_gate  <= 1'b0;
                fc_clear <= 1'b0;
            end else begin
                case (phase)
                    IDLE: if (start) begin
                        phase    <= CLEAR;
                        fc_clear <= 1'b1;
                    end
                    CLEAR: begin
                        phase       <= GATE;
                        fc_clear    <= 1'b0;
                        fc_gate     <= 1'b1;
                        timer       <= 8'(GATE_CYCLES - 1);
                        wide_cycles <= '0;
                        high_all    <= 1'b1;
                        low_all     <= 1'b1;
                    end
                    GATE: begin
                        if (timer == 0) begin
                            phase   <= WAIT;
                            fc_gate <= 1'b0;
                            timer   <= 8'd1;
                        end else begin
                            timer <= timer - 8'd1;
                        end
                    end
                    WAIT: begin
                        if (timer == 0) begin
                            phase  <= IDLE;
                            result <= count;
                            done   <= 1'b1;
                        end else begin
                            timer <= timer - 8'd1;
                        end
                    end
                endcase
            end
        end
    end

endmodule
