`timescale 1ns/1ps
// Behavioural comparator for the logic testbenches.
module comparator_source #(
    parameter int  SEED       = 1,
    parameter real LATENCY_NS = 1.5
) (
    input  logic clk_cmp,
    output logic cmp
);

    // A fixed-seed random decision on each rising edge of clk_cmp, valid LATENCY_NS later.
    // The comparator output of the receiver model can take this module's place.
    integer state = SEED;

    initial cmp = 1'b0;

    always @(posedge clk_cmp)
        cmp <= #(LATENCY_NS) $random(state) & 1;

endmodule
