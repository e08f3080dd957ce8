// ------------------------------------------------------------------
// logic_bench.sv   sequencer around the channel models, self-checking
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD     = 62.5;
    localparam real CLEAR_TIME = 10;
    localparam real IF_HZ      = 2e6;
    localparam real SETTLE     = 2000;
    localparam real WATCHDOG   = 5e6;
    localparam int  SHOWN      = 40;

    // designed trim step at the TIA output, transimpedance and DAC unit
    localparam real DESIGN_LSB_V  = 2e-3;
    localparam real DESIGN_OHM    = 3200;
    localparam real DESIGN_UNIT_A = 10e-6 / 32;

    // ------------------------------------------------------------------
    // Pins and sequencer
    // ------------------------------------------------------------------
    // pd and por_n start unknown and are driven from 1 ns on, because a
    // change at time 0 can reach the sequencer before it waits on it.
    logic clk = 1'b0;
    logic pd;
    logic por_n;

    // the top level's clock gate
    wire gated_clk = clk & ~pd;

    always #(PERIOD / 2) clk = ~clk;

    wire       cmp_i, cmp_q;
    wire       bias_en, hold, lo_en, dac_en, cmp_clk, ready;
    wire [5:0] ti, tq;

    sequencer dut (
        .clk(gated_clk), .pd(pd), .por_n(por_n), .cmp_i(cmp_i), .cmp_q(cmp_q),
        .bias_en(bias_en), .hold(hold), .lo_en(lo_en), .dac_en(dac_en), .cmp_clk(cmp_clk),
        .ti5(ti[5]), .ti4(ti[4]), .ti3(ti[3]), .ti2(ti[2]), .ti1(ti[1]), .ti0(ti[0]),
        .tq5(tq[5]), .tq4(tq[4]), .tq3(tq[3]), .tq2(tq[2]), .tq1(tq[1]), .tq0(tq[0]),
        .ready(ready)
    );

    wire [17:0] outputs = {bias_en, hold, lo_en, dac_en, cmp_clk, ti, tq, ready};

    // ------------------------------------------------------------------
    // I and Q channels
    // ------------------------------------------------------------------
    real offset_i_v = 0.0;
    real offset_q_v = 0.0;
    real dac_i_a, dac_q_a;
    real out_i_v, out_q_v;
    real no_rf_v = 0.0;
    real if_hz   = IF_HZ;

    trim_dac_model dac_i (.code(ti), .dac_en(dac_en), .dac_a(dac_i_a));
    trim_dac_model dac_q (.code(tq), .dac_en(dac_en), .dac_a(dac_q_a));

    channel channel_i (
        .bias_en(bias_en), .lo_en(lo_en), .hold(hold), .rf_v(no_rf_v), .if_hz(if_hz),
        .offset_v(offset_i_v), .dac_a(dac_i_a), .out_v(out_i_v)
    );
    channel channel_q (
        .bias_en(bias_en), .lo_en(lo_en), .hold(hold), .rf_v(no_rf_v), .if_hz(if_hz),
        .offset_v(offset_q_v), .dac_a(dac_q_a), .out_v(out_q_v)
    );

    // Comparator offsets of opposite sign, 0.2 LSB each, move no code of
    // the table below.
    comparator_model #(.offset_v( 0.4e-3)) comparator_i (.cmp_clk(cmp_clk), .in_v(out_i_v), .decision(cmp_i));
    comparator_model #(.offset_v(-0.4e-3)) comparator_q (.cmp_clk(cmp_clk), .in_v(out_q_v), .decision(cmp_q));

    // ------------------------------------------------------------------
    // Probe channel and comparator
    // ------------------------------------------------------------------
    // The probe channel takes its code from the bench, which measures the
    // trim step at the output before any offset is injected.
    logic [5:0] probe_code = 6'd0;
    logic       probe_half = 1'b0;
    logic       probe_bias = 1'b0;
    logic       probe_hold = 1'b1;
    logic       probe_lo   = 1'b0;
    real        probe_offset_v = 0.0;
    real        probe_dac_a;
    real        probe_out_v;

    trim_dac_model dac_probe (.code(probe_code), .dac_en(probe_half), .dac_a(probe_dac_a));

    channel channel_probe (
        .bias_en(probe_bias), .lo_en(probe_lo), .hold(probe_hold), .rf_v(no_rf_v), .if_hz(if_hz),
        .offset_v(probe_offset_v), .dac_a(probe_dac_a), .out_v(probe_out_v)
    );

    localparam real PROBE_OFFSET_V = 1e-3;

    logic probe_clk  = 1'b0;
    real  probe_in_v = 0.0;
    wire  probe_decision;

    comparator_model #(.offset_v(PROBE_OFFSET_V)) comparator_probe (
        .cmp_clk(probe_clk), .in_v(probe_in_v), .decision(probe_decision)
    );

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------
    int checks   = 0;
    int failures = 0;

    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= SHOWN)
                $display("FAIL %s: %s", name, detail);
        end
    endtask

    function automatic string show(input logic [17:0] value);
        return $sformatf("bias_en %b hold %b lo_en %b dac_en %b cmp_clk %b ti %b tq %b ready %b",
                         value[17], value[16], value[15], value[14], value[13], value[12:7], value[6:1], value[0]);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Compares in a way that a NaN fails.
    function automatic bit near(input real value, input real aim, input real tolerance);
        return magnitude(value - aim) <= tolerance;
    endfunction

    // ------------------------------------------------------------------
    // Sequencing
    // ------------------------------------------------------------------
    // pd normally moves a quarter period after a falling clock edge, so
    // the clock gate makes no extra edge. Samples are taken a quarter
    // period after each rising edge.
    task automatic after_fall();
        @(negedge clk);
        #(PERIOD / 4);
    endtask

    task automatic power_down(input int cycles);
        after_fall();
        pd = 1'b1;
        repeat (cycles) @(negedge clk);
        #(PERIOD / 4);
    endtask

    task automatic next_sample();
        @(posedge clk);
        #(PERIOD / 4);
    endtask

    // code applied after rising edge number edge_number since pd fell,
    // for a search that ends on final_code
    function automatic logic [5:0] code_at(input int edge_number, input logic [5:0] final_code);
        int step;
        logic [4:0] above;
        if (edge_number < 20)
            return 6'd0;
        if (edge_number >= 30)
            return final_code;
        step  = (edge_number - 20) / 2;
        above = final_code[4:0] & ~((5'd1 << (5 - step)) - 5'd1);
        return {final_code[5], above | (5'd1 << (4 - step))};
    endfunction

    // outputs after rising edge edge_number since pd fell
    function automatic logic [17:0] expected(input int edge_number, input logic [5:0] code_i, input logic [5:0] code_q);
        if (edge_number < 2)
            return 18'd0;
        return {1'b1,
                edge_number < 18,
                edge_number >= 33,
                edge_number >= 30,
                edge_number % 2 == 1 && edge_number >= 19 && edge_number <= 29,
                code_at(edge_number, code_i), code_at(edge_number, code_q),
                edge_number >= 35};
    endfunction

    // output left by a final code, in LSB, with the half-LSB cell on
    function automatic real residual(input real offset_lsb, input logic [5:0] code);
        real step = code[4:0] + 0.5;
        return offset_lsb + (code[5] ? -step : step);
    endfunction

    // ------------------------------------------------------------------
    // Trim step of the probe channel
    // ------------------------------------------------------------------
    real lsb_v = DESIGN_LSB_V;

    task automatic probe_output(input logic [5:0] code, input logic half, output real volts);
        probe_code = code;
        probe_half = half;
        #(SETTLE);
        volts = probe_out_v;
    endtask

    task automatic measure_step();
        real zero_v, plus_v, minus_v, half_v, bit_v, ohm;
        probe_bias = 1'b1;
        probe_hold = 1'b0;
        probe_output(6'b000000, 1'b0, zero_v);
        probe_output(6'b011111, 1'b0, plus_v);
        probe_output(6'b111111, 1'b0, minus_v);
        probe_output(6'b000000, 1'b1, half_v);

        ohm = (plus_v - zero_v) / (62 * DESIGN_UNIT_A);
        $display("probe channel: %.4f mV at code 0, full scale %+.3f and %+.3f mV, half LSB %+.4f mV, %.1f ohm",
                 zero_v * 1e3, (plus_v - zero_v) * 1e3, (minus_v - zero_v) * 1e3, (half_v - zero_v) * 1e3, ohm);
        check("probe transimpedance", near(ohm, DESIGN_OHM, 0.1 * DESIGN_OHM), $sformatf("%.1f ohm", ohm));
        if (near(ohm, DESIGN_OHM, 0.1 * DESIGN_OHM))
            lsb_v = (plus_v - zero_v) / 31;
        check("probe code 0", near(zero_v, 0.0, 0.02 * lsb_v), $sformatf("%.4f mV", zero_v * 1e3));
        check("probe negative full scale", near(zero_v - minus_v, 31 * lsb_v, 0.05 * lsb_v),
              $sformatf("%.4f mV", (minus_v - zero_v) * 1e3));
        check("probe half LSB", near(half_v - zero_v, 0.5 * lsb_v, 0.02 * lsb_v),
              $sformatf("%.4f mV", (half_v - zero_v) * 1e3));
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            probe_output(6'd1 << bit_index, 1'b0, bit_v);
            check($sformatf("probe bit %0d", bit_index), near(bit_v - zero_v, (1 << bit_index) * lsb_v, 0.02 * lsb_v),
                  $sformatf("%.4f mV", (bit_v - zero_v) * 1e3));
        end
        probe_bias = 1'b0;
        probe_hold = 1'b1;
    endtask

    // ------------------------------------------------------------------
    // Comparator model
    // ------------------------------------------------------------------
    // Decisions are looked at half a ns either side of the decision time,
    // and again 1 ns after the later of the clock's fall and the decision.
    task automatic probe_decide(input real volts, input real high_ns, input logic early, input logic late,
                                input string name);
        real decision_ns = comparator_probe.decision_ns;
        real last_ns     = (high_ns > decision_ns ? high_ns : decision_ns) + 1;
        probe_in_v = volts;
        #10 probe_clk = 1'b1;
        fork
            #(high_ns) probe_clk = 1'b0;
            #(decision_ns - 0.5) check({name, ", before the decision time"}, probe_decision === early,
                                       $sformatf("%b", probe_decision));
            #(last_ns) check(name, probe_decision === late, $sformatf("%b", probe_decision));
        join
    endtask

    task automatic test_comparator();
        probe_decide(0.9e-3, 20, 1'bx, 1'b0, "comparator 0.1 mV under its offset");
        probe_decide(1.1e-3, 20, 1'b0, 1'b1, "comparator 0.1 mV over its offset");
        probe_in_v = -50e-3;
        #30;
        check("comparator holds while its clock is low", probe_decision === 1'b1, $sformatf("%b", probe_decision));
        probe_decide(-50e-3, 2, 1'b1, 1'b1, "comparator clock shorter than its decision");
        probe_decide(PROBE_OFFSET_V, 20, 1'b1, 1'b1, "comparator input at its trip point");
        probe_decide(-50e-3, 20, 1'b1, 1'b0, "comparator 50 mV under");
    endtask

    // ------------------------------------------------------------------
    // Wake-up
    // ------------------------------------------------------------------
    // The residual is read two cycles after the final code, while the LO
    // is still parked, as the offset rows read it.
    localparam int RESIDUAL_EDGE = 32;

    // A wake-up with stop_edge at 0 or more asserts pd after that rising
    // edge since pd fell, a quarter period later while clk is high or three
    // quarters later while it is low, and checks the reset.
    task automatic wake(input string name, input real offset_i_lsb, input real offset_q_lsb,
                        input logic [5:0] code_i, input logic [5:0] code_q,
                        input int stop_edge = -1, input bit stop_high = 1'b1);
        int  last_edge  = stop_edge < 0 ? 40 : stop_edge;
        real residual_i = 0.0;
        real residual_q = 0.0;
        offset_i_v = offset_i_lsb * lsb_v;
        offset_q_v = offset_q_lsb * lsb_v;
        power_down(2);
        check({name, ", in power-down"}, outputs === 18'd0, show(outputs));
        pd = 1'b0;
        #(PERIOD / 8);
        check({name, ", before edge 1"}, outputs === 18'd0, show(outputs));
        for (int edge_number = 1; edge_number <= last_edge; edge_number++) begin
            next_sample();
            check($sformatf("%s, edge %0d", name, edge_number), outputs === expected(edge_number, code_i, code_q),
                  $sformatf("got %s, expected %s", show(outputs), show(expected(edge_number, code_i, code_q))));
            if (edge_number == RESIDUAL_EDGE) begin
                residual_i = out_i_v / lsb_v;
                residual_q = out_q_v / lsb_v;
            end
        end

        if (stop_edge < 0) begin
            $display("%s: offsets %+.2f and %+.2f LSB, codes I %b Q %b, residuals %+.3f and %+.3f LSB",
                     name, offset_i_lsb, offset_q_lsb, ti, tq, residual_i, residual_q);
            check({name, ", I residual"}, near(residual_i, residual(offset_i_lsb, code_i), 0.05),
                  $sformatf("%+.3f LSB, expected %+.3f", residual_i, residual(offset_i_lsb, code_i)));
            check({name, ", Q residual"}, near(residual_q, residual(offset_q_lsb, code_q), 0.05),
                  $sformatf("%+.3f LSB, expected %+.3f", residual_q, residual(offset_q_lsb, code_q)));
            return;
        end

        if (!stop_high)
            #(PERIOD / 2);
        pd = 1'b1;
        #(CLEAR_TIME);
        check($sformatf("%s, reset at once", name), outputs === 18'd0, show(outputs));
        repeat (4) begin
            next_sample();
            check($sformatf("%s, held in power-down", name), outputs === 18'd0, show(outputs));
        end
    endtask

    // pd falls while clk is high, so the clock gate passes a rising edge
    // as the reset lifts. That edge may count or not, and every step must
    // still last whole cycles.
    task automatic wake_from_high_clock(input real fraction, input real offset_i_lsb, input real offset_q_lsb,
                                        input logic [5:0] code_i, input logic [5:0] code_q);
        logic [17:0] seen [1:40];
        int ready_edge = 0;
        string name = $sformatf("pd falling %.0f%% into the clock high", 100 * fraction / 0.5);
        offset_i_v = offset_i_lsb * lsb_v;
        offset_q_v = offset_q_lsb * lsb_v;
        power_down(2);
        @(posedge clk);
        #(PERIOD * fraction);
        pd = 1'b0;
        for (int edge_number = 1; edge_number <= 40; edge_number++) begin
            next_sample();
            seen[edge_number] = outputs;
            if (ready === 1'b1 && ready_edge == 0)
                ready_edge = edge_number;
        end
        $display("%s: ready after %0d whole clock edges, codes I %b Q %b", name, ready_edge, ti, tq);
        check({name, ", ready"}, ready_edge == 34 || ready_edge == 35, $sformatf("ready after %0d edges", ready_edge));
        if (ready_edge == 34 || ready_edge == 35)
            for (int edge_number = 1; edge_number <= 40; edge_number++) begin
                int counted = edge_number + 35 - ready_edge;
                check($sformatf("%s, edge %0d", name, edge_number),
                      seen[edge_number] === expected(counted, code_i, code_q),
                      $sformatf("got %s, expected %s", show(seen[edge_number]), show(expected(counted, code_i, code_q))));
            end
    endtask

    // A stuck comparator gives one answer to every trial, so every
    // magnitude bit is kept. The search must still end in time.
    logic stuck_i;
    logic stuck_q;

    task automatic wake_stuck(input logic level_i, input logic level_q);
        string name = $sformatf("comparators stuck at I %b Q %b", level_i, level_q);
        stuck_i = level_i;
        stuck_q = level_q;
        force cmp_i = stuck_i;
        force cmp_q = stuck_q;
        wake(name, 5.5, -5.5, {level_i, 5'b11111}, {level_q, 5'b11111});
        release cmp_i;
        release cmp_q;
    endtask

    // ------------------------------------------------------------------
    // Offsets injected, in LSB, and the codes that they must end on
    // ------------------------------------------------------------------
    localparam int CASES = 15;

    task automatic trim_case(input int index, output real offset_i_lsb, output real offset_q_lsb,
                             output logic [5:0] code_i, output logic [5:0] code_q);
        case (index)
            0:  begin offset_i_lsb =    0.3;  code_i = 6'b100000; offset_q_lsb =   -0.3;  code_q = 6'b000000; end
            1:  begin offset_i_lsb =   -0.05; code_i = 6'b000000; offset_q_lsb =    0.05; code_q = 6'b100000; end
            2:  begin offset_i_lsb =    1.75; code_i = 6'b100001; offset_q_lsb =   -1.75; code_q = 6'b000001; end
            3:  begin offset_i_lsb =   10.5;  code_i = 6'b101010; offset_q_lsb =  -21.5;  code_q = 6'b010101; end
            4:  begin offset_i_lsb =  -10.25; code_i = 6'b001010; offset_q_lsb =   21.25; code_q = 6'b110101; end
            5:  begin offset_i_lsb =   16.5;  code_i = 6'b110000; offset_q_lsb =   -8.5;  code_q = 6'b001000; end
            6:  begin offset_i_lsb =    4.5;  code_i = 6'b100100; offset_q_lsb =   -2.5;  code_q = 6'b000010; end
            7:  begin offset_i_lsb =  -16.5;  code_i = 6'b010000; offset_q_lsb =    8.5;  code_q = 6'b101000; end
            8:  begin offset_i_lsb =   -4.5;  code_i = 6'b000100; offset_q_lsb =    2.5;  code_q = 6'b100010; end
            9:  begin offset_i_lsb =   15.5;  code_i = 6'b101111; offset_q_lsb =  -15.5;  code_q = 6'b001111; end
            10: begin offset_i_lsb =   30.5;  code_i = 6'b111110; offset_q_lsb =  -30.5;  code_q = 6'b011110; end
            11: begin offset_i_lsb =   31.5;  code_i = 6'b111111; offset_q_lsb =  -31.5;  code_q = 6'b011111; end
            12: begin offset_i_lsb =  -31.5;  code_i = 6'b011111; offset_q_lsb =   31.5;  code_q = 6'b111111; end
            13: begin offset_i_lsb =   40.0;  code_i = 6'b111111; offset_q_lsb =  -40.0;  code_q = 6'b011111; end
            14: begin offset_i_lsb = -100.0;  code_i = 6'b011111; offset_q_lsb =  100.0;  code_q = 6'b111111; end
            default: begin offset_i_lsb = 0.0; code_i = 6'bx; offset_q_lsb = 0.0; code_q = 6'bx; end
        endcase
    endtask

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------
    initial begin
        #(WATCHDOG);
        $display("logic bench stopped by its watchdog at %0t ns, with no result", $time);
        $finish;
    end

    initial begin
        real offset_i_lsb, offset_q_lsb;
        logic [5:0] code_i, code_q;

        #1 por_n = 1'b0;
        pd = 1'b1;
        #(CLEAR_TIME);
        check("power-on reset", outputs === 18'd0, show(outputs));
        #100 por_n = 1'b1;

        test_comparator();
        measure_step();

        // trim of injected offsets
        for (int index = 0; index < CASES; index++) begin
            trim_case(index, offset_i_lsb, offset_q_lsb, code_i, code_q);
            wake($sformatf("case %0d", index), offset_i_lsb, offset_q_lsb, code_i, code_q);
        end

        // pd in every step, then a whole wake-up on other offsets
        for (int stop_edge = 0; stop_edge <= 37; stop_edge++)
            for (int phase = 0; phase < 2; phase++) begin
                trim_case(stop_edge % CASES, offset_i_lsb, offset_q_lsb, code_i, code_q);
                wake($sformatf("pd after edge %0d, clk %s", stop_edge, phase ? "low" : "high"),
                     offset_i_lsb, offset_q_lsb, code_i, code_q, stop_edge, phase == 0);
                trim_case((stop_edge + 7) % CASES, offset_i_lsb, offset_q_lsb, code_i, code_q);
                wake($sformatf("wake-up after pd at edge %0d, clk %s", stop_edge, phase ? "low" : "high"), offset_i_lsb, offset_q_lsb, code_i, code_q);
            end

        // clock gate
        trim_case(3, offset_i_lsb, offset_q_lsb, code_i, code_q);
        wake_from_high_clock(0.02, offset_i_lsb, offset_q_lsb, code_i, code_q);
        trim_case(4, offset_i_lsb, offset_q_lsb, code_i, code_q);
        wake_from_high_clock(0.25, offset_i_lsb, offset_q_lsb, code_i, code_q);
        trim_case(9, offset_i_lsb, offset_q_lsb, code_i, code_q);
        wake_from_high_clock(0.48, offset_i_lsb, offset_q_lsb, code_i, code_q);

        // stuck comparators
        wake_stuck(1'b1, 1'b0);
        wake_stuck(1'b0, 1'b1);
        wake_stuck(1'b1, 1'b1);
        wake_stuck(1'b0, 1'b0);

        // a search after the stuck cases must be clean again
        trim_case(3, offset_i_lsb, offset_q_lsb, code_i, code_q);
        wake("after the stuck cases", offset_i_lsb, offset_q_lsb, code_i, code_q);

        $display("logic bench: %0d checks, %0d failed", checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
