// ------------------------------------------------------------------
// search_test.sv   trim search against an ideal DAC and comparator
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module search_test;

    `include "harness.svh"

    // Offsets and residuals are in 0.1 mV. The DAC spans +-31.5 LSB of 2 mV.
    localparam int RANGE = 630;
    localparam int STEPS = 2 * RANGE + 1;

    int worst_i       = 0;
    int worst_q       = 0;
    int over_half_lsb = 0;

    task automatic wake_and_trim();
        power_down(2);
        pd = 1'b0;
        for (int cycle = 0; cycle < 40 && ready !== 1'b1; cycle++)
            next_sample();
    endtask

    function automatic string millivolts(input int tenths);
        return $sformatf("%0s%0d.%0d mV", tenths < 0 ? "-" : "", (tenths < 0 ? -tenths : tenths) / 10,
                         (tenths < 0 ? -tenths : tenths) % 10);
    endfunction

    task automatic judge(input string channel, input int offset, input logic [5:0] code, inout int worst);
        int residual = offset + dac_shift(code);
        int size     = residual < 0 ? -residual : residual;
        string where = $sformatf("%s offset %s code %b residual %s", channel, millivolts(offset), code, millivolts(residual));
        if (size > (worst < 0 ? -worst : worst))
            worst = residual;
        check({channel, " code"}, code === reference_code(offset), where);
        check({channel, " sign"}, offset == 0 || code[5] == (offset > 0), where);
        check({channel, " within one LSB"}, size <= 20, where);
        over_half_lsb += size > 10;
    endtask

    initial begin
        #1 por_n = 1'b0;
        pd = 1'b1;
        #100 por_n = 1'b1;

        // known answer at 1.9 LSB on I and -1.9 LSB on Q
        offset_i = 16'sd38;
        offset_q = -16'sd38;
        wake_and_trim();
        $display("known answer: I offset %s code %b residual %s, Q offset %s code %b residual %s",
                 millivolts(offset_i), ti, millivolts(offset_i + dac_shift(ti)),
                 millivolts(offset_q), tq, millivolts(offset_q + dac_shift(tq)));
        check("known answer I code", ti === 6'b100001, $sformatf("%b", ti));
        check("known answer Q code", tq === 6'b000001, $sformatf("%b", tq));
        check("known answer I residual", offset_i + dac_shift(ti) == 8, millivolts(offset_i + dac_shift(ti)));
        check("known answer Q residual", offset_q + dac_shift(tq) == -8, millivolts(offset_q + dac_shift(tq)));

        // sweep in 0.1 mV steps, Q half a sweep ahead of I
        for (int step = 0; step < STEPS; step++) begin
            offset_i = step - RANGE;
            offset_q = (step + RANGE + 1) % STEPS - RANGE;
            wake_and_trim();
            check("ready", ready === 1'b1, $sformatf("offset %0d", offset_i));
            judge("I", offset_i, ti, worst_i);
            judge("Q", offset_q, tq, worst_q);
        end

        $display("sweep: %0d wake-ups, worst residual I %s, Q %s", STEPS, millivolts(worst_i), millivolts(worst_q));

        check("sweep within LSB/2", over_half_lsb == 0,
              $sformatf("%0d of %0d trims leave more than 1.0 mV", over_half_lsb, 2 * STEPS));
        finish();
    end

endmodule
