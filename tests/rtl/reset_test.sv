// ------------------------------------------------------------------
// reset_test.sv   no unknown output after reset from power-up
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_test;

    `include "harness.svh"

    // ------------------------------------------------------------------
    // Second sequencer, reset by por_n alone
    // ------------------------------------------------------------------
    logic       second_pd;
    logic       second_por_n;
    wire        second_clk = clk & ~second_pd;
    wire [17:0] second;

    sequencer dut_por (
        .clk(second_clk), .pd(second_pd), .por_n(second_por_n), .cmp_i(1'b1), .cmp_q(1'b0),
        .bias_en(second[17]), .hold(second[16]), .lo_en(second[15]), .dac_en(second[14]), .cmp_clk(second[13]),
        .ti5(second[12]), .ti4(second[11]), .ti3(second[10]), .ti2(second[9]), .ti1(second[8]), .ti0(second[7]),
        .tq5(second[6]), .tq4(second[5]), .tq3(second[4]), .tq2(second[3]), .tq1(second[2]), .tq0(second[1]),
        .ready(second[0])
    );

    int unknown_pd  = 0;
    int unknown_por = 0;

    task automatic tally();
        unknown_pd  += unknowns(outputs);
        unknown_por += unknowns(second);
    endtask

    initial begin
        offset_i = 16'sd77;
        offset_q = -16'sd5;

        // Every register is unknown until the first reset.
        #0.5;
        check("unknown before reset", unknowns(outputs) == 18 && unknowns(second) == 18,
              $sformatf("%0d and %0d unknown outputs", unknowns(outputs), unknowns(second)));

        #0.5 pd = 1'b1;
        por_n        = 1'b1;
        second_pd    = 1'b0;
        second_por_n = 1'b0;
        #(CLEAR_TIME);
        $display("after reset: %0d unknown outputs (pd), %0d (por_n)", unknowns(outputs), unknowns(second));
        tally();
        check("pd reset", outputs === 18'd0, show(outputs));
        check("por_n reset", second === 18'd0, show(second));

        // Both wake, the second after por_n rises and pd is pulsed.
        #200 second_por_n = 1'b1;
        repeat (10) begin
            next_sample();
            tally();
            check("waits for pd", second === 18'd0, show(second));
        end
        after_fall();
        second_pd = 1'b1;
        #100;
        after_fall();
        pd        = 1'b0;
        second_pd = 1'b0;
        repeat (40) begin
            next_sample();
            tally();
        end
        check("pd wakes", ready === 1'b1, show(outputs));
        check("por_n wakes", second[0] === 1'b1, show(second));

        $display("unknown outputs over the run: %0d (pd), %0d (por_n)", unknown_pd, unknown_por);
        $display("reset_unknowns = %0d", unknown_pd + unknown_por);
        check("no unknown output after pd reset", unknown_pd == 0, $sformatf("%0d", unknown_pd));
        check("no unknown output after por_n reset", unknown_por == 0, $sformatf("%0d", unknown_por));
        finish();
    end

endmodule
