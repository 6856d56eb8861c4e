`timescale 1ns/1ps

module gincolt_pump_trim (
    input  logic [11:0] count_low,
    input  logic [11:0] count_high,
    output logic [1:0]  cp_trim
);

    // 128 cycles of the prescaler at s = 0 read 0.64 counts a MHz, so with the presets
    // 0.6 V apart a gain of 64 MHz/V is 24.576 counts. Trim code i gives 240 + 80i uA DC,
    // and the pump's pulses deliver about 1.17 times the DC charge. The rule takes the
    // code whose charge gain times the VCO gain is nearest 400 uA times 64 MHz/V by ratio,
    // which puts 400 uA DC at 21 counts. With levels of 0.6, 0.8, 1.0 and 1.2 times
    // 400 uA, the code changes where the count is 21 over the root of two adjacent levels'
    // product: at 19.2, 23.5 and 30.3 counts, so no whole count is ever a tie.
    logic signed [12:0] delta;

    assign delta = $signed({1'b0, count_high}) - $signed({1'b0, count_low});

    // a gain that does not read positive leaves the nominal 400 uA
    always_comb begin
        if (delta <= 13'sd0)       cp_trim = 2'd2;
        else if (delta <= 13'sd19) cp_trim = 2'd3;
        else if (delta <= 13'sd23) cp_trim = 2'd2;
        else if (delta <= 13'sd30) cp_trim = 2'd1;
        else                       cp_trim = 2'd0;
    end

endmodule
