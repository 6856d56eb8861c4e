`timescale 1ns/1ps

module tb_ctrl_reset;

    localparam real CLOCK_PERIOD_NS = 10.0;
    localparam int  OUTPUTS = 15;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic        reg_write = 1'b0;
    logic [4:0]  reg_addr = 5'h08;
    logic [15:0] reg_wdata = '0;
    logic        early = 1'b0;
    logic        wide = 1'b0;
    logic        amp_high = 1'b0;
    logic        amp_low = 1'b0;
    logic [11:0] count = '0;

    logic [15:0] reg_rdata;
    logic        bias_en;
    logic        vco_en;
    logic        cp_en;
    logic [1:0]  hold;
    logic [2:0]  band;
    logic [1:0]  amp;
    logic [1:0]  cp_trim;
    logic [7:0]  sf_trim;
    logic        fc_gate;
    logic        fc_clear;
    logic [1:0]  s;
    logic [9:0]  code;
    logic        locked;
    logic        cal_failed;

    gincolt_ctrl dut (.*);

    always #(CLOCK_PERIOD_NS / 2) clk_ref = ~clk_ref;

    // the check's own test builds with an unknown in place of cal_failed
    logic cal_failed_seen;
`ifdef UNKNOWN_CAL_FAILED
    assign cal_failed_seen = 1'bx;
`else
    assign cal_failed_seen = cal_failed;
`endif

    // one flag an output port, set if it is ever seen unknown
    logic [OUTPUTS-1:0] unknown = '0;
    int failures = 0;
    int checks = 0;

    // a reduction XOR is x or z when any bit is
    function automatic logic known(input logic [15:0] value);
        return (^value) !== 1'bx;
    endfunction

    task automatic check_outputs();
        logic [OUTPUTS-1:0] seen;
        seen = {!known(reg_rdata), !known(16'(bias_en)), !known(16'(vco_en)), !known(16'(cp_en)),
                !known(16'(hold)), !known(16'(band)), !known(16'(amp)), !known(16'(cp_trim)),
                !known(16'(sf_trim)), !known(16'(fc_gate)), !known(16'(fc_clear)), !known(16'(s)),
                !known(16'(code)), !known(16'(locked)), !known(16'(cal_failed_seen))};
        unknown |= seen;
        checks++;
    endtask

    task automatic check_reset_values(input string where);
        if (bias_en !== 1'b0 || vco_en !== 1'b0 || cp_en !== 1'b0 || fc_gate !== 1'b0 ||
            fc_clear !== 1'b0 || s !== 2'd0 || code !== 10'd0 || locked !== 1'b0 ||
            cal_failed !== 1'b0 || amp !== 2'd3 || cp_trim !== 2'd2) begin
            $display("FAIL %s: outputs are not at their reset values", where);
            failures++;
        end
    endtask

    int seed = 7;
    int cycle;

    // offset, gain and lock must be reached by the traffic
    localparam int CALM_CYCLES = 4500;
    int reached[3] = '{8, 9, 11};
    logic [15:0] visited = '0;

    function automatic int unsigned draw(input int unsigned limit);
        return unsigned'($random(seed)) % limit;
    endfunction

    initial begin
        // asserted from time zero, with the first clock edge inside reset
        #1;
        @(posedge clk_ref);
        #1 check_outputs();
        check_reset_values("first clock in reset");
        repeat (3) begin
            @(posedge clk_ref);
            #1 check_outputs();
        end

        // released, then a cold start with random traffic on every input. Inputs change
        // 2 ns after the rising edge, as early and wide do in lock. For the first part
        // the count sits within one of 1152 and wide is rare, so that the sequencer can
        // reach the offset, gain and lock states, and then every input runs wild
        @(posedge clk_ref) #2 rst_n = 1'b1;
        for (cycle = 0; cycle < 6000; cycle++) begin
            @(posedge clk_ref);
            #2 check_outputs();
            visited[dut.state] = 1'b1;
            reg_write = 1'b0;
            reg_addr  = 5'(draw(16));
            if (cycle == 2) begin
                reg_write = 1'b1;
                reg_addr  = 5'h02;
                reg_wdata = 16'd1;
            end else if (cycle > 2 && draw(97) == 0) begin
                reg_write = 1'b1;
                reg_addr  = 5'(draw(32));
                reg_wdata = 16'(draw(65536));
            end
            early    = 1'(draw(2));
            amp_high = (draw(4) == 0);
            amp_low  = (draw(4) == 0);
            if (cycle < CALM_CYCLES) begin
                wide  = (draw(4000) == 0);
                count = 12'(1151 + draw(3));
            end else begin
                wide  = (draw(50) == 0);
                count = 12'(1100 + draw(120));
            end
        end

        foreach (reached[i])
            if (!visited[reached[i]]) begin
                $display("FAIL state %0d never reached", reached[i]);
                failures++;
            end

        // asserted again in the middle of a clock cycle: every flop clears at once
        @(posedge clk_ref);
        #3 rst_n = 1'b0;
        #1 check_outputs();
        check_reset_values("reset asserted between edges");
        @(posedge clk_ref);
        #1 check_outputs();
        check_reset_values("first clock after reset asserted");

        $display("checks = %0d", checks);
        $display("states_visited = 0x%04h", visited);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown));
        for (int i = 0; i < OUTPUTS; i++)
            if (unknown[i])
                $display("unknown output %0d", i);
        $finish;
    end

endmodule
