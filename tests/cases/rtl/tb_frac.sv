`timescale 1ns/1ps

module tb_frac;

    localparam real CLOCK_PERIOD_NS = 10.0;
    localparam int  MAX_CYCLES = 65536;

    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic [15:0] frac;
    logic [15:0] gain;
    logic        integer_mode;
    logic [1:0]  mod_s;
    logic [9:0]  code;
    logic [15:0] residue;

    gincolt_frac dut (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .frac         (frac),
        .integer_mode (integer_mode),
        .gain         (gain),
        .mod_s        (mod_s),
        .code         (code),
        .residue      (residue)
    );

    // coder at its own width and with a wider gain word for the clamp
    logic        coder_reset_n = 1'b0;
    logic [15:0] coder_residue = '0;
    logic [15:0] coder_gain = '0;
    logic [9:0]  coder_code;
    logic [17:0] wide_gain = '0;
    logic [9:0]  wide_code;

    gincolt_dtc_coder coder (
        .clk_ref    (clk_ref),
        .rst_sync_n (coder_reset_n),
        .clear      (1'b0),
        .residue    (coder_residue),
        .gain       (coder_gain),
        .code       (coder_code)
    );

    gincolt_dtc_coder #(.GAIN_WIDTH(18)) wide_coder (
        .clk_ref    (clk_ref),
        .rst_sync_n (coder_reset_n),
        .clear      (1'b0),
        .residue    (coder_residue),
        .gain       (wide_gain),
        .code       (wide_code)
    );

    always #(CLOCK_PERIOD_NS / 2) clk_ref = ~clk_ref;

    int  failures = 0;
    int  unknown_outputs = 0;
    int  cycles = 4096;
    int  frac_word = 24248;
    int  gain_word = 34840;
    int  integer_case = 0;
    real lsb_ps = 1.0;
    int  seed = 1;

    // reference accumulator: the code at an edge is the residue times the gain word of
    // the edge before, and a new F is added from the edge after it is seen, except on
    // the first addition after reset or integer mode
    int model_acc;
    int model_s;
    int model_code;
    int model_residue;
    int model_frac;
    int model_gain;
    bit model_primed;

    int  issued_s[MAX_CYCLES];
    int  issued_code[MAX_CYCLES];

    task automatic fail(input string message);
        failures++;
        if (failures <= 20) $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    function automatic int reference_code(input longint r, input longint g);
        longint scaled;
        scaled = (r * g) >>> 22;
        return (scaled > 1023) ? 1023 : int'(scaled);
    endfunction

    task automatic model_reset();
        model_acc = 0;
        model_s = 0;
        model_code = 0;
        model_residue = 0;
        model_frac = 0;
        model_gain = 0;
        model_primed = 0;
    endtask

    task automatic model_step();
        int added;
        if (integer_mode) begin
            model_acc = 0;
            model_s = 1;
            model_code = 0;
            model_residue = 0;
            model_primed = 0;
        end else begin
            added = model_primed ? model_frac : frac;
            model_s = (model_acc + added) >> 16;
            model_code = reference_code(model_acc, model_gain);
            model_residue = model_acc;
            model_acc = (model_acc + added) & 16'hffff;
            model_primed = 1;
        end
        model_frac = frac;
        model_gain = gain;
    endtask

    task automatic check_known(input string where);
        if ((^{mod_s, code, residue}) === 1'bx) begin
            unknown_outputs++;
            fail($sformatf("unknown output %s: s %b code %b residue %b", where, mod_s, code, residue));
        end
    endtask

    task automatic check_zero(input string where);
        check_known(where);
        if (mod_s !== 2'd0 || code !== 10'd0 || residue !== 16'd0)
            fail($sformatf("output not in reset %s: s %0d code %0d residue %0d", where, mod_s, code, residue));
    endtask

    task automatic check_model(input string where);
        check_known(where);
        if (mod_s !== model_s[1:0] || code !== model_code[9:0] || residue !== model_residue[15:0])
            fail($sformatf("%s: s %0d code %0d residue %0d, model s %0d code %0d residue %0d",
                           where, mod_s, code, residue, model_s, model_code, model_residue));
    endtask

    // release mid-cycle, then the logic must hold its reset value through
    // the two synchroniser edges and run from the third
    task automatic release_reset();
        @(negedge clk_ref);
        #2.3 rst_n = 1'b1;
        model_reset();
        repeat (2) begin
            @(posedge clk_ref);
            @(negedge clk_ref);
            check_zero("in reset release");
        end
    endtask

    task automatic run_cycle(input string where, input int index);
        @(posedge clk_ref);
        model_step();
        @(negedge clk_ref);
        check_model($sformatf("%s cycle %0d", where, index));
        if (index >= 0 && index < MAX_CYCLES) begin
            issued_s[index] = mod_s;
            issued_code[index] = code;
        end
    endtask

    // divider edges of a VCO of period T = G * LSB / 64: the cycle set at
    // reference edge k starts at divider edge k, and edge k is delayed by
    // the code issued at edge k
    function automatic real edge_spread(input int count, input int code_shift);
        real period_ps, mean_modulus, divider_edge, delayed_edge, offset, low, high;
        int k, index;
        period_ps = gain_word * lsb_ps / 64.0;
        mean_modulus = integer_case ? 19.0 : 18.0 + frac_word / 65536.0;
        divider_edge = 0.0;
        low = 1.0e30;
        high = -1.0e30;
        for (k = 1; k < count - 1; k++) begin
            index = k + code_shift;
            divider_edge += period_ps * (18 + issued_s[k - 1]);
            delayed_edge = divider_edge + issued_code[index] * lsb_ps;
            offset = delayed_edge - k * period_ps * mean_modulus;
            if (offset < low) low = offset;
            if (offset > high) high = offset;
        end
        return (high - low) / lsb_ps;
    endfunction

    // the coder takes residue and gain at one edge and gives their code at the next
    task automatic coder_cycle(input longint r, input longint g, input longint w);
        @(negedge clk_ref);
        coder_residue = r;
        coder_gain = g;
        wide_gain = w;
        repeat (2) @(negedge clk_ref);
    endtask

    task automatic check_coder();
        longint r[3], g[3], w[3];
        int expected;
        int values[5] = '{0, 1, 32768, 65534, 65535};

        coder_reset_n = 1'b1;
        foreach (values[i]) foreach (values[j]) begin
            coder_cycle(values[i], values[j], 0);
            expected = reference_code(values[i], values[j]);
            if (coder_code !== expected[9:0])
                fail($sformatf("coder %0d x %0d gives %0d, expected %0d", values[i], values[j], coder_code, expected));
        end

        // one half of a VCO period at G = 34840 is 272.19 codes
        coder_cycle(32768, 34840, 0);
        if (coder_code !== 10'd272) fail($sformatf("coder half period gives %0d, expected 272", coder_code));

        coder_cycle(65535, 65535, 0);
        if (coder_code !== 10'd1023) fail($sformatf("coder top gives %0d, expected 1023", coder_code));

        // a new pair every edge, each code checked two falling edges after its pair
        for (int k = 0; k < 20002; k++) begin
            if (k >= 2) begin
                expected = reference_code(r[(k - 2) % 3], g[(k - 2) % 3]);
                if (coder_code !== expected[9:0])
                    fail($sformatf("coder %0d x %0d gives %0d, expected %0d", r[(k - 2) % 3], g[(k - 2) % 3],
                                   coder_code, expected));
                expected = reference_code(r[(k - 2) % 3], w[(k - 2) % 3]);
                if (wide_code !== expected[9:0])
                    fail($sformatf("wide coder %0d x %0d gives %0d, expected %0d", r[(k - 2) % 3],
                                   w[(k - 2) % 3], wide_code, expected));
            end
            r[k % 3] = $unsigned($random(seed)) & 16'hffff;
            g[k % 3] = $unsigned($random(seed)) & 16'hffff;
            w[k % 3] = $unsigned($random(seed)) & 18'h3ffff;
            coder_residue = r[k % 3];
            coder_gain = g[k % 3];
            wide_gain = w[k % 3];
            @(negedge clk_ref);
        end

        // clamp at 1023 once the wide product passes it
        coder_cycle(65535, 0, 18'h3ffff);
        if (wide_code !== 10'd1023) fail($sformatf("wide coder clamp gives %0d", wide_code));
        coder_cycle(40000, 0, 200000);
        if (wide_code !== 10'd1023) fail($sformatf("wide coder clamp gives %0d", wide_code));
    endtask

    // the gain word moves as the gain loop, the registers and the scaling move it, and
    // the fraction as channel changes and the training move do, with integer mode between
    int steps_run;

    task automatic random_traffic(input int count);
        int draw;
        longint moved;
        for (int k = 0; k < count; k++) begin
            run_cycle("random gain", -1);
            draw = $unsigned($random(seed)) % 1000;
            if (draw < 400) begin
                moved = longint'(gain) + (($random(seed) & 1) ? 1 : -1) * (longint'(1) << ($unsigned($random(seed)) % 8));
                gain = (moved < 0) ? 16'd0 : (moved > 65535) ? 16'hffff : 16'(moved);
            end else if (draw < 420) begin
                gain = $unsigned($random(seed)) & 16'hffff;
            end else if (draw < 430) begin
                gain = 16'((longint'(gain) * (1179648 + 63488)) / (1179648 + 65208));
            end else if (draw < 440) begin
                frac = $unsigned($random(seed)) & 16'hffff;
            end else if (draw < 442) begin
                integer_mode = !integer_mode;
            end else if (draw < 443) begin
                gain = (draw & 1) ? 16'hffff : 16'd0;
            end
            steps_run++;
        end
        integer_mode = integer_case != 0;
    endtask
    initial begin
        real spread, spread_late, spread_early, mean_s;
        int carries, expected_carries;

        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("frac=%d", frac_word));
        void'($value$plusargs("gain=%d", gain_word));
        void'($value$plusargs("integer=%d", integer_case));
        void'($value$plusargs("lsb_ps=%f", lsb_ps));
        void'($value$plusargs("seed=%d", seed));
        if (cycles < 64 || cycles > MAX_CYCLES) $fatal(1, "cycles %0d out of range", cycles);

        frac = frac_word;
        gain = gain_word;
        integer_mode = integer_case != 0;

        // reset from power-up
        rst_n = 1'b0;
        #1 check_zero("at power-up");
        repeat (4) begin
            @(negedge clk_ref);
            check_zero("in reset");
        end
        release_reset();

        // pipeline against the reference accumulator
        for (int k = 0; k < cycles; k++) run_cycle("run", k);

        carries = 0;
        for (int k = 0; k < cycles; k++) carries += issued_s[k];
        expected_carries = integer_case ? cycles : (longint'(cycles) * frac_word) / 65536;
        mean_s = carries * 1.0 / cycles;
        if (carries != expected_carries)
            fail($sformatf("%0d carries in %0d cycles, expected %0d", carries, cycles, expected_carries));

        spread = edge_spread(cycles, 0);
        spread_late = edge_spread(cycles - 1, 1);
        spread_early = edge_spread(cycles, -1);
        if (!(spread <= 1.0)) fail($sformatf("edge offset spread %.3f LSB", spread));
        if (!integer_case && frac_word != 0 && !(spread_late > 2.0 && spread_early > 2.0))
            fail($sformatf("misaligned codes not caught: %.3f and %.3f LSB", spread_late, spread_early));

        // asynchronous assertion mid-cycle
        @(posedge clk_ref);
        #3.1 rst_n = 1'b0;
        #0.001 check_zero("just after assertion");
        repeat (2) begin
            @(negedge clk_ref);
            check_zero("in reset");
        end
        release_reset();
        for (int k = 0; k < 200; k++) run_cycle("after reset", -1);

        // into integer mode and back, each taking effect at the next edge
        integer_mode = 1'b1;
        for (int k = 0; k < 40; k++) run_cycle("integer mode", -1);
        integer_mode = integer_case != 0;
        for (int k = 0; k < 200; k++) run_cycle("after integer mode", -1);

        // random gain steps, gain loads, scalings, channel changes and integer mode
        steps_run = 0;
        random_traffic(20000);
        for (int k = 0; k < 50; k++) run_cycle("after random traffic", -1);

        check_coder();

        $display("mean_modulus = %.6f", mean_s);
        $display("expected_modulus = %.6f", integer_case ? 1.0 : frac_word / 65536.0);
        $display("edge_spread_lsb = %.4f", spread);
        $display("misaligned_spread_lsb = %.4f", (spread_late < spread_early) ? spread_late : spread_early);
        $display("random_edges = %0d", steps_run);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "%0d failures", failures);
        $finish;
    end

endmodule
