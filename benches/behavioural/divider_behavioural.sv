`timescale 1ps/1ps
// fitted stand-in for the divider level: counts rising vco edges, takes the
// modulus 18 + s at the edge that starts each cycle, and arms the deck's
// retimer half a vco period before the edge that ends the cycle
module divider_behavioural #(
    parameter real LOGIC_DELAY = 1500.0,
    parameter int  ARM_LEAD    = 4
) (
    input  logic vco,
    input  logic s1,
    input  logic s0,
    output logic div_out
);
    int count = 0;
    int modulus = 18;
    realtime last = 0;
    realtime period = 543.0;
    realtime lead;

    initial div_out = 1'b0;

    // the d_cosim delay comes on top of every output change, so the arming
    // is scheduled that much ahead of the half period before the edge
    always @(posedge vco) begin
        if ($realtime - last > 300.0 && $realtime - last < 1000.0) period = $realtime - last;
        last = $realtime;
        if (count == modulus - 1) begin
            count <= 0;
            modulus <= 18 + {s1, s0};
        end else begin
            count <= count + 1;
        end
        if (count == modulus - 1 - ARM_LEAD) begin
            lead = (ARM_LEAD - 0.5) * period - LOGIC_DELAY;
            if (lead <= 0.0) $fatal(1, "vco period %0f ps is too short to arm the retimer", period);
            div_out <= #(lead) 1'b1;
        end
        if (count == 8) div_out <= 1'b0;
    end
endmodule
