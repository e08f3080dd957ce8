// ------------------------------------------------------------------
// sequence_test.sv   step timing of one wake-up
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module sequence_test;

    `include "harness.svh"

    // Codes applied from edge 20 + 2k, for offsets of 3.8 mV (I) and
    // -25.1 mV (Q). The last entry is the final code.
    logic [5:0] codes_i [0:5] = '{6'b110000, 6'b101000, 6'b100100, 6'b100010, 6'b100001, 6'b100001};
    logic [5:0] codes_q [0:5] = '{6'b010000, 6'b001000, 6'b001100, 6'b001110, 6'b001101, 6'b001100};

    // outputs expected after rising edge number edge since pd fell
    function automatic logic [17:0] expected(input int edge_number);
        logic [5:0] code_i, code_q;
        if (edge_number < 2)
            return 18'd0;
        code_i = edge_number < 20 ? 6'd0 : codes_i[(edge_number > 30 ? 30 : edge_number) / 2 - 10];
        code_q = edge_number < 20 ? 6'd0 : codes_q[(edge_number > 30 ? 30 : edge_number) / 2 - 10];
        return {1'b1,
                edge_number < 18,
                edge_number >= 33,
                edge_number >= 30,
                edge_number % 2 == 1 && edge_number >= 19 && edge_number <= 29,
                code_i, code_q,
                edge_number >= 35};
    endfunction

    task automatic run_sequence(input string name, input int cycles);
        int first_ready = -1;
        int first_lo    = -1;
        int hold_cycles = 0;
        for (int edge_number = 0; edge_number <= cycles; edge_number++) begin
            if (edge_number > 0)
                next_sample();
            check($sformatf("%s edge %0d", name, edge_number), outputs === expected(edge_number),
                  $sformatf("got %s, expected %s", show(outputs), show(expected(edge_number))));
            if (ready === 1'b1 && first_ready < 0) first_ready = edge_number;
            if (lo_en === 1'b1 && first_lo < 0)    first_lo = edge_number;
            hold_cycles += hold === 1'b1;
        end
        $display("%s: hold for %0d cycles, lo_en at edge %0d, ready at edge %0d", name, hold_cycles, first_lo, first_ready);
        check({name, " ready"}, first_ready == 35, $sformatf("ready at edge %0d", first_ready));
        check({name, " lo_en"}, first_ready - first_lo == 2, $sformatf("lo_en at edge %0d", first_lo));
        check({name, " hold"}, hold_cycles == 16, $sformatf("hold for %0d cycles", hold_cycles));
    endtask

    task automatic run_from_high_clock();
        int edges       = 0;
        int hold_cycles = 0;
        while (ready !== 1'b1 && edges < 45) begin
            next_sample();
            edges++;
            hold_cycles += hold === 1'b1;
        end
        $display("pd falling with clk high: hold for %0d cycles, ready after %0d whole edges, codes I %b, Q %b",
                 hold_cycles, edges, ti, tq);
        check("clk high ready", edges == 34 || edges == 35, $sformatf("ready after %0d edges", edges));
        check("clk high hold", hold_cycles == 16, $sformatf("hold for %0d cycles", hold_cycles));
        check("clk high codes", ti === codes_i[5] && tq === codes_q[5], show(outputs));
    endtask

    initial begin
        offset_i = 16'sd38;
        offset_q = -16'sd251;

        // first wake-up after the power-on reset
        #1 por_n = 1'b0;
        pd = 1'b0;
        #100 por_n = 1'b1;
        power_down(3);
        pd = 1'b0;
        run_sequence("first", 45);

        // pd in the trim step resets at once
        power_down(2);
        pd = 1'b0;
        repeat (24) next_sample();
        pd = 1'b1;
        #(CLEAR_TIME);
        check("pd clears", outputs === 18'd0, show(outputs));
        after_fall();
        pd = 1'b0;
        run_sequence("after pd", 40);

        // power-on reset in the trim step, then pd low until pd is pulsed
        power_down(2);
        pd = 1'b0;
        repeat (26) next_sample();
        por_n = 1'b0;
        #(CLEAR_TIME);
        check("por_n clears", outputs === 18'd0, show(outputs));
        #100 por_n = 1'b1;
        repeat (60) begin
            next_sample();
            check("waits for pd", outputs === 18'd0, show(outputs));
        end
        power_down(1);
        pd = 1'b0;
        run_sequence("after por_n", 40);

        // pd held high while por_n rises, as the datasheet asks
        power_down(1);
        por_n = 1'b0;
        #200 por_n = 1'b1;
        power_down(2);
        pd = 1'b0;
        run_sequence("pd across por_n", 40);

        // pd falls while clk is high, so the AND gate passes a rising edge
        // at the moment the reset lifts. That runt edge may count or not,
        // and every step must still last whole cycles.
        power_down(2);
        @(posedge clk);
        #(PERIOD / 4);
        pd = 1'b0;
        run_from_high_clock();

        finish();
    end

endmodule
