// ------------------------------------------------------------------
// random_test.sv   recovery from random register states
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module random_test;

    `include "harness.svh"

    localparam int STARTS = 200;
    localparam int SEED   = 7919;

    int seed = SEED;
    int ended_reset = 0;
    int ended_awake = 0;

    // every output but the codes
    localparam logic [17:0] AWAKE_MASK = {5'b11111, 12'd0, 1'b1};

    logic [31:0] word;
    logic [31:0] codes;

    // Load every state register with a random value.
    task scramble();
        word  = $random(seed);
        codes = $random(seed);
        $deposit(dut.armed,      word[0]);
        $deposit(dut.sync_first, word[1]);
        $deposit(dut.run,        word[2]);
        $deposit(dut.count,      word[8:3]);
        $deposit(dut.settled,    word[9]);
        $deposit(dut.cmp_clk,    word[10]);
        $deposit(dut.dac_en,     word[11]);
        $deposit(dut.lo_en,      word[12]);
        $deposit(dut.ready,      word[13]);
        $deposit(dut.trim_i,     codes[5:0]);
        $deposit(dut.trim_q,     codes[11:6]);
    endtask

    // Rules that hold in every cycle of a correct sequence.
    function automatic bit legal(input logic [17:0] value);
        if ($isunknown(value))               return 0;
        if (ready && !lo_en)                 return 0;
        if (lo_en && (!dac_en || hold))      return 0;
        if (cmp_clk && (hold || lo_en))      return 0;
        if (dac_en && hold)                  return 0;
        if ((hold || dac_en) && !bias_en)    return 0;
        if (cmp_clk && dac_en)               return 0;
        if (!bias_en && (ti != 0 || tq != 0)) return 0;
        return 1;
    endfunction

    task automatic wake_and_check(input int start);
        int first_ready = -1;
        power_down(2);
        pd = 1'b0;
        for (int edge_number = 1; edge_number <= 40; edge_number++) begin
            next_sample();
            if (ready === 1'b1 && first_ready < 0)
                first_ready = edge_number;
        end
        check("ready at edge 35", first_ready == 35, $sformatf("start %0d: ready at edge %0d", start, first_ready));
        check("trim I", ti === reference_code(offset_i), $sformatf("start %0d: offset %0d code %b", start, offset_i, ti));
        check("trim Q", tq === reference_code(offset_q), $sformatf("start %0d: offset %0d code %b", start, offset_q, tq));
    endtask

    initial begin
        #1 por_n = 1'b0;
        pd = 1'b1;
        #100 por_n = 1'b1;
        power_down(1);
        pd = 1'b0;

        for (int start = 0; start < STARTS; start++) begin
            logic [17:0] last;
            offset_i = $random(seed) % 630;
            offset_q = $random(seed) % 630;
            after_fall();
            scramble();

            // Every fourth start also sees a power-on reset, after which it
            // must wait for a pd pulse.
            if (start % 4 == 3) begin
                after_fall();
                por_n = 1'b0;
                #(CLEAR_TIME);
                check("por_n clears", outputs === 18'd0, $sformatf("start %0d: %s", start, show(outputs)));
                #100 por_n = 1'b1;
                repeat (45) begin
                    next_sample();
                    check("waits for pd", outputs === 18'd0, $sformatf("start %0d: %s", start, show(outputs)));
                end
            end else begin
                repeat (45) begin
                    next_sample();
                    check("legal", legal(outputs), $sformatf("start %0d: %s", start, show(outputs)));
                end
                last = outputs;
                repeat (3) begin
                    next_sample();
                    check("settles", outputs === last, $sformatf("start %0d: %s then %s", start, show(last), show(outputs)));
                end
                if (outputs === 18'd0)
                    ended_reset++;
                else if ((outputs & AWAKE_MASK) === {5'b10110, 12'd0, 1'b1})
                    ended_awake++;
                else
                    check("ends in reset or awake", 0, $sformatf("start %0d: %s", start, show(outputs)));
            end

            wake_and_check(start);
        end

        $display("%0d random starts: %0d ended in reset, %0d awake, %0d after a power-on reset",
                 STARTS, ended_reset, ended_awake, STARTS / 4);
        finish();
    end

endmodule
