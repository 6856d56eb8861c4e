`timescale 1ns/1ps

module gincolt_gain_loop #(
    parameter int WINDOW     = 64,
    parameter int SHIFT_TOP  = 7,
    parameter int SHIFT_FINE = 1
) (
    input  logic        clk_ref,
    input  logic        rst_sync_n,
    input  logic        load,
    input  logic [15:0] load_value,
    input  logic        enable,
    input  logic        early,
    input  logic [15:0] residue,
    output logic [15:0] gain,
    output logic        fine,
    output logic        at_end
);

    // The step on G is 2^shift, halved when the net direction of a window of decisions
    // reverses (or has none) and doubled after three windows in one direction. A window
    // holds WINDOW decisions or more and closes where the residue rises through its
    // middle, so that a slow residue is weighed over whole periods; a residue period
    // that trains is 109 cycles at most.
    localparam int COUNT_WIDTH = $clog2(WINDOW) + 3;

    logic        residue_high;
    logic        residue_high_last;
    logic        residue_middle;
    logic        window_end;
    logic [2:0]  shift;
    logic [7:0]  step;
    logic [16:0] raised;
    logic [16:0] lowered;
    logic        up;
    logic [COUNT_WIDTH-1:0]        decisions;
    logic signed [COUNT_WIDTH-1:0] net;
    logic signed [COUNT_WIDTH-1:0] net_next;
    logic        last_up;
    logic        moved;
    logic [1:0]  run_length;
    logic        reversal;

    assign step     = 8'd1 << shift;
    assign raised   = {1'b0, gain} + {9'd0, step};
    assign lowered  = {1'b0, gain} - {9'd0, step};
    assign up       = (early == residue_high);
    assign net_next = residue_middle ? net : (up ? net + 1'sd1 : net - 1'sd1);
    assign reversal = (net_next == 0) || (moved && ((net_next > 0) != last_up));
    assign fine     = (shift == 3'(SHIFT_FINE));

    // the window also closes when its count is about to overflow
    assign window_end = ((decisions >= COUNT_WIDTH'(WINDOW - 1)) && residue_high && !residue_high_last) ||
                        (decisions == '1);

    // the residue of the code issued at edge k meets its early decision at edge k+2,
    // so the residue is delayed by one edge here and early is taken as it arrives
    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            residue_high      <= 1'b0;
            residue_high_last <= 1'b0;
            residue_middle    <= 1'b1;
            gain              <= 16'd34409;
            shift          <= 3'(SHIFT_TOP);
            decisions      <= '0;
            net            <= '0;
            last_up        <= 1'b0;
            moved          <= 1'b0;
            run_length     <= '0;
            at_end         <= 1'b0;
        end else begin
            residue_high      <= residue[15];
            residue_high_last <= residue_high;
            residue_middle    <= (residue == 16'h8000);
            if (load) begin
                gain       <= load_value;
                shift      <= 3'(SHIFT_TOP);
                decisions  <= '0;
                net        <= '0;
                moved      <= 1'b0;
                run_length <= '0;
                at_end     <= 1'b0;
            end else if (enable) begin
                if (!residue_middle) begin
                    if (up) begin
                        if (gain == 16'hffff)
                            at_end <= 1'b1;
                        else if (raised[16])
                            gain <= 16'hffff;
                        else
                            gain <= raised[15:0];
                    end else begin
                        if (gain == 16'h0000)
                            at_end <= 1'b1;
                        else if (lowered[16])
                            gain <= '0;
                        else
                            gain <= lowered[15:0];
                    end
                end

                if (!window_end) begin
                    decisions <= decisions + 1'd1;
                    net       <= net_next;
                end else begin
                    decisions <= '0;
                    net       <= '0;
                    if (reversal) begin
                        run_length <= '0;
                        if (shift != 3'(SHIFT_FINE))
                            shift <= shift - 3'd1;
                    end else if (run_length == 2'd2) begin
                        run_length <= '0;
                        if (shift != 3'(SHIFT_TOP))
                            shift <= shift + 3'd1;
                    end else begin
                        run_length <= run_length + 2'd1;
                    end
                    last_up <= (net_next > 0);
                    moved   <= 1'b1;
                end
            end
        end
    end

endmodule
