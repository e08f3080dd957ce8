// ------------------------------------------------------------------
// comparator.sv   StrongARM comparator and SR latch
// ------------------------------------------------------------------
`timescale 1ns / 1ps

// decision_ns is the comparator bench's typical figure for 1 mV
module comparator_model #(
    parameter real offset_v    = 0.0,
    parameter real decision_ns = 4.57
) (
    input  logic cmp_clk,
    input  real  in_v,
    output logic decision
);

    real difference;

    // power-up state of the SR latch
    initial decision = 1'bx;

    // The SR latch holds while cmp_clk is low, so a clock that falls
    // before the decision leaves it as it was. An input exactly at the
    // trip point leaves the StrongARM unresolved, and the SR latch then
    // keeps its last state too.
    always @(posedge cmp_clk) begin
        difference = in_v - offset_v;
        #(decision_ns);
        if (cmp_clk === 1'b1) begin
            if (difference != difference)
                decision = 1'bx;
            else if (difference > 0.0)
                decision = 1'b1;
            else if (difference < 0.0)
                decision = 1'b0;
        end
    end

endmodule
