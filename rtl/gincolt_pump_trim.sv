`timescale 1ns/1ps

module gincolt_pump_trim (
    input  logic [11:0] count_low,
    input  logic [11:0] count_high,
    output logic [1:0]  cp_trim
);

    // 128 cycles of the prescaler at s = 0 read 0.64 counts a MHz, so with the presets
    // 0.6 V apart a gain of 64 MHz/V is 24.576 counts. Trim code i gives 320 + 80i uA,
    // and the code whose current times the gain is nearest 400 uA times 64 MHz/V
    // changes where that gain lies halfway between two products: at 18.9, 22.3 and
    // 27.3 counts, so no whole count is ever a tie.
    logic signed [12:0] delta;

    assign delta = $signed({1'b0, count_high}) - $signed({1'b0, count_low});

    // a gain that does not read positive leaves the nominal 400 uA
    always_comb begin
        if (delta <= 13'sd0)       cp_trim = 2'd1;
        else if (delta <= 13'sd18) cp_trim = 2'd3;
        else if (delta <= 13'sd22) cp_trim = 2'd2;
        else if (delta <= 13'sd27) cp_trim = 2'd1;
        else                       cp_trim = 2'd0;
    end

endmodule
