// ------------------------------------------------------------------
// channel_tb.sv   conversion gain and input compression of the model
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module channel_tb;

    // channel parameters, set with iverilog -P at each corner
    parameter real rs_ohm      = 50.0;
    parameter real cac_farad   = 20e-12;
    parameter real flo_hz      = 433.92e6;
    parameter real ron_ohm     = 40.0;
    parameter real window      = 0.22;
    parameter real rf_ohm      = 3200.0;
    parameter real cf_farad    = 3.05e-12;
    parameter real tia_gain    = 282.0;
    parameter real tia_pole_hz = 0.76e6;
    parameter real out_sat_v   = 1.0;
    parameter real out_knee    = 2.0;

    // stimulus, as in the transistor gain run
    parameter real if_frequency = 2e6;
    parameter real small_v      = 10e-3;

    localparam real pi       = 3.14159265358979;
    localparam real step_ns  = 0.25;
    localparam real settle_ns = 300.0;

    logic bias_en = 1'b1;
    logic lo_en   = 1'b1;
    logic hold    = 1'b0;
    real  rf_v     = 0.0;
    real  if_hz    = if_frequency;
    real  offset_v = 0.0;
    real  dac_a    = 0.0;
    real  out_v;

    channel #(
        .rs_ohm(rs_ohm), .cac_farad(cac_farad), .flo_hz(flo_hz),
        .ron_ohm(ron_ohm), .window(window),
        .rf_ohm(rf_ohm), .cf_farad(cf_farad), .tia_gain(tia_gain), .tia_pole_hz(tia_pole_hz),
        .out_sat_v(out_sat_v), .out_knee(out_knee), .step_ns(step_ns)
    ) dut (.*);

    // ------------------------------------------------------------------
    // Tone at the output
    // ------------------------------------------------------------------
    // Amplitude of the IF tone over one period after settling. Samples
    // fall half a step after the model's updates, to avoid a race.
    task automatic output_tone(input real amplitude, output real tone);
        real sum_cos, sum_sin, phase;
        integer n, count;
        rf_v = amplitude;
        #(settle_ns + 0.5 * step_ns);
        count   = $rtoi(1e9 / if_frequency / step_ns);
        sum_cos = 0.0;
        sum_sin = 0.0;
        for (n = 0; n < count; n++) begin
            #(step_ns);
            phase = 2.0 * pi * if_frequency * $realtime * 1e-9;
            sum_cos += out_v * $cos(phase);
            sum_sin += out_v * $sin(phase);
        end
        tone = 2.0 / count * $sqrt(sum_cos * sum_cos + sum_sin * sum_sin);
    endtask

    function automatic real available_dbm(input real open_circuit_v);
        return 10.0 * $log10(open_circuit_v * open_circuit_v / (8.0 * rs_ohm) / 1e-3);
    endfunction

    // ------------------------------------------------------------------
    // Gain and 1 dB compression
    // ------------------------------------------------------------------
    real small_gain, tone, low, high, middle, compression;
    integer n;

    initial begin
        output_tone(small_v, tone);
        small_gain = tone / small_v;
        $display("model_gain_db = %.4f", 20.0 * $log10(small_gain));

        // bisection on the source amplitude, in log steps
        low  = small_v;
        high = 2.0;
        output_tone(high, tone);
        if (20.0 * $log10(tone / high / small_gain) > -1.0) begin
            $display("channel_tb: no 1 dB compression up to %.3g V at the source", high);
            $finish(1);
        end
        for (n = 0; n < 30; n++) begin
            middle = $sqrt(low * high);
            output_tone(middle, tone);
            compression = 20.0 * $log10(tone / middle / small_gain);
            if (compression > -1.0)
                low = middle;
            else
                high = middle;
        end
        middle = $sqrt(low * high);
        $display("ip1db_source_v = %.5f", middle);
        $display("ip1db_dbm = %.4f", available_dbm(middle));
        $finish;
    end

endmodule
