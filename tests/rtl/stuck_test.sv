// ------------------------------------------------------------------
// stuck_test.sv   trim search with a stuck comparator
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module stuck_test;

    `include "harness.svh"

    // A comparator that never resolves keeps the state of its SR latch, so
    // the search sees one answer on every trial. It then keeps every
    // magnitude bit and ends at full scale with ready raised and no flag.
    // This bench records that behaviour; the offset rows and the
    // comparator's decision-time row are what catch such a comparator.
    logic stuck_i;
    logic stuck_q;

    task automatic wake_stuck(input logic level_i, input logic level_q);
        stuck_i = level_i;
        stuck_q = level_q;
        force cmp_i = stuck_i;
        force cmp_q = stuck_q;
        power_down(2);
        pd = 1'b0;
        for (int cycle = 0; cycle < 40 && ready !== 1'b1; cycle++)
            next_sample();
        $display("comparators stuck at I %b, Q %b: ready %b, codes I %b, Q %b", level_i, level_q, ready, ti, tq);
        check("ready", ready === 1'b1, show(outputs));
        check("I full scale", ti === {level_i, 5'b11111}, $sformatf("%b", ti));
        check("Q full scale", tq === {level_q, 5'b11111}, $sformatf("%b", tq));
        release cmp_i;
        release cmp_q;
    endtask

    initial begin
        #1 por_n = 1'b0;
        pd = 1'b1;
        #100 por_n = 1'b1;

        wake_stuck(1'b1, 1'b0);
        wake_stuck(1'b0, 1'b1);
        finish();
    end

endmodule
