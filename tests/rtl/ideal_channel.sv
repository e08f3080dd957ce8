// ------------------------------------------------------------------
// ideal_channel.sv   ideal trim DAC and latched comparator
// ------------------------------------------------------------------
`timescale 1ns / 1ps

// Voltages are integers in units of 0.1 mV, so every tie is exact.
module ideal_channel #(
    parameter int LSB = 20
) (
    input  logic               cmp_clk,
    input  logic               dac_en,
    input  logic [5:0]         code,
    input  logic signed [15:0] offset,
    output logic               decision
);

    // dac_en adds the half-LSB cell once the search is done
    function automatic int shift(input logic half, input logic [5:0] value);
        int size;
        size = LSB * value[4:0] + (half ? LSB / 2 : 0);
        return value[5] ? -size : size;
    endfunction

    // output of the TIA, offset plus DAC
    int residual;
    assign residual = offset + shift(dac_en, code);

    // The input is looked at 1 ns after the clock edge, not in the step
    // where the sequencer's flops move, and the latch holds its decision
    // while cmp_clk is low.
    initial decision = 1'b0;
    always @(posedge cmp_clk) begin
        #1 decision <= #4 residual > 0;
    end

endmodule
