// ------------------------------------------------------------------
// comparator.sv   StrongARM comparator and SR latch
// ------------------------------------------------------------------
`timescale 1ns / 1ps

// The latch looks at in_v on the rising edge of cmp_clk and its SR latch
// takes the decision decision_ns later, which is the comparator bench's
// typical figure for 1 mV. The SR latch holds while cmp_clk is low, and
// a clock that falls before the decision leaves it as it was. An input
// exactly at the trip point leaves the StrongARM unresolved, so the SR
// latch keeps its last state, as in the circuit.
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
