`timescale 1ps/1ps
// fitted stand-in for the divider level: counts rising vco edges, takes the
// modulus 18 + s at the edge that starts each cycle
module divider_behavioural (
    input  logic vco,
    input  logic s1,
    input  logic s0,
    output logic div_out
);
    int count = 0;
    int modulus = 18;

    initial div_out = 1'b0;

    always @(posedge vco) begin
        if (count == modulus - 1) begin
            count <= 0;
            modulus <= 18 + {s1, s0};
            div_out <= 1'b1;
        end else begin
            count <= count + 1;
            if (count == 8) div_out <= 1'b0;
        end
    end
endmodule
