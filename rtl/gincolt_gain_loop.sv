`timescale 1ns/1ps

module gincolt_gain_loop #(
    parameter int WINDOW      = 32,
    parameter int START       = 18000,
    parameter int FRACTION    = 3,
    parameter int SHIFT_TOP   = 10,
    parameter int SHIFT_FINE  = 4,
    parameter int EDGE_BITS   = 3
) (
    input  logic        clk_ref,
    input  logic        rst_sync_n,
    input  logic        load,
    input  logic [15:0] load_value,
    input  logic        load_fine,
    input  logic        enable,
    input  logic        background,
    input  logic        slow_residue,
    input  logic        early,
    input  logic [15:0] residue,
    output logic [15:0] gain,
    output logic        fine,
    output logic [1:0]  coarseness,
    output logic        edge_decision,
    output logic        at_end
);

    // G carries FRACTION bits below the word that the coder takes, and the step is
    // 2^shift of those, down to 1/8 of a unit. Above the fine step it is scaled by
    // G/16384 once G is past 16384 (2^shift/2^17 of G), so that the walk up from a start
    // below the slowest corner's word takes about as many decisions at ff, where G ends
    // near 55,000, as at ss. A load starts at the top, shift 10 (G/128), because a start
    // at shift 8 on the drawn DTC's ff curve left G 1% low after training at N = 18.998 and
    // the held channel then settled past 30 us; the first crossing of the trained word at
    // ss then stays within the codes that the DTC's cycle budget allows. The step is halved
    // when the net direction of a window reverses or is zero, and at shift 8 or more also
    // when the net is under an eighth of the window's decisions, since near the trained
    // word random windows in one direction would otherwise double it again. A window
    // holds WINDOW decisions or more and closes where the residue rises through its
    // middle, so that a slow residue is weighed over whole periods; a residue period
    // that trains is 109 cycles at most.
    //
    // On a slow residue trained in place, decisions are taken only where the residue lies
    // in the outer 2^-EDGE_BITS of its range on either side, next to the accumulator's
    // wrap, and each one steps 2^(EDGE_BITS-1) times as far, so that G moves as fast a
    // cycle as with every decision. The loop absorbs the step of a gain error within
    // about 20 cycles, and over the rest of a 1 us residue period the signs follow the
    // DTC's bow and the loop's own tracking, which held G 1% to 2% low at N = 18.99.
    localparam int COUNT_WIDTH = $clog2(WINDOW) + 3;
    localparam int WIDTH       = 16 + FRACTION;
    localparam logic [WIDTH-1:0] TOP = '1;

    logic        residue_high;
    logic        residue_high_last;
    logic        residue_middle;
    logic        residue_edge;
    logic        take;
    logic        window_end;
    logic [3:0]       shift;
    logic [WIDTH-1:0] word;
    logic [WIDTH-1:0] step;
    logic [WIDTH-1:0] unit_step;
    logic [WIDTH-1:0] scaled_step;
    logic [WIDTH:0]   raised;
    logic [WIDTH:0]   lowered;
    logic        up;
    logic        stepping;
    logic        taken;
    logic        rising;
    logic [WIDTH-1:0] step_held;
    logic        closing;
    logic signed [COUNT_WIDTH-1:0] closing_net;
    logic [COUNT_WIDTH-1:0]        closing_decisions;
    logic [COUNT_WIDTH-1:0]        decisions;
    logic signed [COUNT_WIDTH-1:0] net;
    logic signed [COUNT_WIDTH-1:0] net_next;
    logic        last_up;
    logic        moved;
    logic [1:0]  run_length;
    logic        reversal;
    logic [COUNT_WIDTH-1:0] net_size;
    logic        faint;

    assign gain          = word[WIDTH-1:FRACTION];
    assign edge_decision = residue_edge;
    assign take          = !residue_middle && (residue_edge || !slow_residue);
    assign unit_step     = WIDTH'(1) << shift;
    assign scaled_step   = word >> (5'(WIDTH - 2) - {1'b0, shift});
    // a slow residue's edge decisions already step four times as far, so its step is not
    // scaled with G, which at the top shift made a manual load at ff run G to its end
    assign step          = (shift > 4'(SHIFT_FINE) && scaled_step > unit_step && !slow_residue
                            ? scaled_step : unit_step) << (slow_residue ? EDGE_BITS - 1 : 0);
    assign raised        = {1'b0, word} + {1'b0, step_held};
    assign lowered       = {1'b0, word} - {1'b0, step_held};
    assign net_next      = !taken ? net : (up ? net + COUNT_WIDTH'(1) : net - COUNT_WIDTH'(1));
    assign net_size      = closing_net[COUNT_WIDTH-1] ? COUNT_WIDTH'(-closing_net) : COUNT_WIDTH'(closing_net);
    assign faint         = (shift >= 4'(SHIFT_FINE + 4)) && ({net_size, 3'b000} < {3'b000, closing_decisions});
    assign reversal      = (closing_net == 0) || faint || (moved && ((closing_net > 0) != last_up));
    assign fine          = (shift <= 4'(SHIFT_FINE));

    // 0 while the step is 32 or more, 1 in between, 2 from the fine step down
    assign coarseness = fine ? 2'd2 : (shift >= 4'(SHIFT_FINE + 4)) ? 2'd0 : 2'd1;

    // the window also closes when its count is about to overflow
    assign window_end = ((decisions >= COUNT_WIDTH'(WINDOW - 1)) && rising) || (decisions == '1);

    // the residue of the code issued at edge k meets its early decision at edge k+2,
    // so the residue is delayed by one edge here and early is taken as it arrives
    //
    // early comes from a falling-edge flop, so only its comparison with residue_high is
    // made in the half cycle. The decision is applied to word and to the window one edge
    // later, the window's tests and the shift one edge after its close, and the step is
    // registered from the word and shift of the edge before. G thus follows each
    // decision one cycle late with a step scaled from the word one decision back, and
    // a new shift takes effect two decisions later in a window of 32 or more.
    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            residue_high      <= 1'b0;
            residue_high_last <= 1'b0;
            residue_middle    <= 1'b1;
            residue_edge      <= 1'b0;
            up                <= 1'b0;
            stepping          <= 1'b0;
            taken             <= 1'b0;
            rising            <= 1'b0;
            step_held         <= '0;
            closing           <= 1'b0;
            closing_net       <= '0;
            closing_decisions <= '0;
            word              <= {16'(START), FRACTION'(0)};
            shift          <= 4'(SHIFT_TOP);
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
            residue_edge      <= (residue[15 -: EDGE_BITS] == '0) || (residue[15 -: EDGE_BITS] == '1);
            up                <= (early == residue_high);
            stepping          <= enable && !load;
            taken             <= take;
            rising            <= residue_high && !residue_high_last;
            step_held         <= step;

            if (load) begin
                word       <= {load_value, FRACTION'(0)};
                shift      <= load_fine ? 4'(SHIFT_FINE) : 4'(SHIFT_TOP);
                decisions  <= '0;
                net        <= '0;
                moved      <= 1'b0;
                run_length <= '0;
                at_end     <= 1'b0;
                closing    <= 1'b0;
            end else begin
                if (stepping) begin
                    // a word that asked past its end stays there until the next load, so that
                    // a trained word is scaled from the end and not from one decision back.
                    // In lock it may leave the end again to follow a drift back.
                    if (taken && !(at_end && !background)) begin
                        if (up) begin
                            if (word == TOP)
                                at_end <= 1'b1;
                            else if (raised[WIDTH])
                                word <= TOP;
                            else
                                word <= raised[WIDTH-1:0];
                        end else begin
                            if (word == '0)
                                at_end <= 1'b1;
                            else if (lowered[WIDTH])
                                word <= '0;
                            else
                                word <= lowered[WIDTH-1:0];
                        end
                    end

                    if (!window_end) begin
                        decisions <= decisions + 1'd1;
                        net       <= net_next;
                    end else begin
                        decisions         <= '0;
                        net               <= '0;
                        closing_net       <= net_next;
                        closing_decisions <= decisions;
                    end
                end

                // window close
                closing <= stepping && window_end;
                if (closing) begin
                    if (reversal) begin
                        run_length <= '0;
                        if (shift != 4'd0)
                            shift <= shift - 4'd1;
                    end else if (run_length == 2'd2) begin
                        run_length <= '0;
                        // in lock the step grows no further than the fine step
                        if (shift != 4'(SHIFT_TOP) && !(background && fine && shift == 4'(SHIFT_FINE)))
                            shift <= shift + 4'd1;
                    end else begin
                        run_length <= run_length + 2'd1;
                    end
                    last_up <= (closing_net > 0);
                    moved   <= 1'b1;
                end
            end
        end
    end

endmodule
